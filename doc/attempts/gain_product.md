# Gain product over corners

The row gain_product holds the product of pump current and oscillator gain within
0.707 to 1.414 of the value the filter was sized for (Icp Kvco = 40 uA x 1.0 GHz/V).

## Attempt 1: constant-gm bias with a weak-inversion control pair

The beta multiplier (K = 4, R1 = 7.4 kOhm x rscale) sets Iunit, the pump mirrors Iunit,
and the ring's control transconductor is a 12-fin pair whose tail is a mirror of Iunit.

| Corner | Iunit (uA) | Kvco (GHz/V) | Iunit x Kvco over tt |
|---|---|---|---|
| tt | 10.05 | 2.12 | 1.00 |
| ss | 9.35 | 0.72 | 0.32 |
| ff | 10.64 | 3.37 | 1.68 |

Run: ring bench (`benches/ring.py`), schematic, at each corner. With the pump at 20 uA
(two units), the product is 1.06 of design at tt and, scaling the pump currents that the pump
bench measured, about 0.3 at ss and 1.8 at ff, so the row
would fail at both ends.

Cause: the pair runs in weak inversion, so its gm follows I/(n kT/q), which falls by
about 1.6 from -40 to 125 C while Iunit stays nearly flat. The 1/R law of the plan needs a
pair in strong inversion, where gm follows sqrt(beta I), or the switched-capacitor
resistor of the fallback.

Next attempt: a control pair in strong inversion (fewer fins, more tail current) with the
tail headroom checked at ss.


## Attempt 2: threshold-referenced bias, hard-starved ring, pump copying the range DAC

With a seeded threshold offset on every device, the beta multiplier of attempt 1 gave
Iunit = 2.3 uA at seed 1 at tt, because its resistor carried only about 74 mV against a
21 mV sigma of the pair's offset difference. The bias is now threshold-referenced: R1
(34 kOhm x rscale) carries the source-gate voltage of Np1, and a wide PMOS passes the whole
resistor current into the 2-fin reference device Nn1, whose gate vbn a PMOS follower holds
one source-gate voltage above its drain. Iunit then follows 1/R over corners. A 150 kOhm
resistor lifts vbn whenever the bias is enabled, so the loop has no zero-current state.

The ring was changed in four ways:

- The stage inverters are about twice the starving mirrors (2100 and 1260 fins), so the
  starving devices set the edges.
- The fixed load is gate capacitance (100 fins of each type on each stage node) in place of
  180 fF capacitors, because it follows the transistors over corners.
- The range DAC has legs of 6, 6 and 18 Iunit (12, 12 and 36 fins from vbn), so that ss
  takes code 2 and tt and ff take code 1, and the control pair's tail follows the range with
  a sixth of each leg.
- The sum diode has 60 fins, so the pair keeps its drain near 0.35 V at ss.

| Corner | Iunit, no mismatch (uA) | Iunit, seeds 1 to 5 (uA) | Start to 90 % (ns) |
|---|---|---|---|
| tt | 10.06 | 9.48 to 10.92 | 55 to 107 |
| ss | 7.56 | 6.77 to 8.45 | 54 to 87 |
| ff | 13.31 | 12.84 to 14.26 | 39 to 69 |

Run: start-up deck (`benches/bias.sp`), schematic, supply ramped from 0 V over 20 ns with
every node at zero, seeds 1 to 5, and the same deck with vtsigma = 0. Every seed lies
within 12 % of the value without mismatch.

The pump copies the DAC current, so the product is compared as the DAC current times Kvco.

| Corner | Iunit (uA) | Range | Band | Kvco (GHz/V) | I_sum (uA) | gamma | dI_sum/dvctrl (uA/V) | DAC x Kvco over tt |
|---|---|---|---|---|---|---|---|---|
| tt | 10.93 | 1 | 25 | 1.47 | 153 | 0.76 | 74 | 1.00 |
| ss | 8.45 | 2 | 16 (design run) | 1.01 at 4.26 GHz | 210 | 0.73 | 69 | 0.99 (scaled to 4 GHz) |
| ff | 14.27 | 1 | 11 | 1.73 | 210 | 0.74 | 122 | 1.54 |

Runs: ring bench (`benches/ring.py`), schematic, seed 1, at tt and ff. The bench stopped at
ss (see below), so the ss row comes from a design run of the same ring with the same bench
code at band 16 of range 2 (ring runs at vmid and vmid +/- 25 mV, 4 ps step), with Kvco
scaled to 4 GHz in proportion to frequency.

