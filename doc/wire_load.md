# Wire load of the detector and pump

No layout of the synthesizer exists, so the detector (`cells/pfd.sp`) and the pump
(`cells/cp.sp`) are signed off with twice the specification's estimated wire load on every
net that they drive: 0.30 fF, where every other block carries 0.15 fF (cwire). The cells
hold the doubled load as their own default, so the sign-off run takes it without a switch.

## Nets and their load

| Cell | Nets | Capacitor to vss |
|---|---|---|
| `pfd` | its 53 internal nets and its outputs up, upb, dn, dnb and phase_ok | wire x cwire |
| `cp` | its 37 internal nets and its outputs cpout and c2 | wire x cwire |
| `pll_core` | vbn, vbp, vmid, fdiv, vctrl, ck, mc, pout, vbnf and vmidf | cwire |

Each net carries its wire load once, in the cell that drives it. The nets between the
detector, the pump and the filter (up, upb, dn, dnb, cpout and c2) are driven by the
detector and the pump and would be routed with them, so their capacitors were moved from
the core into those two cells and follow the parameter. phase_ok had no wire load before
and now carries the detector's. The cells' inputs (ref, fb, en, vbn, vmid and the code
bits) carry the load of the block or logic that drives them, and the rest of the core is
unchanged.

At the single load the core's nets therefore carry what they carried before, with 0.15 fF
more on phase_ok. In the pump and detector benches, which instantiate the cells without
the core, the cells' outputs now carry the wire load that only the core gave them before,
so the single-load figures of those two benches differ slightly from earlier runs.

## Parameter and single-load runs

Both cells take the parameter `wire` on their `.subckt` line, with a default of 2, and
every wire capacitor is `{wire*cwire}`. Benches and the core instantiate the cells without
the parameter. A capacitor draws no threshold offset, so every device keeps its draw at
either load.

To run a bench at the single load outside sign-off, set WIRE_LOAD=1 in the environment or
on the make command line:

```
make pump CORNER=ss WIRE_LOAD=1
```

The netlist writer then sets the default of both cells to 1, so every instance in every
deck of the run follows. The bench prints the load it ran at and writes to a build folder
with the suffix `_wire1` (for example `build/pump/bench_ss_wire1`). Under sign-off the
variable is refused, and the cells' own default holds.

## Lock flag window

The flag phase_ok must read a feedback edge within 100 ps of the reference in phase and
one 300 ps or more away out of phase, at every corner (rows phase_ok_near and
phase_ok_far). A lead is caught by DN delayed through Rd1 and Cd1 and sampled on the
undelayed reference, so that delay sets the early edge of the window. It spreads about
2.3 times from ff to ss. At the doubled load and Rd1 = 20 kOhm the detector bench read the
300 ps lead in phase at ss (ok_false = 1), because every detector's early edge moved past
300 ps. Rd1 is now 15 kOhm, which centres the early edge between the two limits.

`make pfd-window CORNER=ss` steps the feedback lead on the detector bench's seven
detectors, each placed as in that bench so that it draws the same threshold offsets, and
prints each detector's flag. For each side the table gives the largest lead that every
detector reads in phase and the smallest lead that every detector reads out of phase, so
the seven detectors' edges lie between the two (run W, seed 1, with Rd1 as named).

| Corner | Load | Rd1 (kOhm) | Early feedback (ps) | Late feedback (ps) |
|---|---|---|---|---|
| tt | single | 15 | 160, 200 | 160, 240 |
| tt | doubled | 15 | 160, 200 | 160, 240 |
| ss | single | 20 | 280, 340 | 240, 280 |
| ss | doubled | 20 | 300, 340 | 240, 280 |
| ss | single | 15 | 200, 260 | 240, 280 |
| ss | doubled | 15 | 240, 290 | 240, 280 |
| ff | single | 20 | 120, 160 | 100, 160 |
| ff | doubled | 20 | 120, 160 | 100, 160 |
| ff | single | 15 | 110, 120 | 100, 140 |
| ff | doubled | 15 | 120, 140 | 100, 140 |

The first figure of each pair must be 100 ps or more (phase_ok_near) and the second 300 ps
or less (phase_ok_far). With 15 kOhm at the doubled load the early edge keeps 10 ps to
300 ps at ss and 20 ps to 100 ps at ff, at the deck's step. At 20 kOhm one of the seven
detectors already read a 300 ps lead in phase at ss at the single load, but not the one
that the detector bench places there. The late edge comes from the delayed reference
(Rd2 and Cd2), which the wire load does not move. At ff one detector reads a 120 ps lag
out of phase at both loads, so phase_ok_near keeps less than 20 ps there.

## Results

Each row is a sign-off row's figure at the single and at the doubled load, with its margin
to the limit (positive while met) and the movement of the margin from the single to the
doubled load. A two-sided row's margin is its distance to the nearer bound. Both loads come
from runs of one commit (f4c96dd), which share the seed and every threshold draw, so only
the wire load differs between them (run labels in the last column, listed under Runs).

