# Reset overlap of the detector

The plan's budget (architecture, cp and pfd rows, and the static phase error budget): the
reset keeps both pump switches on for 30 ps or more at ff, so that both turn fully on, and
for 40 ps or less at ss, so that pump mismatch gives little offset. The own pending row
reset_overlap_ss holds it while it is missed. The pump bench measures the overlap on its
first, aligned cycle for three detectors (cpout 0.30, 0.40, 0.50 V) at each of seeds 1 to 5,
15 samples a corner.

## Attempt 1: a chain of inverters

The reset delay was a chain of inverters. It gave 24 ps at ff; two more inverters and a
heavier last stage gave 31 ps at ff, but 78 to 89 ps at ss, because gate delays grow about
1.6 times from ff to ss.

## Attempt 2: a resistor into the gate of a long nmos

Most of the delay is now a resistor (19.5 kOhm) into the gate of a 400 nm nmos, whose
capacitance is larger at ff, and the reset is sensed by own inverters off the loaded
outputs, so the output path's slower rise at ss shortens the overlap there. Pump bench,
schematic, sign-off run of the previous version: 30.4 to 38.7 ps at tt, 30.5 to 40.9 ps at
ss and 30.6 to 37.7 ps at ff. The corner means lie within 2 ps of each other; the spread is
from the threshold offsets: the same detector sits high or low at every corner (seed 3 at
0.30 V: 38.5, 40.9 and 37.4 ps).

## Attempt 3: find the offsets that spread it, and drive the outputs harder

A copy of the pump bench's first cycle (development script outside the project, same decks
and draws, tt, seeds 1 to 5) was run with the offsets of all but one group of the
detector's devices multiplied by zero, which keeps every draw in its place:

| Offsets kept | Overlap over 15 samples at tt (ps) |
|---|---|
| all (the cell as it is) | 30.4 to 38.7 |
| reset path only (nand, resistor's nmos load, reset driver) | 33.3 to 38.0 |
| output drivers only (three stages and the pass gate path to UP, UPB, DN, DNB) | 31.9 to 37.2 |
| flip-flops only | 34.6 to 36.4 |

The overlap is the reset path and the falling edge of the output path less the rising edge
of the output path, so an offset that moves one edge of a stage and not the other moves the
overlap. Every output driver 1.5 times wider (qu and qd 6/6 fins, upm and dnm 6/4, up and dn
6/9, the pass gates 2/2, upb and dnb 6/6) gave 31.4 to 39.8 ps at tt: the spread stayed at
8.4 ps and the mean rose by 1 ps, so the cell stays as it was.

## Attempt 4: a shorter reset resistor at the doubled wire load

The doubled wire load on every detector and pump net lengthens the overlap by 3.5 to 6.8 ps
at every corner (pump bench, seeds 1 to 5: 38.8 to 47.5 ps at ss, 36.1 to 40.9 ps at ff).
With Rr at 16 kOhm in place of 19.5 kOhm (pump bench on an edited copy of the cells) the
overlap was 33.9 to 43.0 ps at ss and 31.3 to 36.3 ps at ff over seeds 1 to 4, and seed 5
at ff stopped in its operating point. The resistor moves both corners together, so ss
cannot reach 40 ps before ff falls to 30 ps, and Rr stays at 19.5 kOhm.

## Why the row stays open

The window of 30 to 40 ps is 10 ps wide, and threshold offsets alone spread the overlap of
one corner over 8 to 10 ps, because the overlap subtracts the rise of the output path, which
is what keeps the corners together. Meeting it needs a reset whose length one matched
element sets, for example a delay that both flip-flops' outputs pass through after the
output drivers, with its corner spread held by other means. The pump offset, which the
overlap feeds, stays at 11.6 ps or less against 20 ps at every corner (pump bench).
Best figure at the single wire load: 40.9 ps at ss (seed 3, cpout 0.30 V), with 30.6 ps at
ff. At the doubled load, which the sign-off run uses, 47.5 ps at ss with 36.1 ps at ff.
