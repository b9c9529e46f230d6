# Integer-N ring synthesizer

This IP clocks the transmitters of a die-to-die forwarded-clock link. It multiplies a
250 MHz reference by N = 14 to 18 and delivers 3.5 to 4.5 GHz to the serializers' clock
pin, on ASAP7 LVT FinFETs at 0.7 V. It is a type-II charge-pump loop around a three-stage
current-starved ring with a 5-bit capacitor bank and a 2-bit range DAC, followed by an
inverter buffer whose trim legs correct the output duty.

```
 ref_in 250 MHz                 vbn, range[1:0], gain[3:0]  vbnf, vmidf, range[1:0]
 50 ohm, 30 ps ---> pfd --up/dn--> cp --> lpf --vctrl--> ring (3 stages, 5-bit bank) --> outbuf (trim legs) --> clk_out
                    ^  |           ^  ^                  |  ^  ^                           ^
                 fb |  phase_ok    |  preset (vmid)      |  |  band[4:0]                   trim[8:0]
                    |              bias (vbn, vmid) ---> bfilt (1 MOhm, 10 pF, bypassed with the preset)
                 swallow (P = 7, S = 0 to 4) <--mc/pout-- presc (TSPC 2/3) <------- ring tap (ck)
```

The ring is sized for noise. Its starving reference branch (range DAC, control pair and
mirror diodes) carries 0.45 of a stage's current, so the mirror ratio into the stages is
2.2 and the branch's own white noise is not multiplied into every stage. The bias lines
reach the ring through the cell bfilt, a low-pass of 1 MOhm and 10 pF on vbn and on vmid
(pole near 16 kHz), because a millivolt on vbn moves the frequency about twenty times as
much as a millivolt on vctrl. A transmission gate across each resistor is closed while the
filter preset is closed, and a follower on each filtered line charges it while the logic
holds boost high (the first 64 reference cycles of each drive phase), so start-up and band
search are not slowed. The pump keeps the unfiltered lines.

The loop gain is held in two steps. The pump copies the ring's range DAC, with legs
switched by the same range bits, so the pump current follows the starving current that the
ring needs at each corner. What is left is taken by a 4-bit pump gain code,
Icp = Icopy (8 + g)/16, which a calibration sets after band search. The calibration steps
the filter from the low preset level with the pump held on for 8 reference cycles and
counts the prescaler over 128 reference cycles before and after the step. The difference
gives Icp Kvco over the filter's capacitance, and the code aims at
40 uA x 1.0 GHz/V x N/16, so the crossover holds near 5 MHz at every N. The logic does not
run this calibration yet, so the benches and the model set the code as it would
(`pll/gaincal.py`) and write it through the GAIN register.

The logic (`rtl/`, SystemVerilog, clocked by the reference) starts the core, searches the
range and band by counting fdiv against the reference, judges lock by phase, watches the
reference and trims the output duty. Its ports, registers and sequence are in the document
"Logic and real-number model". The filter preset has two phases: the preset buffer drives
both capacitors for the first 128 reference cycles, and the filter is then tied to vmid
itself. The search starts only once the filter is tied, and its band windows wait 80
cycles of the tie, so the band is picked at vmid without the buffer's offset (53 to 60 mV
at seed 1). The real-number model
(`model/`) stands for the core around the real logic. It takes its parameters from the
block runs of the model bench at the same corner, and it asserts that vctrl at lock lies
in 0.30 to 0.50 V, that lock is high only while the phase error is inside the lock window,
and that the trim code stays in range and finishes only after its reversals.

Every transistor of every cell carries a threshold offset, `delvtrand={agauss(0,vtsigma,1)}`,
which ngspice draws per instance when it reads the deck, seeded by the run's seed. The
draws follow the netlist order, so the loop's core lists its blocks in the order that the
ring bench uses, and bfilt comes last in every deck, after the blocks whose offsets the
ring bench sets. The pump bench runs five seeds, and every other bench runs at the run's
seed, which it prints.

## Results

