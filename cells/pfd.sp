* Phase-frequency detector
.subckt pfd vdd vss ref fb en up upb dn dnb phase_ok wire=2
* input inverters, with a dummy on fbb to match the sampler clock buffer on refb
Np1 refb ref vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ pad input through 50 ohm
Nn1 refb ref vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np2 refi refb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ clocks the UP flip-flop
Nn2 refi refb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np3 fbb fb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ mirrors the ref input
Nn3 fbb fb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np4 fbi fbb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ clocks the DN flip-flop
Nn4 fbi fbb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np5 refs refb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ sampler clock, kept off the UP clock
Nn5 refs refb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np6 fbs fbb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ dummy of the sampler clock buffer
Nn6 fbs fbb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* UP flip-flop, yu falls on the rising ref edge
Np7 pu rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ precharge of xu after reset
Np8 xu refi pu vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn7 xu rst vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ reset discharge, strong for the same reason
Np9 yu xu vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ restores yu on reset, strong so the flip-flop adds little to the overlap
Nn8 yu xu nu vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ evaluate stack, sets the clock-to-UP delay
Nn9 nu refi vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np10 ku qu vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ weak keeper, two in series lose to the evaluate stack
Np11 yu qu ku vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* DN flip-flop, yd falls on the rising fb edge
Np12 pd rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ matches the UP side
Np13 xd fbi pd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn10 xd rst vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ same
Np14 yd xd vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ same
Nn11 yd xd nd vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn12 nd fbi vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np15 kd qd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np16 yd qd kd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* reset, nand of UP and DN through an RC delay, or en low
* Most of the reset delay is an ideal resistor into the gate of a long nmos, whose capacitance
* is larger at ff (thinner oxide), so that part stays nearly flat from ff to ss. Own sense
* inverters keep the reset off the loaded qu and qd, whose slower rise at ss then delays UP and
* DN more than at ff and so shortens the overlap there. The sense inverters, the reset driver,
* the flip-flop reset devices and the falling edge of the output drivers are sized up so that
* gates, whose delay grows 1.6 times from ff to ss, carry less of the overlap and the resistor
* more.
Np19 qru yu vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ reset sense, kept off the loaded qu and fast against the output path
Nn15 qru yu vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Np20 qrd yd vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Nn16 qrd yd vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Np17 rand qru vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ minimum, recharges the RC on release
Np18 rand qrd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn13 rand qru ra vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ strong against Rr, so Rr sets the ramp
Nn14 ra qrd vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Rr rand rdel {19.5k*rscale}
Ncap vss rdel vss vss nmos_lvt l=400n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ long, so its oxide and not its fringe sets the capacitance
Np22 rst rdel vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ drives four reset gates
Np23 rst en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ holds the reset while disabled
Nn18 rst rdel rn vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ same
Nn19 rn en vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ same

* UP and UPB, three inversions against two and an open pass gate
Np24 qu yu vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ splits into the two output paths
Nn20 qu yu vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Np25 upm qu vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ delay matched by the pass gate, strong so that UP falls soon after the reset
Nn21 upm qu vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np26 up upm vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ drives the pump steering and dummy gates
Nn22 up upm vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ same, strong for the same reason
Nn23 upt vdd qu vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ pass gate, always on
Np27 upt vss qu vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np28 upb upt vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same as the up driver
Nn24 upb upt vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same

* DN and DNB, same
Np29 qd yd vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same as the UP side
Nn25 qd yd vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Np30 dnm qd vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ same
Nn26 dnm qd vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np31 dn dnm vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Nn27 dn dnm vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ same
Nn28 dnt vdd qd vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np32 dnt vss qd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np33 dnb dnt vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same
Nn29 dnb dnt vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ same

