* Bias low-pass at the ring
.subckt bfilt vdd vss preset presetb boost vbn vmid vbnf vmidf
* low-pass, pole near 16 kHz
Rn vbn vbnf {1meg*rscale}
Cn vbnf vss {10p*cscale}
Rm vmid vmidf {1meg*rscale}
Cm vmidf vss {10p*cscale}

* bypass, closed with the preset
Nsn vbn preset vbnf vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ with the pmos half, about 20 ns on 10 pF at ss
Nsp vbn presetb vbnf vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ pmos half of the vbn switch
Nmn vmid preset vmidf vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ wide, the vmid line's settling is the tighter one
Nmp vmid presetb vmidf vdd pmos_lvt l=20n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ carries most of the vmid switch at 0.43 V

* pull-ups while boost is high
* Each is a follower from vdd, so its current fades as the line nears its level. The
* bias pulls the overshoot back once boost falls, at the slope of the vmid diode, so
* the vmid follower is kept small enough that the line settles within 64 cycles at ss.
Nbn vdd boost vbnf vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ 55 uA at 0.2 V at ss
Nbm vdd boost vmidf vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ 13 uA at 0.2 V at ss, see the note above
.ends