Every figure is from the schematic (no layout exists) with 0.15 fF of wire load on each
local net, at mismatch seed 1, except the logic rows, which come from the logic bench
around the real-number model with the typical parameter file, and the model rows, which
come from the model fitted at each corner. The figures come from one `signoff run` of
`signoff/pll.toml`, run by `.ci/run` in a fresh clone with an empty HOME at the commit
that repeats a failed cycles run with its start held by `.ic` (the sign-off run), which
ended in SIGNOFF OPEN with 27 of the 36 rows of the spec check met and the three
planted faults caught (logic_lock_slip by logic_bench with 9 failures, pfd_lead_blind by
phase_ok_far, pump_msb_switch by gain_product at ff).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| ring_low (GHz) | at most 3.5 | 2.578 | 3.222 | 3.395 | ring bench |
| ring_high (GHz) | at least 4.5 | 4.626 | 5.729 | 5.530 | ring bench |
| band_overlap (of spacing) | at least 1/3 | 1.54 | 0.90 | 1.98 | ring bench |
| divider_count (wrong periods) | 0 | 0 | 0 | 0 | divider bench, highest seed frequency 4.51, 3.60 and 5.42 GHz |
| pump_offset (ps) | at most 20 | 9.4 | 10.2 | 9.7 | pump bench, worst of seeds 1 to 5 at 0.30, 0.40 and 0.50 V |
| gain_product (of design) | 0.707 to 1.414 | 1.08 | 0.75 | 0.87 | model bench, farthest from 1 of N = 14, 16, 18 |
| bandwidth_typical (MHz) | 4.5 to 5.5 at tt | 5.27 | | | model bench, N = 16 |
| bandwidth_low (MHz) | at least 2.5 | 4.94 | 4.34 | 3.71 | model bench |
| bandwidth_high (MHz) | at most 10 | 5.27 | 5.16 | 4.77 | model bench |
| peaking (dB) | at most 3 | 1.64 | 1.47 | 2.57 | model bench |
| lock_time (ns) | at most 3000 | 2298 | 2466 | 2538 | model bench, the model with the logic from reset, worst of N = 14 to 18 |
| jitter (ps) | at most 4 | 11.95 | 17.48 | 11.85 | model bench, noise budget (estimate), N = 14; missed, see Noise budget |
| lock_typical, lock (locked cycles) | at least 20 | 47 | 62 | 55 | loop bench, settling run (806, 1475 and 885 ns) |
| static_phase_error (ps) | at most 20 | 2.65 | 6.49 | 0.99 | loop bench, settling run |
| model_agreement (%) | at most 20 | 12.3 | 5.9 | 18.1 | loop bench, the model against the settling run, 50 ps step |
| lock_count (wrong periods) | 0 | 0 | 0 | 0 | loop bench, cycles run |
| lock_correction (wrong signs) | 0 | 0 | 0 | 0 | loop bench, cycles runs 10 ps early and late |
| static_phase_error_cycles (ps) | at most 20 | 1.11 | 1.47 | 0.56 | loop bench, cycles run |
| ref_spur (dBc) | at most -35 | -82.2 (27.0 uV) | -81.7 (44.4 uV) | -87.8 (12.0 uV) | loop bench, cycles run, ripple in brackets |
| power (mW) | at most 25 at tt | 2.71 | 2.98 | 3.92 | loop bench, cycles run, every analog block (the row bounds tt only) |
| logic_bench (failed checks) | 0 | 0 | | | logic bench, no corners |
| logic_cases (cases) | at least 8 | 18 | | | logic bench, no corners |
| logic_reset (unknown outputs) | 0 | 0 | | | Icarus reset test, no corners |
| bias_start_time (ns, own row) | at most 200 | 130 | 113 | 80 | start-up deck |
| bias_start_current (uA, own row) | at least 5 | 10.9 | 8.45 | 14.3 | start-up deck |
| phase_ok_far, phase_ok_near (own rows) | 0 wrong flags | 0, 0 | 0, 0 | 0, 0 | detector bench |

