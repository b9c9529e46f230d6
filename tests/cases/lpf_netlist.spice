* Netlist with a known loop filter
.subckt ring vdd vss vctrl
R1 vdd vctrl 1k
.ends ring

.subckt lpf vss cpout c2 vctrl
C1 cpout vss {0.5p*cscale} $ less 2 fF
R2 cpout c2 {2k*rscale}
C2 c2 vss {3p*cscale}
R3 cpout vctrl {4k*rscale}
C3 vctrl vss {0.1p*cscale} $ less 10 fF
.ends lpf
