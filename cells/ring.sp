* Current-starved ring oscillator
.subckt ring vdd vss vctrl vmid vbn vbp r0 r1 b0 b1 b2 b3 b4 ck
* range DAC
Nrf sum vbn vss vss nmos_lvt l=40n nfin=180 delvtrand={agauss(0,vtsigma,1)} $ 90 Iunit, fixed part of the starving reference
Nr0 sum vbn s0 vss nmos_lvt l=40n nfin=180 delvtrand={agauss(0,vtsigma,1)} $ 90 Iunit for r0
Ns0 s0 r0 vss vss nmos_lvt l=40n nfin=360 delvtrand={agauss(0,vtsigma,1)} $ switch, wide against its leg
Nr1 sum vbn s1 vss nmos_lvt l=40n nfin=588 delvtrand={agauss(0,vtsigma,1)} $ 294 Iunit for r1, so that ss takes code 2, tt and ff code 1, and range 2 starts above 4.5 GHz at tt
Ns1 s1 r1 vss vss nmos_lvt l=40n nfin=1045 delvtrand={agauss(0,vtsigma,1)} $ switch, wide against its leg

* control transconductor
Nta sum vctrl tail vss nmos_lvt l=40n nfin=60 delvtrand={agauss(0,vtsigma,1)} $ reference density at code 1, tail bootstraps most of its gate
Ntb vdd vmid tail vss nmos_lvt l=40n nfin=60 delvtrand={agauss(0,vtsigma,1)} $ matches Nta so balance sits at vctrl = vmid
Ntt tail vbn vss vss nmos_lvt l=40n nfin=30 delvtrand={agauss(0,vtsigma,1)} $ a sixth of the fixed leg, so the tail follows the range
Nt0 tail vbn s0 vss nmos_lvt l=40n nfin=30 delvtrand={agauss(0,vtsigma,1)} $ a sixth of the r0 leg
Nt1 tail vbn s1 vss nmos_lvt l=40n nfin=98 delvtrand={agauss(0,vtsigma,1)} $ a sixth of the r1 leg

* starving mirrors
* The reference branch carries 0.45 of a stage's current. Its white noise reaches every
* stage multiplied by the mirror ratio, so a ratio near 2 keeps it to the stages' own level.
Npd sum sum vdd vdd pmos_lvt l=40n nfin=900 delvtrand={agauss(0,vtsigma,1)} $ low density keeps sum near 0.35 V, so the pair stays saturated at ss
Npm vsn sum vdd vdd pmos_lvt l=40n nfin=900 delvtrand={agauss(0,vtsigma,1)} $ copies the reference to the nmos side
Nnd vsn vsn vss vss nmos_lvt l=40n nfin=600 delvtrand={agauss(0,vtsigma,1)} $ 2.2x to the nmos starving devices

* stages
Nsp1 a1 sum vdd vdd pmos_lvt l=40n nfin=2000 delvtrand={agauss(0,vtsigma,1)} $ 2.2x mirror of the reference
Np1 o1 o3 a1 vdd pmos_lvt l=40n nfin=4200 delvtrand={agauss(0,vtsigma,1)} $ twice Nsp, so the starving devices set the edges
Nn1 o1 o3 c1 vss nmos_lvt l=40n nfin=2520 delvtrand={agauss(0,vtsigma,1)} $ about twice Nsn, so the starving devices set the edges
Nsn1 c1 vsn vss vss nmos_lvt l=40n nfin=1340 delvtrand={agauss(0,vtsigma,1)} $ 2.2x mirror of the reference
Nsp2 a2 sum vdd vdd pmos_lvt l=40n nfin=2000 delvtrand={agauss(0,vtsigma,1)} $ 2.2x mirror of the reference
Np2 o2 o1 a2 vdd pmos_lvt l=40n nfin=4200 delvtrand={agauss(0,vtsigma,1)} $ twice Nsp, so the starving devices set the edges
Nn2 o2 o1 c2 vss nmos_lvt l=40n nfin=2520 delvtrand={agauss(0,vtsigma,1)} $ about twice Nsn, so the starving devices set the edges
Nsn2 c2 vsn vss vss nmos_lvt l=40n nfin=1340 delvtrand={agauss(0,vtsigma,1)} $ 2.2x mirror of the reference
Nsp3 a3 sum vdd vdd pmos_lvt l=40n nfin=2000 delvtrand={agauss(0,vtsigma,1)} $ 2.2x mirror of the reference
Np3 o3 o2 a3 vdd pmos_lvt l=40n nfin=4200 delvtrand={agauss(0,vtsigma,1)} $ twice Nsp, so the starving devices set the edges
Nn3 o3 o2 c3 vss nmos_lvt l=40n nfin=2520 delvtrand={agauss(0,vtsigma,1)} $ about twice Nsn, so the starving devices set the edges
Nsn3 c3 vsn vss vss nmos_lvt l=40n nfin=1340 delvtrand={agauss(0,vtsigma,1)} $ 2.2x mirror of the reference

