# CPU time of the whole CI run

The plan's budget: the whole CI run within 90 CPU minutes, and within 30 minutes on 8
cores, because CI may run on a machine with 2 cores and stops at two hours. The own
pending row ci_cpu_budget holds it while it is missed.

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

## Why the row stays open

At a 4 ps step the settling runs alone take about 1.2 CPU s a nanosecond at tt and more at
ff (2.5 ps), so the three settling runs need some 70 CPU minutes, and the cycles runs,
ring, divider, pump, model bench and the two planted faults add more than 60. Most of the
settling time is the frequency error that the preset leaves (57 to 60 mV above vmid at
seed 1, row preset_offset): with the preset on frequency the model's lock times fall to
616 / 788 / 516 ns. Meeting the budget needs the preset offset mended and then either a
cheaper settling deck or fewer transistor-level corners in CI, which the specification's
corner rows do not allow.
