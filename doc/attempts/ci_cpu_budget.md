# CPU time of the whole CI run

The plan's budget: the whole CI run within 180 CPU minutes (120 as the aim), and within
30 minutes on 8 cores where the loop allows, because CI may run on a machine with 2 cores
and stops at two hours. It was 90 CPU minutes until the plan's revision, which attempts 1
to 3 below were measured against. The own pending row ci_cpu_budget holds it while it is
missed.

## Attempt 1: shorter ring runs and a split loop bench

The ring bench ran every band to a fixed stop at a 1 ps step (799 / 938 / 2430 CPU s at
tt / ss / ff). It now runs each band over the time the band below took, at a 4 ps maximum
step with reruns at 2 and 1 ps where the models stall (264 / 297 / 428 CPU s). The whole
transistor loop from the preset (43 to 51 CPU minutes a corner) was split into a settling
run (detector, pump, filter and bias as transistors, ring and divider behavioural) and ten
transistor cycles.

Result: sign-off run of the previous version, schematic, seed 1: about 210 CPU minutes and
64 minutes on 8 cores. The loop bench took 2528 / 3042 CPU s at tt / ss, about 75 % of it
in the settling run.

## Attempt 2: a longer time step in the settling run

The settling run costs about 1.2 CPU s a simulated nanosecond at tt: 10 ns of it took 2531
time points and 5672 Newton iterations, 1.7 ms an iteration for about 190 transistors
(`rusage all`, settling deck of the sign-off run at tt, seed 1). The step is capped at 4 ps
(2.5 ps at ff), so a longer step was tried on that deck, 40 to 100 ns each:

| Change | Result |
|---|---|
| maximum step 5, 6, 10, 20, 25 ps | "timestep too small" between 40 ps and 8 ns, the step cut to 1e-23 s |
| method=gear at 6, 10, 20, 25 ps | the same, within 60 ps at 10 ps and longer steps |
| KLU at 4 ps | 20 % less CPU, but "timestep too small" at 32 ns |
| trtol=1, reltol=1e-4, abstol=1e-15 with vntol=1e-9, chgtol=1e-16, xmu=0.4, itl4=100 (minimal deck: two transistor inverters on the reference pad, 10 ps) | every one stalls |
| gate-channel tunnelling off in a copy of the kit's model (igcmod=0) | the minimal deck runs at 10 ps; the settling deck still stalls at 10 and 20 ps |
| the reference through two kit inverters before the detector | stalls at 6, 10 and 20 ps |
| a 1 fF capacitor on each driver's input node | stalls at 10 and 25 ps |
| print step 1 ps in place of 0.1 ps in ring runs (eight runs at ss and ff) | 5 % less CPU; one run at each corner stalls where the other step ran |

The copy of the model was an experiment only; every bench runs the kit's models unchanged.
Result: no step above 4 ps runs the settling deck to its end, so the step stays.

## Attempt 3: a settling run sized closer to the loop model's lock time

The settling run's length is the sampled loop model's lock time times a margin, plus 30
cycles. At tt the model gave 1040 ns and the run locked from about 1036 ns (sign-off run of
the previous version, seed 1), so the margin went from 1.3 to 1.1, which leaves about 50
locked cycles at each corner against the row's 20. The model then gives settling runs of
1264 / 1726 / 1101 ns at tt / ss / ff against 1476 / 2022 / 1117 ns.

Result: sign-off run of this version (schematic, seed 1): settling runs of 1268 / 1730 /
964 ns, 54 to 75 cycles locked, and the loop bench at 2616 / 3265 / 3337 CPU s; the whole
CI run took 237 CPU minutes and 70 minutes on 8 cores, with one other simulation sharing
the machine. The budget stays missed.

## Attempt 4: a settling run that stops at lock, and two cycles runs

The settling run's points are most of the loop bench (about 940,000 of its million time
points in the sign-off run), and its step cannot grow, so this attempt cuts points.

The settling run now stops once the lock rule can be met, in place of running to a length
sized in advance from the loop model. ngspice 45 pauses a transient with `stop when time >
t` and continues it with `resume`, keeping the state and the time step, so the control
block checks the behavioural divider's phase (node p, in reference cycles) every four
cycles. The run ends once the phase has held within 0.95 ps over two zero time constants
and 24 cycles more, which leaves at least 20 cycles that the bench's own rule (less than
1 ps over two zero time constants, judged on the measured edges) counts as locked. The
bound is 1.5 times the model's length. A transient split into separate runs would lose the
state between segments, and a tighter model margin still has to cover the model's error,
so the run judges itself. The pause is reported as `doAnalyses:` followed by "simulation
interrupted", which the run helper now accepts while it still fails an aborted run.