* fixed load
* The fixed load is gate capacitance, not a capacitor, because it follows the transistors
* over corners and so narrows the ss to ff spread of a band at a fixed code. Its size puts
* band 24 of range 1 at 4.0 GHz at vmid at tt, so N = 16 locks at vmid. Half a band off,
* Kvco is 12 % higher and the typical bandwidth passes 5.5 MHz.
Ncn1 vss o1 vss vss nmos_lvt l=40n nfin=80 delvtrand={agauss(0,vtsigma,1)} $ gate load, see the note above
Ncp1 vdd o1 vdd vdd pmos_lvt l=40n nfin=80 delvtrand={agauss(0,vtsigma,1)} $ gate load, see the note above
Ncn2 vss o2 vss vss nmos_lvt l=40n nfin=80 delvtrand={agauss(0,vtsigma,1)} $ gate load, see the note above
Ncp2 vdd o2 vdd vdd pmos_lvt l=40n nfin=80 delvtrand={agauss(0,vtsigma,1)} $ gate load, see the note above
Ncn3 vss o3 vss vss nmos_lvt l=40n nfin=80 delvtrand={agauss(0,vtsigma,1)} $ gate load, see the note above
Ncp3 vdd o3 vdd vdd pmos_lvt l=40n nfin=80 delvtrand={agauss(0,vtsigma,1)} $ gate load, see the note above

* bank bit inverters
Nbp0 n0 b0 vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbn0 n0 b0 vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbp1 n1 b1 vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbn1 n1 b1 vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbp2 n2 b2 vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbn2 n2 b2 vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbp3 n3 b3 vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbn3 n3 b3 vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbp4 n4 b4 vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive
Nbn4 n4 b4 vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static gate drive

* capacitor bank, a low bit switches its capacitor in
Cb10 o1 m10 {14f*cscale}
Nw10 m10 n0 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb11 o1 m11 {28f*cscale}
Nw11 m11 n1 vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb12 o1 m12 {56f*cscale}
Nw12 m12 n2 vss vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb13 o1 m13 {112f*cscale}
Nw13 m13 n3 vss vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb14 o1 m14 {224f*cscale}
Nw14 m14 n4 vss vss nmos_lvt l=20n nfin=192 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb20 o2 m20 {14f*cscale}
Nw20 m20 n0 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb21 o2 m21 {28f*cscale}
Nw21 m21 n1 vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb22 o2 m22 {56f*cscale}
Nw22 m22 n2 vss vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb23 o2 m23 {112f*cscale}
Nw23 m23 n3 vss vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb24 o2 m24 {224f*cscale}
Nw24 m24 n4 vss vss nmos_lvt l=20n nfin=192 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb30 o3 m30 {14f*cscale}
Nw30 m30 n0 vss vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb31 o3 m31 {28f*cscale}
Nw31 m31 n1 vss vss nmos_lvt l=20n nfin=24 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb32 o3 m32 {56f*cscale}
Nw32 m32 n2 vss vss nmos_lvt l=20n nfin=48 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb33 o3 m33 {112f*cscale}
Nw33 m33 n3 vss vss nmos_lvt l=20n nfin=96 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period
Cb34 o3 m34 {224f*cscale}
Nw34 m34 n4 vss vss nmos_lvt l=20n nfin=192 delvtrand={agauss(0,vtsigma,1)} $ RC of 12 ps against a 250 ps period