* sampler data, A gets not (UP or DN) and B gets DN delayed and inverted
Np34 oa qu vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ logic at the reference rate
Np35 da qd oa vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn30 da qu vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn31 da qd vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np36 ddr yd vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ strong, so the resistor and not the device sets the delay
Nn32 ddr yd vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ same
Np37 dum yu vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ dummy, balances the load on yu and yd
Nn33 dum yu vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ same
* The lead delay sets the early edge of the lock flag's window, which must lie between
* 100 and 300 ps at every corner. It spreads about 2.3 times from ff to ss, and the doubled
* wire load moved ss past 300 ps at 20 kOhm, so the resistor centres it at 15 kOhm.
Rd1 ddr ddc {15k*rscale}
Cd1 ddc vss {10f*cscale}
Np38 db ddc vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ squares the RC ramp
Nn34 db ddc vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* sampler clock, ref delayed by 200 ps
Np39 rdr refs vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ strong, so the resistor and not the device sets the delay
Nn35 rdr refs vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ same
Rd2 rdr rdc {29k*rscale}
Cd2 rdc vss {10f*cscale}
Np40 refd rdc vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ squares the RC ramp for the TSPC clock
Nn36 refd rdc vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* sampler A on the delayed ref, output high when UP or DN was still set
Np41 sa1 da vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ reference-rate TSPC
Np42 sa2 refd sa1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn37 sa2 da vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np43 sa3 refd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn38 sa3 sa2 sa4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn39 sa4 refd vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np44 bada sa3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn40 bada sa3 sa5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn41 sa5 refd vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* sampler B on the undelayed ref, output high when delayed DN was set
Np45 sb1 db vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np46 sb2 refs sb1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn42 sb2 db vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np47 sb3 refs vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn43 sb3 sb2 sb4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn44 sb4 refs vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np48 badb sb3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn45 badb sb3 sb5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn46 sb5 refs vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* phase_ok, low while disabled
Np49 enb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Nn47 enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np50 ok1 bada vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ three-high stack, read once a reference cycle
Np51 ok2 badb ok1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np52 phase_ok enb ok2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn48 phase_ok bada vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn49 phase_ok badb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn50 phase_ok enb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* wire load
* Every net that the detector drives carries wire times cwire. The default of 2 doubles the
* load in place of a layout, and only runs outside sign-off set 1.
Cw1 refb vss {wire*cwire}
Cw2 refi vss {wire*cwire}
Cw3 fbb vss {wire*cwire}
Cw4 fbi vss {wire*cwire}
Cw5 refs vss {wire*cwire}
Cw6 fbs vss {wire*cwire}
Cw7 pu vss {wire*cwire}
Cw8 xu vss {wire*cwire}
Cw9 yu vss {wire*cwire}
Cw10 nu vss {wire*cwire}
Cw11 ku vss {wire*cwire}
Cw12 pd vss {wire*cwire}
Cw13 xd vss {wire*cwire}
Cw14 yd vss {wire*cwire}
Cw15 nd vss {wire*cwire}
Cw16 kd vss {wire*cwire}
Cw17 ra vss {wire*cwire}
Cw22 qru vss {wire*cwire}
Cw23 qrd vss {wire*cwire}
Cw18 rand vss {wire*cwire}
Cw19 rdel vss {wire*cwire}
Cw20 rn vss {wire*cwire}
Cw21 rst vss {wire*cwire}
Cw24 qu vss {wire*cwire}
Cw25 upm vss {wire*cwire}
Cw26 upt vss {wire*cwire}
Cw27 qd vss {wire*cwire}
Cw28 dnm vss {wire*cwire}
Cw29 dnt vss {wire*cwire}
Cw30 oa vss {wire*cwire}
Cw31 da vss {wire*cwire}
Cw32 ddr vss {wire*cwire}
Cw33 dum vss {wire*cwire}
Cw34 ddc vss {wire*cwire}
Cw35 db vss {wire*cwire}
Cw36 rdr vss {wire*cwire}
Cw37 rdc vss {wire*cwire}
Cw38 refd vss {wire*cwire}
Cw39 sa1 vss {wire*cwire}
Cw40 sa2 vss {wire*cwire}
Cw41 sa3 vss {wire*cwire}
Cw42 sa4 vss {wire*cwire}
Cw43 sa5 vss {wire*cwire}
Cw44 bada vss {wire*cwire}
Cw45 sb1 vss {wire*cwire}
Cw46 sb2 vss {wire*cwire}
Cw47 sb3 vss {wire*cwire}
Cw48 sb4 vss {wire*cwire}
Cw49 sb5 vss {wire*cwire}
Cw50 badb vss {wire*cwire}
Cw51 enb vss {wire*cwire}
Cw52 ok1 vss {wire*cwire}
Cw53 ok2 vss {wire*cwire}
Cw54 up vss {wire*cwire}
Cw55 upb vss {wire*cwire}
Cw56 dn vss {wire*cwire}
Cw57 dnb vss {wire*cwire}
Cw58 phase_ok vss {wire*cwire}
.ends pfd