The ff run was tried at longer steps on the settling deck at ff (schematic, seed 1, the
previous fixed length): at 4 ps it stopped with "timestep too small" at 8.09 ns and at
3 ps at 32.1 ns, both at node ref_in, so ff stays at 2.5 ps.

The cycles runs went from three to two. The early and late runs became one run whose
reference moves 10 ps early at the first compared edge and 10 ps late at the second, and
the filter charge after each edge must move the right way against the cycles run. The
cycles run and this run go side by side, and the settling run goes beside the cycles
runs' start (bias balance, operating point and the divider phase runs), which needs
nothing of the settling run.

| Run | Corner | Before | After |
|---|---|---|---|
| settling run | tt | 806 ns, 204,000 points, about 966 CPU s | 723 ns, 183,011 points, 867 CPU s, 26 locked cycles |
| settling run | ff | 881 ns, 354,983 points, about 1600 CPU s | 775 ns, 312,338 points, 1409 CPU s, 27 locked cycles |
| early and late runs | tt | two runs, about 149 CPU s | one run, 74 CPU s |
| early and late runs | ff | two runs, about 265 CPU s | one run, 133 CPU s |
| loop bench | tt | 1736 CPU s | 1485 CPU s, 21.6 minutes |
| loop bench | ff | 2907 CPU s | 2364 CPU s, 34.9 minutes |

Before is the sign-off run of the previous version (schematic, seed 1), except the ff
settling run's length and points, which come from that version's settling deck run alone
at ff (schematic, seed 1). The per-run CPU time of the previous version was not printed, so
its settling and shifted runs are given at the rate of the run after. After is the loop
bench of this version at tt and at ff (schematic, seed 1), with ngspice's own analysis
time for each run and the bench's cpu_s line. The wall times are those of a machine that
other simulations shared. Every loop row stayed met at both corners:

| Figure | tt | ff |
|---|---|---|
| settle_locked_cycles | 26 | 27 |
| settle_spe_ps | 2.666 | 1.011 |
| step_error_pct | 12.64 | 18.38 |
| cycles_miscounts | 0 | 0 |
| cycles_wrong_sign | 0 | 0 |
| cycles_spe_ps | 1.105 | 0.533 |
| cycles_spe_drift_ps | 7.592 | 2.916 |
| cycles_spur_dbc | -82.21 | -87.97 |
| cycles_power_mw | 2.7118 | 3.9212 |

The ss corner was not run with this version.

Result: the settling run is a tenth shorter at tt and at ff, and the loop bench took 14 %
less CPU at tt and 19 % less at ff, about 800 CPU s over the two. The runs side by side
cut its wall time, not its CPU.

### The sign-off run of the quieted ring

