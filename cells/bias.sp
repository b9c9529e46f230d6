* Threshold-referenced bias
.subckt bias vdd vss en vbn vbp vmid
* reference loop
* R1 carries the source-gate voltage of Np1, and Np2 passes its whole current into Nn1, so
* the offsets of Np2, Nn1 and Nn4 enter only through the small change of that voltage with
* the current of Np1. Nn1 is not a diode, because two gate voltages and a saturated Np2 do
* not fit under 0.665 V. The follower Nf holds its drain one vsg below vbn (about 0.17 V at
* tt), so Nn1 stays saturated and vbn has the density of a 2-fin diode at Iunit.
R1 vdd vr {34k*rscale}
Np1 g2 vr vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ sets the voltage across R1, about 0.34 V at tt
Nn4 g2 vbn vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ half an Iunit into Np1
Np2 vd g2 vr vdd pmos_lvt l=40n nfin=48 delvtrand={agauss(0,vtsigma,1)} $ wide, so g2 stays off the rail and Np2 saturated at ss
Nn1 vd vbn vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ Iunit reference, 10 uA at tt
Nf vss vd vbn vdd pmos_lvt l=40n nfin=16 delvtrand={agauss(0,vtsigma,1)} $ low density, so vd sits 0.2 V below vbn
Nsr rt enb vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ switch only
Rf rt vbn {150k*rscale}

* loop compensation
* Nn4 and Np2 form a positive path from vbn to vd through g2, which the R1 loop cancels only
* below its own bandwidth. Cg holds g2 still up to the crossover of the vbn loop, and a small
* Cr keeps the R1 loop fast, so the vbn loop keeps 66 degrees of margin at ss (23 with 50 fF
* on g2 and 100 fF on vr).
Cg g2 vdd {200f*cscale}
Cr vr vdd {30f*cscale}

* pmos reference
Nn2 vbp vbn vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ one Iunit
Np3 vbp vbp vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ pmos diode at one Iunit

* balance-point replica
Np4 vmid vbp vdd vdd pmos_lvt l=40n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ 1.5 Iunit
Nn3 vmid vmid vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ ring pair's gate voltage at balance plus its tail headroom

* enable
* Rf lifts vbn whenever the bias is enabled, so the loop has no zero-current state and needs
* no separate start-up devices.
Nei enb en vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Nen enb en vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic

* power-down clamps
Nof vbn enb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ small, off in operation
Npf g2 en vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ small, off in operation
Npb vbp en vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ small, off in operation
Nmf vmid enb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ small, off in operation

* decoupling
Cd1 vbn vss {0.2p*cscale}
Cd2 vbp vdd {0.2p*cscale}
Cd3 vmid vss {0.2p*cscale}

* wire load
Cw1 vr vss {cwire}
Cw2 g2 vss {cwire}
Cw3 enb vss {cwire}
Cw4 vd vss {cwire}
Cw5 rt vss {cwire}
.ends