| Row | Limit | Corner | Single | Doubled | Margin, single | Margin, doubled | Movement | Runs |
|---|---|---|---|---|---|---|---|---|
| pump_offset (ps) | at most 20 | tt | 10.37 | 11.13 | 9.63 | 8.87 | -0.77 | P |
| pump_offset (ps) | at most 20 | ss | 9.69 | 10.07 | 10.31 | 9.93 | -0.39 | P |
| pump_offset (ps) | at most 20 | ff | 9.89 | 7.94 | 10.11 | 12.06 | +1.95 | P |
| phase_ok_far (wrong flags) | 0 | tt | 0 | 0 | 0 | 0 | 0 | D |
| phase_ok_far (wrong flags) | 0 | ss | 0 | 0 | 0 | 0 | 0 | D |
| phase_ok_far (wrong flags) | 0 | ff | 0 | 0 | 0 | 0 | 0 | D |
| phase_ok_near (wrong flags) | 0 | tt | 0 | 0 | 0 | 0 | 0 | D |
| phase_ok_near (wrong flags) | 0 | ss | 0 | 0 | 0 | 0 | 0 | D |
| phase_ok_near (wrong flags) | 0 | ff | 0 | 0 | 0 | 0 | 0 | D |
| gain_product (of design) | 0.707 to 1.414 | tt | 1.1868 | 1.1863 | 0.2274 | 0.2279 | +0.0005 | M |
| gain_product (of design) | 0.707 to 1.414 | ss | 0.8818 | 0.8816 | 0.1746 | 0.1744 | -0.0002 | M |
| gain_product (of design) | 0.707 to 1.414 | ff | 0.7825 | 0.7817 | 0.0753 | 0.0745 | -0.0008 | M |
| bandwidth_typical (MHz) | 4.5 to 5.5 at tt | tt | 4.670 | 4.668 | 0.170 | 0.168 | -0.002 | M |
| bandwidth_low (MHz) | at least 2.5 | tt | 4.670 | 4.668 | 2.170 | 2.168 | -0.002 | M |
| bandwidth_low (MHz) | at least 2.5 | ss | 4.954 | 4.953 | 2.454 | 2.453 | -0.001 | M |
| bandwidth_low (MHz) | at least 2.5 | ff | 3.408 | 3.405 | 0.908 | 0.905 | -0.003 | M |
| bandwidth_high (MHz) | at most 10 | tt | 5.700 | 5.698 | 4.300 | 4.302 | +0.002 | M |
| bandwidth_high (MHz) | at most 10 | ss | 5.363 | 5.362 | 4.637 | 4.638 | +0.001 | M |
| bandwidth_high (MHz) | at most 10 | ff | 3.646 | 3.643 | 6.354 | 6.357 | +0.003 | M |
| peaking (dB) | at most 3 | tt | 1.712 | 1.713 | 1.288 | 1.287 | 0.000 | M |
| peaking (dB) | at most 3 | ss | 1.556 | 1.556 | 1.444 | 1.444 | 0.000 | M |
| peaking (dB) | at most 3 | ff | 2.740 | 2.742 | 0.260 | 0.258 | -0.002 | M |
| lock_time (ns) | at most 3000 | tt | 2446 | 2446 | 554 | 554 | 0 | M |
| lock_time (ns) | at most 3000 | ss | 2850 | 2850 | 150 | 150 | 0 | M |
| lock_time (ns) | at most 3000 | ff | 2918 | 2918 | 82 | 82 | 0 | M |
| jitter (ps) | at most 4 | tt | 1.670 | 1.670 | 2.330 | 2.330 | 0.000 | M |
| jitter (ps) | at most 4 | ss | 1.990 | 1.991 | 2.010 | 2.009 | 0.000 | M |
| jitter (ps) | at most 4 | ff | 1.901 | 1.902 | 2.099 | 2.098 | -0.001 | M |
| lock_typical, lock (cycles) | at least 20 | tt | 26 | 24 | 6 | 4 | -2 | L |
| lock_typical, lock (cycles) | at least 20 | ss | 34 | 33 | 14 | 13 | -1 | L |
| lock_typical, lock (cycles) | at least 20 | ff | 28 | 27 | 8 | 7 | -1 | L |
| static_phase_error (ps) | at most 20 | tt | 2.52 | 0.97 | 17.48 | 19.02 | +1.55 | L |
| static_phase_error (ps) | at most 20 | ss | 7.28 | 8.75 | 12.72 | 11.25 | -1.47 | L |
| static_phase_error (ps) | at most 20 | ff | 1.07 | 0.06 | 18.93 | 19.94 | +1.01 | L |
| model_agreement (%) | at most 20 | tt | 3.25 | 2.21 | 16.75 | 17.79 | +1.04 | L |
| model_agreement (%) | at most 20 | ss | 3.33 | 4.58 | 16.67 | 15.42 | -1.25 | L |
| model_agreement (%) | at most 20 | ff | 0.54 | 2.86 | 19.46 | 17.14 | -2.32 | L |
| lock_count (wrong periods) | 0 | tt | 0 | 0 | 0 | 0 | 0 | L |
| lock_count (wrong periods) | 0 | ss | 0 | 0 | 0 | 0 | 0 | L |
| lock_count (wrong periods) | 0 | ff | 0 | 0 | 0 | 0 | 0 | L |
| lock_correction (wrong signs) | 0 | tt | 0 | 0 | 0 | 0 | 0 | L |
| lock_correction (wrong signs) | 0 | ss | 0 | 0 | 0 | 0 | 0 | L |
| lock_correction (wrong signs) | 0 | ff | 0 | 0 | 0 | 0 | 0 | L |
| static_phase_error_cycles (ps) | at most 20 | tt | 1.71 | 2.42 | 18.29 | 17.58 | -0.71 | L |
| static_phase_error_cycles (ps) | at most 20 | ss | 5.60 | 7.25 | 14.40 | 12.75 | -1.65 | L |
| static_phase_error_cycles (ps) | at most 20 | ff | 0.79 | 1.64 | 19.21 | 18.36 | -0.85 | L |
| ref_spur (dBc) | at most -35 | tt | -86.0 | -84.5 | 51.0 | 49.5 | -1.5 | L |
| ref_spur (dBc) | at most -35 | ss | -90.2 | -89.1 | 55.2 | 54.1 | -1.1 | L |
| ref_spur (dBc) | at most -35 | ff | -88.4 | -85.9 | 53.4 | 50.9 | -2.5 | L |
| power (mW) | at most 25 at tt | tt | 8.79 | 8.79 | 16.21 | 16.21 | 0.00 | L |

