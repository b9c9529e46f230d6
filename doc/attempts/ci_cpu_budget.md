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

## Why the row stays open

The preset now holds vctrl within a few millivolts of vmid, so most of a settling run is
the lock rule itself: at tt the error stops moving by 1 ps after about 330 ns, and the rule
then needs two zero time constants (287 ns) and 20 cycles of it. At a 4 ps step (2.5 ps at
ff) the three settling runs still take most of the loop bench, and the cuts of attempt 4
save about a tenth of each settling run and one short transistor run a corner. With the
noise runs at three bands, the corrector bench and the flow still to come (about 50 CPU
minutes), the whole CI run stays near the limit of 180 CPU minutes and over the aim of
120. Further cuts need a loop that settles faster (a calibrated gain at ss) or a cheaper
settling deck.
