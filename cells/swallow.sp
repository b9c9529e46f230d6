* Pulse-swallow counter
.subckt swallow vdd vss pout rstb s0 s1 s2 mc fdiv
* Seven-state twisted ring of inverting TSPC flip-flops, r0' = nor(r2, not r3).
* Every one of the sixteen states falls into the seven-cycle within three
* clocks, so a miscount at overspeed recovers by itself.

* ring flip-flop 0 with synchronous reset, forced high while rstb is low
Np1 u1 rstb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ reset pull-up
Np2 u2 r2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ counter runs at most 2.35 GHz, one fin suffices
Np3 u1 r3b u2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np4 a0 pout u1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn1 a0 rstb d1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn2 d1 r2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn3 d1 r3b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np5 b0 pout vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn4 b0 a0 d2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn5 d2 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np6 r0 b0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn6 r0 b0 d3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn7 d3 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* ring flip-flop 1
Np7 u3 r0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np8 a1 pout u3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn8 a1 r0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np9 b1 pout vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn9 b1 a1 d4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn10 d4 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np10 r1 b1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn11 r1 b1 d5 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn12 d5 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* ring flip-flop 2
Np11 u4 r1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np12 a2 pout u4 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn13 a2 r1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np13 b2 pout vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn14 b2 a2 d6 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn15 d6 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np14 r2 b2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn16 r2 b2 d7 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn17 d7 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* ring flip-flop 3 and its complement
Np15 u5 r2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np16 a3 pout u5 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn18 a3 r2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np17 b3 pout vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn19 b3 a3 d8 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn20 d8 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np18 r3 b3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn21 r3 b3 d9 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn22 d9 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np19 r3b r3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn23 r3b r3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same

* modulus control, mc = s2 r1 + s1 r2 r3b + s0 r0 r1
Nn24 mcb s2 d10 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ mc has two prescaler input cycles to settle
Nn25 d10 r1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn26 mcb s1 d11 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn27 d11 r2 d12 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn28 d12 r3b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn29 mcb s0 d13 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn30 d13 r0 d14 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn31 d14 r1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np20 u6 s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np21 u6 r1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np22 u7 s1 u6 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np23 u7 r2 u6 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np24 u7 r3b u6 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np25 mcb s0 u7 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np26 mcb r0 u7 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np27 mcb r1 u7 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np28 mc mcb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives the prescaler's first stage
Nn32 mc mcb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* output retiming flip-flop, fdiv high for the one state with r0 = r2 = 0 and r3 = 1
* A one-cycle pulse keeps the dynamic output from ever holding high across a clock edge,
* where a TSPC output stage droops and fdiv would show a false rising edge.
Np29 u8 r0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ counter-rate logic
Np33 u9 r2 u8 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np34 u10 r3b u9 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np30 a4 pout u10 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn33 a4 r0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn38 a4 r2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn39 a4 r3b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np31 b4 pout vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn34 b4 a4 d15 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn35 d15 pout vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np32 fdiv b4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives the PFD input inverter
Nn36 fdiv b4 d16 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn37 d16 pout vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

Cw1 a0 vss {cwire}
Cw2 b0 vss {cwire}
Cw3 r0 vss {cwire}
Cw4 a1 vss {cwire}
Cw5 b1 vss {cwire}
Cw6 r1 vss {cwire}
Cw7 a2 vss {cwire}
Cw8 b2 vss {cwire}
Cw9 r2 vss {cwire}
Cw10 a3 vss {cwire}
Cw11 b3 vss {cwire}
Cw12 r3 vss {cwire}
Cw13 r3b vss {cwire}
Cw14 a4 vss {cwire}
Cw15 b4 vss {cwire}
Cw16 mcb vss {cwire}
Cw17 u1 vss {cwire}
Cw18 u2 vss {cwire}
Cw19 u3 vss {cwire}
Cw20 u4 vss {cwire}
Cw21 u5 vss {cwire}
Cw22 u6 vss {cwire}
Cw23 u7 vss {cwire}
Cw24 u8 vss {cwire}
Cw25 d1 vss {cwire}
Cw26 d2 vss {cwire}
Cw27 d3 vss {cwire}
Cw28 d4 vss {cwire}
Cw29 d5 vss {cwire}
Cw30 d6 vss {cwire}
Cw31 d7 vss {cwire}
Cw32 d8 vss {cwire}
Cw33 d9 vss {cwire}
Cw34 d10 vss {cwire}
Cw35 d11 vss {cwire}
Cw36 d12 vss {cwire}
Cw37 d13 vss {cwire}
Cw38 d14 vss {cwire}
Cw39 d15 vss {cwire}
Cw40 d16 vss {cwire}
Cw41 u9 vss {cwire}
Cw42 u10 vss {cwire}
.ends swallow