The fresh-clone run of the merged design (bias low-pass, ring sized for noise, budget at
three bands, the logic's repairs and the cuts above; schematic, seed 1) took 64 minutes on
8 cores. Its benches printed these CPU seconds at tt / ss / ff: ring 350 / 352 / 571,
divider 284 / 284 / 359, pump 199 / 194 / 146, model 620 / 631 / 954, loop 1714 / 1665 /
2104, logic 241, and the planted faults 2,742 (the model bench three times again for
pump_msb_switch, 2,199 of it), 13,409 CPU s or about 224 CPU minutes in all without the
detector bench and the start-up deck. The loop bench at ss fell from 2809 to 1665 CPU s
with the cuts. The model bench grew by about 300 CPU s a corner with the noise budget at
three bands, so the whole run stays over the limit of 180 CPU minutes.

## Attempt 5: a cheaper noise budget, and the 4 ps step at ff

The noise budget (`pll/noise.py`) was the largest part of the model bench, and the model
bench runs again at every corner for each planted fault that aims at a model row. Its CPU
went to the ring's impulse sensitivity (two transients a divide), the edge stages and the
held-point .noise runs. The method stays as it was: each N at its own band, referral
through the measured sensitivities, the ISF from charge kicks, and the buffer and detector
stage by stage.

These changes were kept:

- 8 kicks in place of 16. Every other kick of the sign-off run's kick runs, put through the
  budget again, gave the jitter of each N within 3 % at tt, ss and ff.
- Sensitivity windows read 1 period after each step over 5.2 periods, in place of 3 and 6.
  The slopes from the sign-off run's free runs moved by less than 2.5 % (vmid the most). The
  vctrl step is left out, because the block run's Kvco checks the referral through sum.
- Each edge stage in a deck of its own, behind a sink for the threshold draws that the
  stages ahead of it make, so that every stage keeps its draws and switching point. With
  all 14 stages in one deck, each of the 15 operating points took about 840 Newton
  iterations of gmin stepping. One stage alone took 140 iterations for its whole analysis.
- The slope run of the detector inputs and the counter output ends at 0.8 ns, with the
  counter input's pulse moved so that every edge falls inside it. The slopes are unchanged.

| Lever | Result | Kept |
|---|---|---|
| 8 kicks in place of 16 | jitter within 3 % (every other kick of the sign-off run) | yes |
| windows of 1 + 5.2 periods, no vctrl step | slopes within 2.5 % | yes |
| edge stages one to a deck | edges 61 to 24 CPU s at tt, same switching points | yes |
| slope run 0.8 ns in place of 3.5 ns | same slopes | yes |
| 70 steps a cycle in place of 100 | 14 % less CPU on one free run, but the check kicks read 1.89 and 2.43 times the step (tt and ss, N = 14), outside 1.7 to 2.3 at ss | no |
| SETTLE 0.5 ns in place of 1 ns | the check kicks read 2.33 at tt, N = 18 | no |
| KLU on the ring transients | 58.1 against 57.5 s on one free run | no |
| reltol 1e-3 on the ring transients | 77.6 against 78 CPU s at tt, N = 14 | no |
| 4 bias points a cycle and 4 points a decade | jitter 1.2 % lower, stage term 7 % lower, ring noise 14.7 against 16 CPU s at N = 14 | no |
| 3 points a decade in the edge runs | no less CPU, because the operating points took it | no |
| 6 kicks | within 1 % when the 16-kick ISF is sampled at 6 phases, not run, because earlier check kicks read higher | no |
| offsets stepped during the kicks in both runs, so that one run serves both | the check kicks read 0.67 times the step, and the vmid slope moved by 10 % (tt, N = 14) | no |

The held-point .noise runs of the ring failed in two new ways at the new kick times, which
move the held voltages: pivrel 1e-2 left one point of o3 at 6e-7 A/rtHz (tt, N = 18) and
pivrel 1e-1 failed the held points' operating points (ff, N = 16). The ring noise now checks that no
held point's white noise exceeds the node's median by 100 in power, and it runs again at
the next pivot threshold (3e-2, then 1e-1, then 1e-2) when a point fails. At ss, N = 14 the
first run left a point at 1e10 times the median, and the second run passed.

Result (noise bench on the sign-off run's block results, schematic, seed 1):

| Figure | tt | ss | ff |
|---|---|---|---|
| budget CPU s, sign-off run | 424.6 | 351.9 | 488.7 |
| budget CPU s, old budget on this machine | 489.5 | 339.6 | 480.0 |
| budget CPU s, this budget | 228.5 | 216.5 | 247.0 |
| of it, ring ISF | 175.5 | 166.0 | 182.2 |
| of it, edges | 23.5 | 17.1 | 14.5 |
| of it, ring noise | 25.0 | 29.6 | 42.3 |
| jitter ps, sign-off run | 1.710 | 2.020 | 1.909 |
| jitter ps, this budget | 1.666 | 1.986 | 1.895 |

N = 14 stays the worst at every corner. The machine was shared with other simulations, so
the old budget was run again on it for the comparison (ring ISF 375, 258 and 352 CPU s at
tt, ss and ff, against 303, 273 and 361 in the sign-off run). The ring runs now simulate 21.6 ns at N = 14
against 36.5 ns, 59 to 60 % of the old length at every N. The budget took 47 %,
64 % and 51 % of the old budget's CPU at tt, ss and ff, so the aim of half is met at tt,
nearly met at ff and missed at ss. Run side by side at ss, the old and the new budget took
410.7 and 256.1 CPU s (62 %).
The ring noise ran a second time at ss, N = 14, where a held point failed at the first pivot
threshold.

### The settling run at ff at 4 ps

The ff settling deck of the sign-off run (schematic, seed 1) was run from a copy at a 4 ps
maximum step, with the reference source changed and the rest as it was:

| Change | Result at 4 ps |
|---|---|
| none | "timestep too small" at 8.08 ns |
| pad 100 fF in place of 50 fF | stops at 12.0 ns |
| pad 200 fF | stops at 8.09 ns |
| the same edges as a tanh of a sine (no breakpoints) | stops at 4.10 ns |
| PWL with the same edges and breakpoints every 10 ps for 200 ps after each rise | stops at 4.10 ns |
| PWL with breakpoints every 20 ps for 200 ps after each rise | runs 100 ns (129 s, 26,386 points against 40,310 at 2.5 ps), stops at 137.9 ns |
| method=gear | stops at 4.10 ns |
| itl4=50 or 100 | stops at 8.08 ns |
| trtol=1, trtol=3, reltol=1e-4 | stop at 33.9, 16.1 and 12.0 ns |

The stop at 8.08 ns falls on a detector reset (rst rising with up and dn high), 80 ps after
the reference edge has ended, and the stops at 33.9 and 137.9 ns fall 1.9 ns after a
reference rise, between its edges. The node that ngspice names follows the order of the
deck. With the reference source's lines moved to the end of the deck, the same run stopped
at the same 8.08 ns at node xinv_tie_high.n_m0_d. The Newton failure is not local to
ref_in, so a change of the reference source only moves where it happens. Result: no source change or tolerance ran the ff deck to its end
at 4 ps, and ff stays at 2.5 ps.

### The planted filter fault

The fault lpf_r2_decade reruns the model bench at all three corners. Its run at tt took
419 CPU s, 214 of it in the budget (`signoff sim` of the model bench on a patched copy,
schematic, seed 1).

### The sign-off run of this version

The fresh-clone run with the cheaper budget, the bias low-pass's vmid clamp and the filter
fault (schematic, seed 1) took 67 minutes on 8 cores, and `.ci/run` printed 239 CPU
minutes of user time for itself and its children. Its benches printed these CPU seconds at
tt / ss / ff: ring 237 / 254 / 554, divider 235 / 240 / 353, pump 129 / 125 / 192, model
533 / 579 / 745 (noise budget 244 / 190 / 251), loop 1637 / 1509 / 2073, logic 303, 9,693
CPU s in all. The five planted faults ran for 1902 s of wall time, and pump_msb_switch and
lpf_r2_decade each ran the model bench again at every corner (560 to 600 CPU s a run where
printed). The cycles runs at ss and ff stopped once at their first step and ran again at
the finer one. The budget's saving of about 750 CPU s over the three model bench runs is
more than taken back by the second fault's three model bench runs, so the whole run grew.

## Attempt 6: retries and run lengths of the ring, divider and cycles runs

The sign-off run's logs of the ring, divider and loop benches were read run by run, and
the decks whose logs a retry had overwritten were run again alone at the step that had
stalled (schematic, seed 1). Every stall was a BSIM-CMG "timestep too small" early in its
run, and the run that followed at the finer step started again from its operating point.

| Bench at ff | Stalled tries | Where they stalled | CPU of one stalled try |
|---|---|---|---|
| ring | 54 of 71 runs at 4 ps (ranges 1 and 2, 49 band runs, the three gain runs) | 55 to 131 ps, on the first edges of ck | 5.35 s for band00_high, against 8.20 s for its 2 ps run |
| divider | the five 3.3 GHz cases, high_15 and high_16 at 50 steps a cycle, and the seed ring run at 4 ps | 0.659 ns (3.3 GHz) and 0.477 ns (4.7 GHz) | 2.1 to 2.8 s |
| loop, cycles runs | cycles_phase, cycles and cycles_swing at 2.5 ps | 85 ps, at node ref_in | 8.3, 8.6 and 10.1 s |

No ring or divider run stalled at tt or ss. A stalled ring try costs its operating point
(1.0 to 1.4 CPU s, about 430 Newton iterations with gmin stepping) and the step cuts that
follow the stall, about two thirds of the 2 ps run. The ring bench at ff therefore ran 125
transient decks against 71 at tt, and its 2 ps runs cost about 1.4 times a 4 ps run (band00_high at
tt: 8.30 against 5.84 CPU s), which together make up its double CPU. The ring runs also
simulated 10.9, 11.1 and 11.5 ns past their last measured edge at tt, ss and ff, out of
101, 83 and 83 ns, mostly in the four range runs and the two band 0 runs, which ran to
2 ns. At ss range 0 needs 2.56 ns, so its 2 ns run ended without its last edge and ran
again over 4 ns.

These changes were kept:

- The ring runs start at 2 ps at ff (`FIRST_STEPS` in `pll/ringsim.py`), and tt and ss
  keep 4 ps. The divider's seed ring run takes the same first step.
- The divider's 3.3 GHz cases start at 100 steps a cycle at ff (`FIRST_STEPS` in
  `benches/divider.py`). The 4.7 GHz cases keep 50, because three of the five ran there.
- Ranges 1 and 2 run first. Range 0 then stops at 1.7 times range 1's last edge and
  range 3 at range 2's stop rule, and both band 0 runs at 1.5 times the last edge of the
  chosen range's band 16 run. The stop time does not change the time points before it, so
  these runs give the same figures to the last digit.
- A stalled run's log is kept beside the one that follows (`<run>_stalled0.log`), and the
  message gives the simulated time of the stall.

| Lever | Result | Kept |
|---|---|---|
| ring runs at ff start at 2 ps | every run ran at its first step, see the table below | yes |
| range 0, range 3 and band 0 stopped from the runs before them | same figures, 1 to 5 ns less simulated time a corner | yes |
| divider's 3.3 GHz cases at ff start at 100 steps a cycle | the five stalled tries gone | yes |
| ring runs paused every 50 ps and stopped once ck has risen five times | 507 time points against 437 and 6.9 against 6.0 CPU s, and the frequency moved by 39 ppm, because each resume restarts the step (tt, band05_low) | no |
| nodesets for the prescaler and buffer from another band's operating point | 746 Newton iterations against 429, 8.9 against 6.0 CPU s, the same figures (tt, band05_low) | no |
| noopiter | 411 Newton iterations against 429, the same figures (tt, band05_low) | no |
| delmin=1e-16 to end a stall sooner | the stalled try took 5.00 against 5.35 CPU s (ff, band00_high), and a run that passes at 4 ps gave the same figures | no |
| divider's 3.3 GHz cases at ff at a 5 ps step | three of the five stalled at 0.659 ns | no |
| divider's 3.3 GHz cases at ff at 4.26 ps | N = 14 and 18 ran, but high_15 and high_16 stall at 4.255 ps, their own 50 steps a cycle | no |
| cycles runs at ff start at 2 ps | about 27 CPU s a run of the loop bench at ff, the figures of the 2 ps runs unchanged | proposed for `benches/loop.py` |

Each bench ran before and after the change at the same corner, the two side by side on
the shared machine (schematic, seed 1). The ring benches ran one deck at a time
(`RING_JOBS=1`), and the load of other simulations moved a corner's CPU by about 5 %.

| Run | Before | After |
|---|---|---|
| ring bench, tt | 258.9 CPU s, 71 decks, 101.2 ns | 257.1 CPU s, 71 decks, 100.1 ns, every figure the same |
| ring bench, ss | 271.6 CPU s, 72 decks, 85.0 ns | 278.3 CPU s, 71 decks, 79.8 ns, every figure the same |
| ring bench, ff | 805.7 CPU s, 125 decks (54 stalled) | 563.4 CPU s, 71 decks, no stall |
| divider bench, ff | 270.3 CPU s, 7 stalled tries | 257.1 CPU s, 2 stalled tries, every figure the same |
| ring bench, ff, `signoff sim` (two decks at a time, one run after the other) | 490.1 CPU s, band_overlap 1.97224 | 346.1 CPU s, band_overlap 2.03291 |

The simulated time counts the runs that reached their stop. At tt and ss the difference in
CPU lies within the load's spread, and the saving is the 1.1 and 5.2 ns that the runs no
longer simulate, about 1 % and 6 % of the transients.

At ff the ring's fmin_ghz (3.372), fmax_ghz (5.662), kvco_ghz_v (1.786), gamma,
ring_power_mw and vctrl_4g_v are the same, because they came from runs that had stalled at
4 ps and ran at 2 ps. overlap_min moved from 1.972 to 2.033 and span_min from 2.907 to
3.018. The 17 runs that had passed at 4 ps now run at 2 ps and read 0.06 % to 0.18 % higher
(range 3 0.32 %). The narrowest overlap before lay between band 28's high end, which had
run at 4 ps, and band 29's low end, which had run at 2 ps, so it held the 4 ps step's error.
With every band at 2 ps the narrowest overlap is that of bands 30 and 31. The row
band_overlap (at least 1/3) is met either way.

The cycles runs took a step table of their own that starts ff at 2 ps, while the settling
run keeps 2.5 ps, at which it runs. It saves the three stalled tries, about 27 CPU s of the
loop bench at ff, and leaves the figures of the 2 ps runs as they are. The model and loop
benches' own ring runs (`pll/blocks.py`) take the ring bench's first step for the corner.

Result: the ring bench at ff takes 29 to 30 % less CPU (144 to 242 CPU s, depending on the
load), and the divider bench at ff about 5 % less. The ring bench at tt and ss keeps its CPU
within the load's spread, because no run stalled there. The divider bench at tt and ss
changes nothing but the retry's message, and its new runs gave the sign-off run's figures
(divider_delay_ps 41.9521 and 54.4695, f_seed_ghz 4.49187 and 3.57072). The whole CI run
is not yet within its limit, because the settling runs and the planted faults' model bench
runs are most of it. The model and loop benches' own ring runs stalled at 4 ps at ff as
well (26 of 29 and 9 of 11 in the sign-off run), and `pll/blocks.py` could give them the
same first step once those benches have been run with it, which the sign-off run below did.

### The sign-off run of this version

The fresh-clone run with these cuts (schematic, seed 1) ended in SIGNOFF OPEN as before,
with every row met before still met. It took 75 minutes on 8 cores, and `.ci/run` printed
269 CPU minutes, against 239 for the run before. Other simulations (one to four at a time)
shared the machine through the whole run, and they raised the CPU of runs that did not
change at all by 40 to 60 %:

| Run | Run before | This run |
|---|---|---|
| settling run, tt / ss / ff | 1042 / 959 / 1160 CPU s | 1542 / 1472 / 1651 CPU s |
| noise budget, tt / ss / ff | 244 / 190 / 251 CPU s | 363 / 325 / 397 CPU s |
| ring bench, tt / ss (no change) | 237 / 254 CPU s | 387 / 398 CPU s |
| ring bench, ff (2 ps first step, shorter runs) | 554 CPU s | 531 CPU s |
| model bench block runs, ff (2 ps first step) | 462 CPU s | 470 CPU s |

The run's own total therefore cannot show the saving. Against the load's rise of about 60 %
on the ring bench at tt, the ring bench at ff took 4 % less, which agrees with the 29 to
30 % measured side by side. The ff figures moved within their rows: band_overlap 1.97 to
2.03, bandwidth_high 3.76 to 3.65 MHz, lock_time 2894 to 2890 ns, 28 locked cycles against
27, static_phase_error_cycles 0.22 to 0.68 ps and ref_spur -94.2 to -88.4 dBc, because the
block runs' ring fit now comes from runs at one step.

## Attempt 7: the noise budget's held points, sweeps and buffer runs

The model bench was profiled deck by deck at tt (schematic, seed 1). Every noise analysis
of the ring's held points solved its operating point again with about 1700 Newton
iterations of gmin stepping, which made the ring noise 105 CPU s. The fine switching
sweeps of 4000 points took 59 CPU s, and each try without the shunt that failed cost 3 to
5 CPU s. The buffer edge runs took 13 CPU s a divide, and counting the threshold draws
again for every stage deck took 26 CPU s of Python.

| Lever | Result | Kept |
|---|---|---|
| each held point solved once, its noise run started from it by a nodeset | 5 to 10 iterations a point, the same spectra within 5e-4 | yes |
| one nodeset from the first held point for all six | four of six points still took gmin stepping | no |
| fine sweep in 40 uV steps | switching points within 0.005 uV | yes |
| buffer edges over 1 to 2.5 periods | slopes within 0.2 % (tt and ss, N = 14 and 18) | yes |
| buffer edges over the first period | slopes up to 18 % off | no |
| buffer run at a 1 ps step | slopes 7 % off, no less CPU | no |
| fine sweep with the shunt where the coarse sweep needed it | the same switching points | yes |
| draw counts kept per cell | the same decks | yes |

The model bench took 580.0, 737.1 and 774.6 CPU s at tt, ss and ff before and 440.3,
426.3 and 520.2 after (schematic, seed 1, with one to three other simulations on the
machine, so both columns are inflated). The parts changed took 294, 326 and 358 CPU s
before and 100, 96 and 128 after. jitter_ps stayed 1.6660, 2.0406 and 1.9159 ps, and the
bandwidth, peaking, gain product and lock time did not move. The ring's impulse
sensitivity runs (165 to 200 CPU s a corner) were not changed, and are now the largest
part of the budget.

The logic flow was added in the same version. It takes about 12 CPU minutes, and its
planted fault runs it again.

## Attempt 8: the tap's load in the impulse-sensitivity runs, and the block runs' stop

The CPU of the sign-off run's second fresh-clone run (schematic, seed 1, nothing else on the
machine) was read bench by bench. The model bench took 397, 433 and 533 CPU s at tt, ss and
ff, of which the block runs took 94, 163 and 223 CPU s and the ring's impulse-sensitivity
runs 188, 160 and 165. The model bench runs three times a corner (the bench and its two
planted circuit faults), so a second saved there saves three.