Every row stays met at the doubled load. The model rows move by less than 0.1 %, because
the doubled load moves the pump's current by 0.1 % or less and changes only the detector's
input stages in the noise budget. pump_offset moves by -0.8 to +2.0 ps. The loop bench
moves most: the spur loses 1.1 to 2.5 dB, the static phase error at ss loses 1.5 ps of
margin in the settling run and 1.7 ps in the cycles run, and model_agreement at ff loses
2.3 points. The settling run stops once its lock rule holds, so its locked-cycle count
follows the run's length more than the loop's margin.

These figures come from commit f4c96dd, which had the ring's earlier bank (floating bottom
plates) and tap, and the noise budget before it counted each stack and every clock-path
stage. The sign-off run's figures at the doubled load for the design as it stands are in
the README. To refill the table for a later design, run the pump, detector, model and loop
benches at both loads (`make pump CORNER=ss` and `make pump CORNER=ss WIRE_LOAD=1`, and so
on) and name the runs.

## Reset overlap

The plan keeps the reset overlap at 30 ps or more at ff and 40 ps or less at ss, and the
pending row reset_overlap_ss holds it while it is missed. The pump bench measures it on its
first, aligned cycle for seeds 1 to 5 at cpout 0.30, 0.40 and 0.50 V, 15 samples a corner
(run P).

| Corner | Single load (ps) | Doubled load (ps) |
|---|---|---|
| tt | 32.0 to 38.3 | 37.4 to 43.6 |
| ss | 32.1 to 40.6 | 38.8 to 47.5 |
| ff | 32.1 to 37.4 | 36.1 to 40.9 |

The doubled load lengthens the overlap by 3.5 to 6.8 ps at every corner, so the ss
maximum moves from 40.6 to 47.5 ps against 40 ps, while ff keeps 36.1 ps against 30 ps.
A reset resistor Rr of 16 kOhm in place of 19.5 kOhm at the doubled load (pump bench on an
edited copy of the cells with Rd1 at 20 kOhm, not adopted) gave 33.9 to 43.0 ps at ss and
31.3 to 36.3 ps at ff over seeds 1 to 4, with seed 5 at ff stopped in its operating point.
The spread that threshold offsets give one corner still exceeds the 10 ps window, as in the
record "Reset overlap of the detector", so Rr stays at 19.5 kOhm.

## Runs

Every run is of the schematic at mismatch seed 1 (seeds 1 to 5 for the pump bench), made
outside sign-off with the make targets at commit f4c96dd, whose cells
this document describes, and the single load with WIRE_LOAD=1. The runs at Rd1 = 20 kOhm
had the same cells with the earlier resistor.

| Run | Bench | Corners and loads | Detector's Rd1 |
|---|---|---|---|
| P | pump bench (`make pump`) | tt, ss, ff, both loads | 15 kOhm |
| D | detector bench (`make pfd`) | tt, ss, ff, both loads | 15 kOhm |
| W | lock flag window (`make pfd-window`) | tt, ss, ff, both loads | 15 kOhm, and 20 kOhm at ss and ff |
| M | model bench (`make model`) | tt, ss, ff, both loads | 15 kOhm |
| L | loop bench (`make loop`) | tt, ss, ff, both loads | 15 kOhm |

Rd1 only delays DN into the lock flag's sampler, which no loop row reads, but the loop
bench's figures still move a little with it. At tt and the doubled load, 20 kOhm gave 26
locked cycles, 1.06 ps, 3.11 %, 2.38 ps and -84.3 dBc (lock, static_phase_error,
model_agreement, static_phase_error_cycles and ref_spur), and 15 kOhm gave 24 cycles,
0.97 ps, 2.21 %, 2.42 ps and -84.5 dBc.