| Row | tt | ss | ff |
|---|---|---|---|
| ring_low (GHz) | 2.58 | not reached | 3.40 |
| ring_high (GHz) | 4.63 | not reached | 5.55 |
| band_overlap (of spacing) | 1.38 | not reached | 2.20 |
| ring power (mW) | 2.51 | 2.75 (design run) | 3.71 |

At ss and -40 C (ring bench with `--temp -40`, schematic, seed 1) the ring picks range 1, band 26,
with ring_low 2.25 GHz, ring_high 4.70 GHz, band_overlap 0.71, Kvco 1.63 GHz/V, gamma 0.74
and 1.76 mW, so codes 2 and 3 stay spare at the slow-cold crossing.

Gamma now stays between 0.73 and 0.76, and each corner leaves a range code spare. The
product is still outside 0.707 to 1.414 at ff, so the pump's 4-bit gain code remains the
fallback.

Cause: tt and ff share range code 1, so the DAC current and the pair's tail differ only
by Iunit (1.31 of tt at ff), and the pair's gm/I rises by about 1.26 at -40 C, because the
pair runs near the reference's density, in moderate inversion. The pair cannot run at a
higher density, because vmid (0.43 V at tt) leaves only 0.11 to 0.13 V on the tail at the
present density (balance points of the ring bench at range 1). At ss the bench stopped because band 16 (4.17 to 4.35 GHz) was slower than
band 15 (4.24 to 4.45 GHz), so the bank's most significant step is short by about two steps
at ss. A likely cause, not yet checked, is the off switch of the 112 fF capacitor turning on
when its floating node swings below ground, which leaves part of that capacitor in.

Next attempt: make the pair's transconductance nearly independent of temperature (a
degenerated pair or a higher vmid with the tail headroom checked at ss), and find the short
MSB step of the bank at ss.


## Attempt 3: attempt 2 with a compensated bias loop

The ring and its range DAC are those of attempt 2, and so is every DC operating point of
the bias. The bias cell now carries 200 fF on g2 (was 50 fF) and 30 fF on vr (was 100 fF).
Nn4 and Np2 form a positive path from vbn to vd through g2, which the R1 loop cancels only
below its own bandwidth, so with the attempt 2 values the vbn loop had only 23 degrees of
phase margin at ss.

| Corner | vbn loop, attempt 2: crossover (MHz), margin (deg) | vbn loop, attempt 3 | R1 loop, attempt 3 |
|---|---|---|---|
| tt | 250, 59 | 408, 82 | 40, 114 |
| ss | 95, 23 | 151, 66 | 15, 113 |
| ff | 407, 74 | 559, 93 | 78, 117 |

Run: AC loop gain of the bias cell, schematic, seed 1, with 70 fins of ring gates on vbn,
the loop broken at the gate of Nf (vbn loop) or of Np2 (R1 loop) by a 1 kH inductor, and
the test signal fed in through 1 F.

The larger capacitor on g2 slows the start from zero current. Iunit now reaches 90 % after
130 ns at tt, 113 ns at ss and 80 ns at ff, against 55 ns at tt and 54 ns at ss with the
attempt 2 values (start-up deck `benches/bias.sp`, schematic, seed 1). Iunit itself is
unchanged (10.92, 8.45 and 14.26 uA).

The ring bench also changed, and its ss run is now complete. Each band run used to start
from the node voltages of the balance point, which is taken at band 16, so in bands 0 to 15
the gate of the 112 fF switch started at 0 V and charged through its 1-fin bit inverter
during the measured periods. At ss this made band 16 slower than band 15. The bank's and
the DAC's nodes are now left to each run's own operating point, and every band of each
corner's range rises monotonically. The off switch's floating node does swing to -0.22 V at
ss, but holding it above ground with a weak pull-up moved band 16 by only 0.3 %, so the bank
is unchanged.

| Corner | Iunit (uA) | Range | Band | Kvco (GHz/V) | I_sum (uA) | gamma | dI_sum/dvctrl (uA/V) | DAC x Kvco over tt |
|---|---|---|---|---|---|---|---|---|
| tt | 10.93 | 1 | 25 | 1.469 | 153 | 0.77 | 73.5 | 1.00 |
| ss | 8.45 | 2 | 12 | 0.974 | 212 | 0.75 | 68.8 | 1.03 |
| ff | 14.27 | 1 | 11 | 1.741 | 211 | 0.75 | 121.6 | 1.55 |

