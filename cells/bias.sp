* Beta-multiplier bias
.subckt bias vdd vss en vbn vbp vmid
* beta multiplier, constant gm
Np1 vbn vbp vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ matches Np2 so both branches carry Iunit
Nn1 vbn vbn vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ unit NMOS reference, 10 uA
Np2 vbp vbp vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ unit PMOS reference, 10 uA
Nn2 vbp vbn sr vss nmos_lvt l=40n nfin=8 delvtrand={agauss(0,vtsigma,1)} $ K = 4 against Nn1
R1 sr vss {7.4k*rscale}

* balance-point replica
Np3 vmid vbp vdd vdd pmos_lvt l=40n nfin=3 delvtrand={agauss(0,vtsigma,1)} $ 1.5 Iunit sets vmid near 0.40 V
Nn3 vmid vmid vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ density of the ring pair at balance plus tail headroom

* enable and start-up
Nei enb en vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Nen enb en vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ static logic
Nsa st vbn sx vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ weak pull-up, loses to Nsc once vbn rises
Nsb sx enb vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ cuts the pull-up when disabled
Nsc st vbn vss vss nmos_lvt l=40n nfin=4 delvtrand={agauss(0,vtsigma,1)} $ strong against Nsa so st sits near vss in operation
Nsd st enb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ holds st low when disabled
Nse vbp st vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,vtsigma,1)} $ pulls vbp down while vbn is at zero

* power-down clamps
Nof vbn enb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ small, off in operation
Npf vbp en vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ small, off in operation
Nmf vmid enb vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,vtsigma,1)} $ small, off in operation

* decoupling
Cd1 vbn vss {0.2p*cscale}
Cd2 vbp vdd {0.2p*cscale}
Cd3 vmid vss {0.2p*cscale}

* wire load
Cw1 sr vss {cwire}
Cw2 enb vss {cwire}
Cw3 st vss {cwire}
Cw4 sx vss {cwire}
.ends