The impulse-sensitivity runs carried the oscillator bench's loads on the ring's tap, the
whole output buffer included. The tap sees only the buffer's input stage, but the whole
buffer, which switches at 4 GHz in every run, cost 42 % of a run (free run at tt, N = 14).
These runs now load the tap with a copy of the buffer (`input_stage` in `pll/ringsim.py`)
that keeps the input stage, the trim inverters that drive its legs, the gates of the second
stage and the wire loads on their nets. Every other device is replaced in place by a resistor that makes
its threshold draw, so that the kept devices and the bias low-pass after the buffer draw
what they drew before. The operating point of the low-pass's internal nodes agreed within
3 uV with the whole buffer's, which it would not with shifted draws.

The block runs' ring runs measure the frequency between the second and fifth rising edges
of ck, but every run went on to 2 ns, 0.2 to 1.3 ns past the fifth edge. A run now
stops at 4.5 periods of the slowest frequency that the runs before it allow, plus 0.1 ns
(`Ring.stop_ns` in `pll/blocks.py`). The bound comes from a band no higher in the same range
at vctrl no lower, or at higher vctrl less 4 GHz/V for the difference, and a run with no such
bound keeps 2 ns. A run that misses its fifth edge is run again over twice the time, as
before. The first rise came 0.07 to 0.13 ns into every block run of the sign-off run, and the
stop time does not move the time points before it.