* output tap
Ntp1 t1 o3 vdd vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ light load on o3, counted in the noise budget at 0.17 ps at ss
Ntn1 t1 o3 vss vss nmos_lvt l=40n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ light load on o3, counted in the noise budget at 0.17 ps at ss
Ntp2 ck t1 vdd vdd pmos_lvt l=40n nfin=12 delvtrand={agauss(0,vtsigma,1)} $ drives prescaler and buffer input
Ntn2 ck t1 vss vss nmos_lvt l=40n nfin=9 delvtrand={agauss(0,vtsigma,1)} $ drives prescaler and buffer input

* bank bottom-plate holds
* A switched-off plate would float and swing about 0.2 V below ground with its stage node,
* where the off switch conducts in reverse. A follower on each bit lifts a shared node to a
* threshold below vdd, and a diode from it lifts each plate of that bit until its lowest
* point sits about a second threshold lower, or near ground at ss, where the largest
* switches leak most. The diode conducts only near that point and supplies the switch's
* leakage, so an off capacitor keeps its floating value within about 0.01 fF. Note that the
* plate's top then reaches 0.85 to 1.0 V, against 0.55 V floating.
Nh0 vdd b0 h0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ follower, its current only has to beat the off switches' leakage
Nh1 vdd b1 h1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ follower, its current only has to beat the off switches' leakage
Nh2 vdd b2 h2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ follower, its current only has to beat the off switches' leakage
Nh3 vdd b3 h3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ follower, its current only has to beat the off switches' leakage
Nh4 vdd b4 h4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ follower, its current only has to beat the off switches' leakage
Nd10 h0 h0 m10 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd11 h1 h1 m11 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd12 h2 h2 m12 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd13 h3 h3 m13 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd14 h4 h4 m14 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd20 h0 h0 m20 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd21 h1 h1 m21 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd22 h2 h2 m22 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd23 h3 h3 m23 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd24 h4 h4 m24 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd30 h0 h0 m30 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd31 h1 h1 m31 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd32 h2 h2 m32 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd33 h3 h3 m33 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate
Nd34 h4 h4 m34 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ second threshold, smallest junction on the plate

* wire load
Cw1 sum vss {cwire}
Cw2 s0 vss {cwire}
Cw3 s1 vss {cwire}
Cw4 tail vss {cwire}
Cw5 vsn vss {cwire}
Cw6 t1 vss {cwire}
Cw7 n0 vss {cwire}
Cw8 n1 vss {cwire}
Cw9 n2 vss {cwire}
Cw10 n3 vss {cwire}
Cw11 n4 vss {cwire}
Cw12 a1 vss {cwire}
Cw13 o1 vss {cwire}
Cw14 c1 vss {cwire}
Cw15 a2 vss {cwire}
Cw16 o2 vss {cwire}
Cw17 c2 vss {cwire}
Cw18 a3 vss {cwire}
Cw19 o3 vss {cwire}
Cw20 c3 vss {cwire}
Cw21 m10 vss {cwire}
Cw22 m11 vss {cwire}
Cw23 m12 vss {cwire}
Cw24 m13 vss {cwire}
Cw25 m14 vss {cwire}
Cw26 m20 vss {cwire}
Cw27 m21 vss {cwire}
Cw28 m22 vss {cwire}
Cw29 m23 vss {cwire}
Cw30 m24 vss {cwire}
Cw31 m30 vss {cwire}
Cw32 m31 vss {cwire}
Cw33 m32 vss {cwire}
Cw34 m33 vss {cwire}
Cw35 m34 vss {cwire}
Cw36 h0 vss {cwire}
Cw37 h1 vss {cwire}
Cw38 h2 vss {cwire}
Cw39 h3 vss {cwire}
Cw40 h4 vss {cwire}
.ends
