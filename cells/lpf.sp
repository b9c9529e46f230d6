* Loop filter
.subckt lpf vss cpout c2 vctrl

* Values are the filter script's design point. C1 and C3 are drawn smaller by the
* capacitance already on their nodes: 2 fF of pump output and follower input at
* cpout (AC at 1 GHz, typical), and 2 fF of ring control input at vctrl (AC at
* 100 MHz, typical, at vmid), where the control pair's tail bootstraps most of its gate.
C1 cpout vss {0.560p*cscale} $ 0.562 pF less 2 fF
R2 cpout c2 {13.22k*rscale}
C2 c2 vss {10.86p*cscale}
R3 cpout vctrl {18.89k*rscale}
C3 vctrl vss {0.110p*cscale} $ 0.112 pF less 2 fF
.ends lpf