| Lever | Result | Kept |
|---|---|---|
| tap loaded by the buffer's input stage in the impulse-sensitivity runs | 24.9 against 35.8 CPU s for the free run at tt, N = 14, 10,104 time points each, the period 4.4 ppm shorter | yes |
| block runs stopped after the fifth rise of ck | 2.25 against 3.06 CPU s for one run (tt, band 24, 0.458 V), 328 against 515 time points, the same frequency to every digit | yes |
| the tap without any buffer (for scale only) | 20.5 CPU s for the same free run | no |
| the tap loaded by the buffer's devices gated by its input alone | 21.0 against 24.6 CPU s for the same free run, the period 0.35 ppm off, but the largest ISF step read 7.67 against 8.09 mrad (tt, N = 14) and the check kicks 2.140, 1.998 and 1.911 at tt and 2.038, 2.032 and 2.200 at ss (N = 14, 16, 18), where the whole buffer gave 2.057, 2.043, 2.015 and 2.010, 2.002, 2.062 (noise bench on the fresh-clone run's block results) | no |
| the ring bench's band runs with the tap loaded by the input stage | 1.48 against 2.08 CPU s for band 5 low at tt, but 63 of the 71 runs at tt stalled at 4 ps and ran again at 2 ps, so the bench took 265 against 145 CPU s and overlap_min moved from 1.383 to 1.305 | no |
| the ring bench's band runs with the buffer's first two stages whole | no stall in the 12 runs that had stalled, 1.59 against 1.82 CPU s for band 5 high, but the bench at tt took 141 CPU s on the shared machine against 145 on the idle one, and moved fmax_ghz by 32 ppm and overlap_min from 1.38294 to 1.38316 | no |
| block runs without the serializer pin's kit buffer | 2.13 against 2.25 CPU s for one run, the frequency 20 ppm higher | no |
| the flow's detailed router on one thread in place of two | 151 against 145 CPU s for its first iteration, the same 639 violations (route step alone, from the second fresh-clone run's global route) | no |
| print step 1 ps in the impulse-sensitivity runs | 36.9 against 35.2 CPU s | no |

