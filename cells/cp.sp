* Charge pump
.subckt cp vdd vss up upb dn dnb vbn r0 r1 g0 g1 g2 g3 preset presetb drive vmid cpout c2 wire=2

* copy of the ring's range DAC, a sixtieth of its fins and more on r1
Ncf copy vbn vss vss nmos_lvt l=40n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ the ring's fixed leg at a sixtieth, 1.5 Iunit
Nc0 copy vbn x0 vss nmos_lvt l=40n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ the r0 leg at a sixtieth
Nx0 x0 r0 vss vss nmos_lvt l=40n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ the ring's r0 switch at a sixtieth, same drop
Nc1 copy vbn x1 vss nmos_lvt l=40n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ the r1 leg at a 49th, so ss keeps a spare gain step on range 2
Nx1 x1 r1 vss vss nmos_lvt l=40n nfin=21 delvtrand={agauss(0,vtsigma,1)} $ same density as the ring's r1 switch, same drop
Npcopy copy copy pc vdd pmos_lvt l=40n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ the gain legs sum to its 16 fins at g = 8
Rpc vdd pc {2.25k*rscale} $ 36 kOhm over 16 fins

* gain code inverters
Ngp0 gb0 g0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Ngn0 gb0 g0 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Ngp1 gb1 g1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Ngn1 gb1 g1 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Ngp2 gb2 g2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Ngn2 gb2 g2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Ngp3 gb3 g3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Ngn3 gb3 g3 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static

* gain legs, (8 + g)/16 of the copy
* Each leg and the copy diode carry a source resistor of 36 kOhm over their fins (70 mV at
* 30 uA), so that a threshold offset moves the leg current less. More drop starves the legs
* of headroom at ss, where nref, the resistors and the legs share 0.665 V.
Rlf vdd slf {4.5k*rscale} $ 36 kOhm over 8 fins
Nlf lf copy slf vdd pmos_lvt l=40n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ fixed 8/16
Nsf nref vss lf vdd pmos_lvt l=40n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ always on, same drop as the switched legs, wide for the legs' headroom
Rl0 vdd sl0 {36k*rscale} $ same
Nl0 l0 copy sl0 vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ g0, 1/16
Ns0 nref gb0 l0 vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ switch, same density as Nsf
Rl1 vdd sl1 {18k*rscale} $ same
Nl1 l1 copy sl1 vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ g1, 2/16
Ns1 nref gb1 l1 vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ switch
Rl2 vdd sl2 {9k*rscale} $ same
Nl2 l2 copy sl2 vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ g2, 4/16
Ns2 nref gb2 l2 vdd pmos_lvt l=40n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ switch
Rl3 vdd sl3 {4.5k*rscale} $ same
Nl3 l3 copy sl3 vdd pmos_lvt l=40n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ g3, 8/16
Ns3 nref gb3 l3 vdd pmos_lvt l=40n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ switch

* nmos source
* Both devices carry a source resistor for the same reason as the gain legs.
Nnref nref nref snref vss nmos_lvt l=40n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ low density keeps nref low, so the gain legs stay saturated at ss
Rnref snref vss {2.5k*rscale} $ 75 mV at 30 uA
Nnsource nsrc nref snsrc vss nmos_lvt l=40n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ copies nref, keeps vds margin at cpout 0.3 V and ss
Rnsource snsrc vss {2.5k*rscale} $ matches Rnref

* pmos source, set by the balance amplifier
* While both switches steer to idle, the amplifier moves pgate until idle draws no net current
* and sits at the cpout voltage, so the pmos source matches the nmos source whatever their
* offsets. Cgate holds pgate over the UP and DN pulses.
Npsource psrc pgate vdd vdd pmos_lvt l=40n nfin=24 delvtrand={agauss(0,vtsigma,1)} $ wide, so it stays near saturation at cpout 0.5 V and ss
Cgate pgate vdd {1p*cscale} $ dominant pole of the balance loop

* steering switches
Npup psrc upb cpout vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ keeps the source in saturation at 30 uA
Npidle psrc up idle vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ matches Npup
Nndown nsrc dn cpout vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ keeps the source in saturation at 30 uA
Nnidle nsrc dnb idle vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,vtsigma,1)} $ matches Nndown

* half-size dummies
Npdummyout cpout up cpout vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ half of Npup
Nndummyout cpout dnb cpout vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ half of Nndown
Npdummyidle idle upb idle vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ half of Npidle
Nndummyidle idle dn idle vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ half of Nnidle
Cidle idle vss {20f*cscale} $ holds idle over a short single-sided pulse

* balance amplifier bias
Npbn pbias vbn vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ one unit, 10 uA
Npbp pbias pbias vdd vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ diode for the pmos tail