| Row | tt | ss | ff |
|---|---|---|---|
| ring_low (GHz) | 2.578 | 3.222 | 3.395 |
| ring_high (GHz) | 4.626 | 5.729 | 5.530 |
| band_overlap (of spacing) | 1.54 | 0.90 | 1.98 |
| ring power (mW) | 2.50 | 2.79 | 3.71 |
| 4 ps against 1 ps at the lock band (%) | -0.12 | -0.09 | -0.14 |

Runs: ring bench (`benches/ring.py --check-step`), schematic, seed 1, at each corner. The
last row compares the mid run of the lock band at a 4 ps step with the same run at 1 ps.
At ff the two gain points ran at 2 ps, because one of them stopped at 4 ps.

At ss and -40 C (ring bench with `--temp -40`, schematic, seed 1) the ring picks range 1,
band 26, with ring_low 2.25 GHz, ring_high 4.69 GHz, band_overlap 0.78, Kvco 1.55 GHz/V,
gamma 0.71 and 1.75 mW, so codes 2 and 3 stay spare at the slow-cold crossing.

The product now holds within 0.707 to 1.414 at tt and ss and is still 1.55 at ff, for the
reason given under attempt 2, so the pump's gain code remains the fallback there.


## Attempt 4: gain code from a Kvco calibration

The ring and bias are those of attempt 3. The pump copies the range DAC at a quarter of its
fins and scales the copy by a 4-bit gain code, Icp = Icopy (8 + g)/16, with source
resistors on its mirrors. The calibration of the architecture sets the code: the preset
holds vctrl at vmid - 50 mV and vmid + 50 mV, a count of the prescaler over 64 reference
cycles at each level gives Kvco, and the code brings a typical-corner Icopy times that Kvco
nearest 40 uA x 1.0 GHz/V x N/16.

| Corner | icp_kvco_norm, worst of N = 14, 16, 18 | bw_mhz at N = 16 | bw_low_mhz | peaking_db |
|---|---|---|---|---|
| tt | 0.82 | 4.70 | 4.12 | 1.84 |
| ss | 0.54 | 3.92 | 3.20 | 1.73 |
| ff | no value (the pump current run stalled) | | | |

Run: model bench (`benches/loop.py --stage model`), schematic, seed 1, at tt and ss.

Cause: the calibration measures Kvco but trusts the pump current. The pump copies the DAC,
whose current follows Iunit, which follows 1/R, so at ss the pump gives 0.6 of its typical
current at range 1, and each draw of the offsets moves it further (Idn at 0.40 V over
seeds 1 to 5 at tt: 18.2 to 37.1 uA, pump bench). Every code reached 15 at ss.

Next attempt: measure the product itself.


## Attempt 5: gain code from a charge-step calibration

The cells are those of attempt 4. The calibration now steps the filter: the preset holds
vctrl at vmid - 50 mV, the detector holds UP for 8 reference cycles with the feedback
blocked, and the prescaler is counted over 128 reference cycles before and after. The
count difference gives Icp Kvco over the filter's total capacitance, so only the capacitor
spread of 15 % is left, and the code is scaled from the one the step ran at (g = 8).

| Corner | icp_kvco_norm, worst of N = 14, 16, 18 | bw_mhz at N = 16 | bw_low_mhz | bw_high_mhz | peaking_db | gain codes (N = 14, 16, 18) |
|---|---|---|---|---|---|---|
| tt | 1.08 | 5.26 | 4.92 | 5.26 | 1.67 | 10, 11, 11 |
| ss | 0.75 | 5.15 | 4.32 | 5.15 | 1.50 | 15, 15, 15 |
| ff | 1.16 | 3.71 | 3.71 | 4.76 | 2.59 | 7, 1, 2 |

Run: model bench (`benches/loop.py --stage model`), schematic, seed 1, at each corner.

The product meets 0.707 to 1.414 at every corner and divide word. The margin is thin at ss,
where every code is at its end: at N = 14 the ring locks on range 1, band 30, and the pump's
range 1 current at ss (18 uA at g = 8) times Kvco (0.96 GHz/V) needs more than the code's
23/16. The gain legs also compress at ss (23/16 gives 1.26 of code 8, not 1.44, pump
current runs at ss), because the leg resistors take headroom. A wider code span, or a
band search that prefers the higher range when the target lies in the top bands, would add
margin there.