The deck timings in the table ran one after the other on the same shared machine. The
benches then ran with `signoff sim` of the model bench at each corner (schematic, seed 1)
while other simulations shared the machine, against the second fresh-clone run:

| Model bench | tt | ss | ff |
|---|---|---|---|
| cpu_s, before (idle machine) | 397.2 | 432.8 | 532.6 |
| cpu_s, after (shared machine) | 330.2 | 396.0 | 482.5 |
| block runs, before and after | 93.9, 87.1 | 162.7, 144.3 | 222.9, 175.0 |
| impulse-sensitivity runs, before and after | 188.0, 127.7 | 159.6, 127.8 | 165.0, 140.9 |
| parts not changed (edges and ring noise), before and after | 97.1, 95.4 | 88.6, 102.3 | 122.5, 141.0 |
| simulated time of the block runs (ns), before and after | 42.0, 27.7 | 62.0, 47.7 | 68.0, 50.5 |
| jitter_ps, before and after | 1.6635, 1.6631 | 2.0375, 2.0375 | 1.9134, 1.9130 |

The loop bench at tt and ff (`signoff sim`, schematic, seed 1, shared machine) gave every
figure of the second fresh-clone run to the last digit, with its block runs at 32.7 against
44.0 CPU s at tt and 63.3 against 75.5 at ff. The loop bench at ss was not run.
The block results (every value of the block runs' JSON output) and every other figure of
the model bench (gain product, bandwidths, peaking, lock times and gain codes) are the same
to the last digit at every corner. jitter_ps moved by at most 0.0004 ps, 0.02 % of its margin
to the row's 4 ps. Of the budget's terms the divider's moved most (0.0487 to 0.0468 ps at
ff), because the prescaler's edges in the free run follow the tap's load. The largest ISF
step of each N stayed within 0.6 % and each check kick within 0.05 of the whole buffer's at
every corner.

