* Bias low-pass at the ring
.subckt bfilt vdd vss preset presetb boost vbn vmid vbnf vmidf
* low-pass, pole near 16 kHz on vbn
* The vmid line moves the ring about as much as vctrl, against twenty times as much for
* vbn, so it takes 5 pF, which the bias settles within the drive phase after its clamp.
Rn vbn vbnf {1meg*rscale}
Cn vbnf vss {10p*cscale}
Rm vmid vmidf {1meg*rscale}
Cm vmidf vss {5p*cscale}

* vbn bypass, closed with the preset
Nsn vbn preset vbnf vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ with the pmos half, about 20 ns on 10 pF at ss
Nsp vbn presetb vbnf vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ pmos half of the vbn switch

* vbn pull-up while boost is high
* A follower from vdd. The bypass stays closed, so the bias's loop takes the follower's
* overshoot and pulls it back within about 110 ns at ss. A clamp against vbn would have to
* stop above it, because the bias lifts vbn only through Rf.
Nbn vdd boost vbnf vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ 51 uA at 0.2 V at ss

* vmid bypass, closed with the preset once boost is low
Ngp1 gx presetb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ series pair of the nor
Ngp2 enable boost gx vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ series pair of the nor
Ngn1 enable presetb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Ngn2 enable boost vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Nei enableb enable vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Nen enableb enable vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Nmn vmid enable vmidf vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ with the pmos half, a few kOhm against the line
Nmp vmid enableb vmidf vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ carries most of the vmid switch at 0.43 V

* vmid clamp while boost is high
* The bypass is open, so vmid holds its own level. The clamp compares the current of an
* nmos on the filtered line with that of an nmos on vmid, and two inverters square the
* difference and drive a follower from vdd, fully on until the line nears vmid. The line
* side has 1.5 times the fins, so the clamp stops about 45 mV below vmid and threshold
* offsets cannot make it overshoot, because the bias lifts vmid with 1.5 Iunit but pulls
* it down only through its diode.
Nmr ma vmid msw vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ reference side, density of the bias's vmid diode
Nmw msw boost vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ switch only, wide so that it drops a few mV
Nml ma ma vdd vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ mirror diode
Nmm mc ma vdd vdd pmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ mirror output
Nms mc vmidf vss vss nmos_lvt l=40n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ line side, 1.5 times the reference, holds mc low in operation
Nmip md mc vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Nmin md mc vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Nmop me md vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives the follower gate
Nmon me md vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ holds the follower off in operation
Nmf vdd me vmidf vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0,vtsigma,1)} $ 74 uA at 0.2 V at ss

* wire load
Cw1 gx vss {cwire}
Cw2 enable vss {cwire}
Cw3 enableb vss {cwire}
Cw4 ma vss {cwire}
Cw5 msw vss {cwire}
Cw6 mc vss {cwire}
Cw7 md vss {cwire}
Cw8 me vss {cwire}
.ends
