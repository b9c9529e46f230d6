* Duty detector
.subckt dutydet vdd vss pin det ref

* Two poles on the serializer pin
* The 63 kOhm in front stays above 50 kOhm at ff, so the detector draws under 8 uA from the pin.
* The second section's resistor is the larger, so it loads the first little. With the
* comparator's 8 fF gate capacitor and switches on det, the sections take about 1.0 and 2.5 ns.
R1 pin n1 {63k*rscale}
C1 n1 vss {16f*cscale}
R2 n1 det {100k*rscale}
C2 det vss {15f*cscale}

* Half-supply reference
* The divider's Thevenin resistance is R1, so ref shows the comparator the same source
* impedance as det, and kickback and supply noise arrive in common mode.
R3 vdd r1 {126k*rscale}
R4 r1 vss {126k*rscale}
C3 r1 vss {16f*cscale}
R5 r1 ref {100k*rscale}
C4 ref vss {15f*cscale}

* wire load
Cw1 n1 vss {cwire}
Cw2 det vss {cwire}
Cw3 r1 vss {cwire}
Cw4 ref vss {cwire}
.ends dutydet