The parts that did not change took up to 16 % more CPU than in the fresh-clone run, so the
saving on an idle machine is larger than the table shows. Taken from the deck timings
(30 % of the impulse-sensitivity runs, and 26, 17 and 22 % of the block ring runs at tt, ss
and ff), it is about 72, 64 and 89 CPU s a model bench run at tt, ss and ff, or about
11 CPU minutes over the nine model bench runs of a sign-off run, with about 30 CPU s more
from the loop bench's own block runs. Measured on the shared machine it is 67, 37 and 50
CPU s a run, or 7.7 CPU minutes. Either way it falls short of the 20 CPU minutes that the
corrector's bench needs. The whole sign-off run was not repeated with these changes.

The flow's detailed router took 465 of the flow's 690 CPU s in the second fresh-clone run:
47 s of pin access, 145 and 151 s for its first two iterations, 31 s for the third, and 89 s
for a last sweep of stubborn tiles over the whole core for one violation left after the
fourth. Only settings that move the placement or the route would shorten it, and each of
them would move the flow's slack, of which hold at the fast corner keeps 19 ps, so none was
tried here.

## Attempt 9: the duty corrector's bench, the ladder buffer and the quick operating point

The corrector bench first took 601 CPU s at tt over five seeds with the binary-leg buffer
(shared machine). With the ladder buffer, each run still starts from its own operating
point, because the ladder keeps its state for a few ns. Gmin stepping failed at every code
and took about 0.95 of each run's 1.5 CPU s before source stepping solved the point, so the
decks now go from Newton straight to source stepping and repeat with gmin stepping only
after a failure. That took the bench at tt from 542 to 282 CPU s alone with every figure
unchanged. The sweep keeps the carries of bits 3 to 7 and of the last code (31 codes from
55), and ff runs at 2 ps as tt and ss do, since the ladder buffer's decks ran there without
a stall. A longer largest step in the comparator's trip deck (1 ns against 250 ps) saved only 8 % of
its CPU at tt, seed 1, and was not taken. A search of eight steps in place of ten was not
taken either, because the unit tests' recorded trip run holds ten.

