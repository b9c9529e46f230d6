* Prescaler 2/3
.subckt presc vdd vss ck mc pout
* first flip-flop, x' = nor(x, mc and z) in its input stage
Np1 n1 x vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ three-high stack, kept at the cell's unit size
Np2 n2 mc n1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ parallel pair with z
Np3 n2 z n1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ parallel pair with mc
Np4 a1 ck n2 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ clocked pull-up next to the output node
Nn1 a1 x vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ discharge only has to beat the next low phase
Nn2 a1 mc n3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Nn3 n3 z vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ same
Np5 b1 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ precharge within half a 7 GHz cycle
Nn4 b1 a1 n4 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ evaluate stack
Nn5 n4 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ evaluate stack
Np6 x b1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives its own input stage and the second flip-flop
Nn6 x b1 n5 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn7 n5 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* second flip-flop, y' = not x
Np7 n6 x vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ unit size
Np8 a2 ck n6 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ unit size
Nn8 a2 x vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ unit size
Np9 b2 ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ precharge
Nn9 b2 a2 n7 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ evaluate stack
Nn10 n7 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ evaluate stack
Np10 y b2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ drives the two inverters below
Nn11 y b2 n8 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Nn12 n8 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same

* feedback and output
Np11 z y vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ feeds the first stage and the output buffer
Nn13 z y vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ same
Np12 pout z vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ clocks the five counter flip-flops
Nn14 pout z vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ same

Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
Cw3 n3 vss {cwire}
Cw4 n4 vss {cwire}
Cw5 n5 vss {cwire}
Cw6 n6 vss {cwire}
Cw7 n7 vss {cwire}
Cw8 n8 vss {cwire}
Cw9 a1 vss {cwire}
Cw10 b1 vss {cwire}
Cw11 a2 vss {cwire}
Cw12 b2 vss {cwire}
Cw13 x vss {cwire}
Cw14 y vss {cwire}
Cw15 z vss {cwire}
.ends presc
