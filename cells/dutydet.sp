* Duty detector
.subckt dutydet vdd vss pin det ref

* Two poles on the serializer pin
* The 50 kOhm in front keeps the pin's load near 0.1 fF at 4 GHz. The second pole's resistor is
* the larger, so it loads the first little and det still holds enough capacitance for the
* comparator's kickback.
R1 pin n1 {50k*rscale}
C1 n1 vss {20f*cscale}
R2 n1 det {100k*rscale}
C2 det vss {15f*cscale}

* Half-supply reference
* The divider's Thevenin resistance is R1, so ref shows the comparator the same source
* impedance as det, and kickback and supply noise arrive in common mode.
R3 vdd r1 {100k*rscale}
R4 r1 vss {100k*rscale}
C3 r1 vss {20f*cscale}
R5 r1 ref {100k*rscale}
C4 ref vss {15f*cscale}

* wire load
Cw1 n1 vss {cwire}
Cw2 det vss {cwire}
Cw3 r1 vss {cwire}
Cw4 ref vss {cwire}
.ends dutydet