The ladder buffer has 52 transistors against the binary-leg buffer's 112, which took the
ring bench at tt from 157 to 119 CPU s alone. In the sign-off run with the corrector,
`.ci/run` took 225.2 CPU minutes and 47 minutes on 8 cores, against 171.3 before. The
corrector bench took 403, 401 and 385 CPU s at tt, ss and ff side by side, and its planted
fault 358 to 381 CPU s a corner. Every bench ran about a third slower side by side than
alone (ring bench at tt 155 against 119 CPU s, loop bench at tt 940 against 720, corrector
bench at tt 403 against 282), so the limit is missed by about 45 CPU minutes.

## Why the row stays open

The preset now holds vctrl within a few millivolts of vmid, so most of a settling run is
the lock rule itself: at tt the error stops moving by 1 ps after about 330 ns, and the rule
then needs two zero time constants (287 ns) and 20 cycles of it. At a 4 ps step (2.5 ps at
ff) the three settling runs still take most of the loop bench, and the cuts of attempt 4
save about a tenth of each settling run and one short transistor run a corner. With the
noise runs at three bands, and the corrector bench and the flow still to come (about 50
CPU minutes), the whole CI run stays over the limit of 180 CPU minutes (239 on a quiet
machine). The stalls at ff are gone (attempt 6), so what remains is the settling runs'
points and the two planted circuit faults' model bench runs. Further cuts need a loop that
settles faster (a calibrated gain at ss), a cheaper settling deck, or a circuit fault aimed
at a bench without the noise budget.

## Measurement on an idle machine

A fresh-clone run of the quieted ring with nothing else on the machine took 67.6 CPU
minutes and 19 minutes on 8 cores. After the noise budget began to count every clock-path
stage, each stack of the ring and the buffer at three trim codes, with the ring at 200
steps a cycle, the sign-off run took 176.4 CPU minutes and 53 minutes under the same
conditions, of which the model bench took 580, 590 and 754 CPU s at tt, ss and ff. The
limit holds by 3.6 CPU minutes, so the budget's stage runs are the next place to cut.

The sign-off run of attempt 7, with the logic flow and its planted fault added, took 171.3
CPU minutes and 44 minutes on 8 cores in a fresh clone with nothing else running. The model
bench took 401, 429 and 525 CPU s at tt, ss and ff, the flow 690 CPU s, and the flow's
planted fault 672 CPU s.
A second run of the same code with only the documents and the unit tests' loading of the
bench scripts changed, under the same conditions, gave the same figures in 166.9 CPU
minutes and 43 minutes.