* balance amplifier, nmos pair
* pgate rises with idle, so a surplus of up current into idle turns the pmos source down.
* The nmos pair covers the top of the cpout range and the pmos pair the bottom, because
* neither alone reaches 0.30 to 0.50 V at 0.665 V.
Nantail antail vbn vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ one unit, 10 uA
Nanidle anload idle antail vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ input on the diode side
Nanout pgate cpout antail vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ matches Nanidle
Nanld anload anload vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ mirror load
Nanlo pgate anload vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ matches Nanld

* balance amplifier, pmos pair
Naptail aptail pbias vdd vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ one unit, 10 uA
Napidle apload idle aptail vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ input on the diode side
Napout pgate cpout aptail vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ matches Napidle
Napld apload apload vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ mirror load
Naplo pgate apload vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ matches Napld

* preset buffer enable
* The buffer runs only in the first part of the preset, while drive is high. Its offset
* (two draws of the pair and two of the mirror) would hold vctrl tens of millivolts off vmid,
* so for the rest of the preset the filter is tied to vmid itself, whose diode sinks any
* current and whose pmos sources 1.5 Iunit.
Nnenable bufbias drive vbn vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ passes the gate voltage only
Nndisable bufbias driveb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ turns the tail off
Npdisable bufmirror drive vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ turns the mirror off

* preset buffer
Nnbuftail buftail bufbias vss vss nmos_lvt l=40n nfin=48 delvtrand={agauss(0,vtsigma,1)} $ 24 units, 240 uA, leaves 100 uA at ss with little vds
Nnbufplus bufmirror vmid buftail vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtsigma,1)} $ low vgs, so the tail keeps some vds at vmid 0.4 V
Nnbufminus bufout bufout buftail vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtsigma,1)} $ matches Nnbufplus
Npbufdiode bufmirror bufmirror vdd vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtsigma,1)} $ sources the whole tail into bufout
Npbufload bufout bufmirror vdd vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0,vtsigma,1)} $ matches Npbufdiode

* preset switches
Nnpresetc1 cpout preset bufout vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ about 1 kOhm with the pmos half
Nppresetc1 cpout presetb bufout vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ conducts near vdd
Nnpresetc2 c2 preset bufout vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ C2 settles through this pair
Nppresetc2 c2 presetb bufout vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ conducts near vdd

* idle keeper
* With preset low, bufout is tied to idle, which sits at the cpout voltage, so the open
* preset switches see almost no drain-source voltage and the disabled buffer leaks into idle.
Nnkeeper bufout presetb idle vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ carries only leakage

* drive inverter
Npdriveb driveb drive vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static
Nndriveb driveb drive vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static

* vmid tie, closed while preset is high and drive low
Nnfine1 bufout preset fine_n vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ weak near 0.43 V, the pmos pair carries most
Nnfine2 fine_n driveb vmid vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ series with Nnfine1
Npfine1 bufout presetb fine_p vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ a few kOhm, 60 ns with the filter
Npfine2 fine_p drive vmid vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ series with Npfine1

* wire load
* Every net that the pump drives carries wire times cwire, cpout and c2 to the filter
* included. The default of 2 doubles the load in place of a layout.
Cw1 copy vss {wire*cwire}
Cw2 x0 vss {wire*cwire}
Cw3 x1 vss {wire*cwire}
Cw4 gb0 vss {wire*cwire}
Cw5 gb1 vss {wire*cwire}
Cw6 gb2 vss {wire*cwire}
Cw7 gb3 vss {wire*cwire}
Cw8 lf vss {wire*cwire}
Cw9 l0 vss {wire*cwire}
Cw10 l1 vss {wire*cwire}
Cw11 l2 vss {wire*cwire}
Cw12 l3 vss {wire*cwire}
Cw13 nref vss {wire*cwire}
Cw14 pgate vss {wire*cwire}
Cw15 psrc vss {wire*cwire}
Cw16 nsrc vss {wire*cwire}
Cw17 idle vss {wire*cwire}
Cw18 pbias vss {wire*cwire}
Cw19 antail vss {wire*cwire}
Cw20 anload vss {wire*cwire}
Cw21 aptail vss {wire*cwire}
Cw22 apload vss {wire*cwire}
Cw23 bufbias vss {wire*cwire}
Cw24 buftail vss {wire*cwire}
Cw25 bufmirror vss {wire*cwire}
Cw26 bufout vss {wire*cwire}
Cw27 pc vss {wire*cwire}
Cw28 slf vss {wire*cwire}
Cw29 sl0 vss {wire*cwire}
Cw30 sl1 vss {wire*cwire}
Cw31 sl2 vss {wire*cwire}
Cw32 sl3 vss {wire*cwire}
Cw33 snref vss {wire*cwire}
Cw34 snsrc vss {wire*cwire}
Cw35 driveb vss {wire*cwire}
Cw36 fine_n vss {wire*cwire}
Cw37 fine_p vss {wire*cwire}
Cw38 cpout vss {wire*cwire}
Cw39 c2 vss {wire*cwire}
.ends cp