The rows that are not met, and the parts that are not built, are listed in
`signoff/pending` with their reasons.

![Bands of the chosen range at tt](doc/tuning_tt.png)
![Settling run from the preset at tt, with the real-number model's response to the same step](doc/lock_tt.png)

## Logic bench

The logic bench (`benches/logic.py`) runs the Icarus reset test on `pll_logic`, which
counts every output bit that is unknown after reset with every input at a defined level and
then powers the logic on with only tap_slow running, where err must end high; a Yosys
synthesis of `pll_logic` that must infer no latch (LOGIC_CELLS cells, 0 latches); and the
closed-loop cases of `benches/logic/cases_tb.sv`, in which `pll_top` runs around the
real-number model with the typical parameter file. Each case checks its own outcome and
the model's assertions, and a case that fails stays in the count as a listed miss.

| Case | What must happen |
|---|---|
| lock_n14, lock_n16, lock_n18 | lock within 3 us of reset or of the DIV write, cal_done set, no error, vctrl at lock in 0.30 to 0.50 V |
| midway | with the ring scaled so that N fref falls midway between two bands at vmid, the loop locks in the window |
| refine_up_2, refine_up_4, refine_down_3, refine_down_4 | with the ring scaled so that N fref at N = 16 lies 2 to 4 bands above or below the seed (band 24 of range 1 in the present seed table) and 0.7 to 0.9 of a spacing from one band of the pair around it, the search ends on the nearer band of range 1 and the loop locks as in lock_n16 |
| band_sweep | the search from reset at 51 ring scales from 0.90 to 1.10 ends on the band nearest N fref at vmid at every scale, where a scale that puts N fref within 0.1 of a spacing of the midpoint between two bands takes either (a count of the final window can be one off, which is 0.2 of a spacing) |
| slip | a band forced 2 % short of N fref where the pump's up current has gone never locks, although phase_ok does rise |
| ref_stop | with the reference stopped after a falling edge while locked, the detector is held in reset within three fdiv cycles of the last reference edge with err high and lock low, vctrl falls by no more than three fdiv cycles of the pump's down current give and then holds within 1 mV, and the loop relocks with err_ref set when the reference returns |
| bias_boost | over the five presets of the main run, bias_boost is high for the first 64 of the 128 drive cycles and low otherwise |
| ring_slow | a ring at 0.45 of its speed, which range 3 band 31 cannot lift to N fref, sets err_band and never locks, with the preset closed |
| fdiv_stop | fdiv stopped during a count sets err_band after the timeout |
| div_refused_s5, s6, s7 | a DIV write of S = 5 to 7 answers pslverr, sets err_div, leaves DIV and the loop alone |
| recal_ctrl, recal_div | CTRL.recal and a legal DIV write drop lock, calibrate again and lock again |
| trim_offset_0.0mv, 0.7mv, 20.0mv, 35.0mv | with comparator offsets of 0, half a step, 20 and 35 mV, trim_done only after four reversals of each code, and the pin's duty within 50 +/- 1 % |
| trim_code_end | an input duty of 3 %, beyond the trim's span, sets err_trim |

Two planted faults guard the bench. `logic_lock_slip` stops the lock detector's
clean-cycle counter from restarting on a miss, so the slip case locks. `logic_final_move`
deletes the final window's band move, so refine_up_2 ends a band from the nearest
(LOGIC_FAULTS).

## Noise budget

The jitter row is an estimate from .noise and impulse sensitivity, because ngspice has no
periodic noise analysis and its devices are silent in transient. The budget (model bench,
`pll/noise.py`) measures the ring at each N's own locked band. It takes the ring's impulse
sensitivity from 16 kicks of 1.5 fC on one stage node, two periods apart, and the stage
devices' noise, flicker included, from .noise with the stage nodes held at six points
through the cycle. The starving reference branch and the bias lines move all three stages
together, so their noise is read by .noise at the node each group moves (sum for the range
DAC and control pair, vsn for the mirror, vbnf and vmidf for the bias cell behind its
low-pass and the low-pass resistors) and referred to frequency through the ring's own
sensitivity to that node. The sensitivities come from small voltage steps on each node in
the free-running ring at the same band (finding 25 of the design review, with a
known-answer test of the referral). The buffer and the detector inputs are counted stage by
stage, each inverter held alone at its switching point with its load and its output noise
divided by its own slope. Every source is shaped by the linear loop model at the corner
and integrated from 100 kHz to 125 MHz. The reference's own phase noise is left out, and
the pump is taken as on for the plan's 40 ps a cycle.

NOISE_TABLE

![Phase noise by source at ss](doc/phase_noise.png)

## Tools

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog and Yosys
for the logic bench, Python 3.11 with NumPy, pytest and matplotlib, and `signoff`, the
project's sign-off command (`signoff help`). `make`, `make test` and `make plots` install
NumPy, pytest and matplotlib with pip when Python cannot import them.
Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Use

```
make          # the typical loop bench, with its figures
make test     # what CI runs: the unit tests, then signoff run on signoff/pll.toml
```

Each bench has a target that runs it at one corner, such as `make ring CORNER=ss`,
`make divider`, `make pump`, `make pfd`, `make bias`, `make model` and `make loop CORNER=ff`.
`make ring-cold` runs the oscillator bench at ss and -40 C, `make loop-whole` runs the whole
transistor loop from the preset at tt (about 2.4 CPU hours, see Open items), `make seeds` remakes the
calibration seed table `pll/seeds.py` from the typical ring, `make filter` prints the loop
filter, and `make behavioural` runs the behavioural loop that sized the filter.
`make logic` runs the logic bench (the Icarus reset test, the Yosys latch check and the
closed-loop cases around the model), `make noise CORNER=ss` the noise budget alone,
`make preset` the power-on preset of the filter, `make bias-loop` the loop gain of the
bias's reference loop with the bypass closed and open, `make bypass` the ring's frequency
step when the bias low-pass's bypass opens, `make outbuf CORNER=ss` the buffer's trim sweep,
and `make model-params` remakes the
typical parameter file of the logic bench (`tests/cases/model_params_tt.sv`) from the
model bench at tt.
`make plots` redraws the PNG files in `doc/` from the typical ring and loop runs and the
model bench's run at ss in `build/` (`doc/plots.py` is their generator).

## Repository

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block: bias, bfilt, cp, lpf, pfd, presc, swallow, ring, outbuf |
| `top/pll_core.sp` | The core that connects the blocks, included by the loop bench |
| `benches/` | Sign-off benches (`ring.py`, `divider.py`, `pump.py`, `loop.py`, `pfd.sp`, `bias.sp`, `logic.py` with its testbenches in `benches/logic/`), the noise budget's runner, the seed table generator and design-aid decks in `benches/aid/` |
| `rtl/` | The logic, one SystemVerilog module a file, and the IP's top |
| `model/` | The real-number model of the core, its assertions and its testbenches |
| `pll/` | Simulation helpers, measurements, the loop filter script, the linear loop model, the gain calibration, the behavioural ring and divider of the settling run, the model's parameters and the noise budget |
| `tests/` | Unit tests, their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures, attempts and plots |

## Benches

| Bench | What it simulates | Figures | CPU s, tt / ss / ff |
|---|---|---|---|
| bias | the bias cell from a supply ramped from 0 V with every node at zero | start_ns, iunit_ua | 3 / 4 / 4 (elapsed) |
| ring | bias, ring, prescaler and buffer; every band of the chosen range at vctrl 0.30 and 0.50 V, gain and power at the band nearest 4 GHz | fmin_ghz, fmax_ghz, overlap_min, kvco_ghz_v, gamma | 303 / 329 / 495 |
| divider | prescaler and counter for N = 14 to 18 at 3.3 and 4.7 GHz and at the highest seed frequency (a transistor ring run at the seed codes), fdiv on the detector's input | miscounts, divider_delay_ps | 347 / 338 / 442 |
| pump | detector and pump on the filter, zero-charge offset at 0.30, 0.40 and 0.50 V for five seeds | offset_ps, icp_up_ua, icp_dn_ua | 201 / 197 / 213 |
| pfd | seven detectors with feedback from 1 ns early to 1 ns late | ok_false, ok_missed | 89 / 81 / 80 (elapsed) |
| model | block runs for N = 14, 16 and 18 (band search, ring at five vctrl points, charge-step calibration, pump current, divider delay), the linear loop model, the preset level, the real-number model with the logic from reset for N = 14 to 18, and the noise budget | icp_kvco_norm, bw_mhz, bw_low_mhz, bw_high_mhz, peaking_db, lock_ns, jitter_ps | 338 / 452 / 599 |
| loop | block runs for N = 16, the settling run, the model's step response, the cycles runs | settle_*, step_error_pct, cycles_* | 1736 / 2809 / 2907 |
| logic | Icarus reset test, Yosys latch check and 18 cases around the model, no corners | unknown_outputs, latches, cases, failures | 87 |

The CPU times are those of the sign-off run (the benches' own `cpu_s` lines, or the
elapsed time of a deck). The planted faults took 1244 s of the run's wall time, most of it
pump_msb_switch, which runs the model bench again at every corner. The whole CI run took
75 minutes and 236 CPU minutes (user time of `.ci/run`), so it misses the budget of
90 CPU minutes and of 30 minutes on 8 cores. The exact preset shortened the settling runs
(loop bench 1736 / 2809 / 2907 CPU s against 2616 / 3265 / 3337 before), and the model
bench gained the preset run, the model's lock runs (25 to 32 CPU s) and the noise budget
(152 to 161 CPU s). Most of the time is still the loop bench's settling run at a 4 ps
step (2.5 ps at ff); the record "CPU time of the whole CI run" holds the attempts to cut
it.

The loop bench is split as the specification allows. The settling run has the detector,
pump, filter and bias as transistors, and a behavioural ring and divider fitted to the
block runs at the corner (frequency against vctrl at the locked band, the ring's control
input capacitance and the divider delay). It starts from the preset with a 50 ps phase
error. The loop counts as locked once the error has varied by less than 1 ps over two zero
time constants, and the run stops as soon as the behavioural divider's phase has held
within 0.95 ps over that span and 24 cycles more, which leaves at least 20 locked cycles.
ngspice checks this itself every four cycles, pausing the transient with `stop when` and
going on with `resume`, and 1.5 times the loop model's length bounds the run.

The cycles run has every block as transistors for ten reference cycles, started at the
settled state with vctrl where the transistor ring runs at N fref. A short run beside it
moves the first compared reference edge 10 ps early and the second 10 ps late, and the
filter charge after each edge must move the right way against the cycles run. The cycles
run starts at the settling run's phase error, so its first error equals that figure, and
cycles_spe_drift_ps gives the largest change from it over the ten cycles. The settling run
and the start of the cycles runs go side by side, and so do the two cycles runs.

Phase error and spur are printed only for a locked loop, over the locked stretch, and the
bench fails otherwise. The spur is 20 log10(Kvco A/(2 fref)) for a control ripple of peak A
at 250 MHz in the cycles run, which is printed beside it.

## Open items

The jitter row is missed at every corner (see Noise budget). The bias lines need a filter
at the ring, bypassed while the preset is closed, and the ring's own noise must fall by
about a third, which takes more ring current or less flicker from its starving devices.

In the settling runs the filter takes 1.22 times the pump's DC current per picosecond of
phase error at tt and 1.15 times at ff (development runs of the loop bench), so the
real-number model, which uses the DC current, answers the step more slowly than the
transistors (model_agreement 12.3 and 18.1 % against 20) and the loop's bandwidth lies
about that much above the linear model's. The block runs should measure the charge per
unit of phase error with the detector, and the charge-step calibration should aim at that
gain.

The logic has no gain calibration yet, so the model and the benches write the code that
the block runs' charge-step calibration picks through GAIN with gain_manual, and lock_ns
does not include the calibration's time (about 0.7 us in the plan).

The preset buffer held vctrl 57, 53 and 60 mV above vmid in the core at seed 1, from the
threshold offsets of its input pair and mirror, so the band search counted at that level
and picked a band about one low. The buffer now drives the filter only for the first 128
reference cycles, and switches then tie the filter to vmid itself. The settling runs' preset
sits at 0.4330, 0.4174 and 0.4436 V against vmid 0.4331, 0.4151 and 0.4437 V, and the
settling runs last 806, 1475 and 885 ns in place of 1268, 1730 and 964 ns (sign-off run).
The new devices moved every later threshold draw of the core, and at ss the cycles runs'
operating point then failed at the tightened tolerances even from the default-tolerance
nodesets. Such a run is now repeated with that point held by `.ic`, which the ss cycles
runs of the sign-off run needed, and the bench prints which start its cycles runs took.

The whole CI run took 236 CPU minutes in the sign-off run above and 156 in a fresh clone,
against a limit of 180 and an aim of 120, and the planned benches add about 50. The record
"CPU time of the whole CI run" holds four attempts: shorter ring runs and the split loop
bench; longer steps in the settling run, which stall BSIM-CMG at every step over 4 ps that
was tried (and over 2.5 ps at ff), with gear, KLU, looser tolerances, kit-cell receivers
and even with gate tunnelling off in a copy of the model; a settling run sized at 1.1
times the loop model's lock time in place of 1.3 times; and a settling run that stops once
the lock rule holds, with two cycles runs in place of three, which took the loop bench
from 1736 to 1485 CPU s at tt and from 2907 to 2364 CPU s at ff (ss not run yet). The
settling runs are still most of the loop bench, so the row stays open until the loop
settles faster or the settling deck gets cheaper.

The whole transistor loop from the preset at tt (`make loop-whole`, schematic, seed 1,
1268 ns at a 4 ps step, with the one-phase preset of the previous revision, not run again
on this one) locked for the last 66 cycles with a static phase
error of 2.67 ps (the settling run gave 2.63 ps) and 2.71 mW over the locked stretch, in
8482 CPU s (2.4 CPU hours). It printed -99.6 dBc of spur from 3.6 uV of ripple, but it runs
at the default tolerances, which do not resolve a ripple that small, so the spur row
comes from the cycles run with tightened tolerances. A first whole run stopped after 60
minutes at a wall-clock limit of one hour that the run helper then had; no run is limited
by its time any more.

The gain product has little margin at ss (0.75 against 0.707, model bench, ss, seed 1),
where every gain code is at its top: at N = 14 the ring locks on range 1, band 30, where the
pump's copy of the DAC is small, and the gain legs compress at ss because their source
resistors take headroom. The pump current at one code spreads from -38 % to +26 % over
seeds 1 to 5 at tt (pump bench), mostly from vbn, which every copy shares. The calibration
measures that spread with the rest of the product.

The detector's reset overlap is 32.3 to 40.9 ps over five seeds at ss (pump bench), so one
seed passes the plan's 40 ps by 0.9 ps, while ff stays at 32.2 ps or more (sign-off run). The record "Reset
overlap of the detector" holds three attempts: threshold offsets alone spread the overlap
of one corner over 8 to 10 ps of the 10 ps window, mostly in the reset path and in the
output drivers, whose rise the overlap subtracts, and wider output drivers left the spread
at 8.4 ps.

One range setting covers 3.5 to 4.5 GHz at every corner, and a code stays spare on both
sides: tt and ff take range 1, and ss takes range 2 of 0 to 3. At ss and -40 C the ring takes range 1, with
ring_low 2.25 GHz, ring_high 4.70 GHz and band_overlap 0.78 (ring bench with `--temp -40`,
schematic, seed 1, 275 CPU s), so codes 2 and 3 stay spare at the slow-cold crossing.

Everything else that is open stands in `signoff/pending`.
