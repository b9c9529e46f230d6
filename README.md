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
                    |              bias (vbn, vmid) ---> bfilt (1 MOhm, 10 / 5 pF, bypassed with the preset)
                 swallow (P = 7, S = 0 to 4) <--mc/pout-- presc (TSPC 2/3) <------- ring tap (ck)
```

The ring is sized for noise. Its starving reference branch (range DAC, control pair and
mirror diodes) carries 0.45 of a stage's current, so the mirror ratio into the stages is
2.2 and the branch's own white noise is not multiplied into every stage. The bias lines
reach the ring through the cell bfilt, a low-pass of 1 MOhm with 10 pF on vbn and 5 pF on
vmid (poles near 16 and 32 kHz), because a millivolt on vbn moves the frequency about twenty times as
much as a millivolt on vctrl. A transmission gate across each resistor is closed while the
filter preset is closed, and a pull-up on each filtered line charges it while the logic
holds boost high (the first 64 reference cycles of each drive phase), so start-up and band
search are not slowed. The vmid pull-up is a clamp that compares the filtered line with the
bias's own vmid (its bypass is held open while boost is high) and stops 85 mV below to
16 mV above it over seeds 1 to 24, and the bias itself closes the rest. The pump keeps the unfiltered lines.

The loop gain is held in two steps. The pump copies the ring's range DAC, with legs
switched by the same range bits, so the pump current follows the starving current that the
ring needs at each corner. What is left is taken by a 4-bit pump gain code,
Icp = Icopy (8 + g)/16, which a calibration sets after band search. The calibration steps
the filter from the low preset level with the pump held on for 8 reference cycles and
counts the prescaler over 128 reference cycles before and after the step. The difference
gives Icp Kvco over the filter's capacitance, and the code aims at
40 uA x 1.0 GHz/V x N/16, so the crossover holds near 5 MHz at every N. The logic does not
run this calibration yet, so the benches and the model set the code as it would
(`pll/gaincal.py`) and write it through the GAIN register. The IP as delivered runs the
reset code 8 unless software sets gain_manual and writes GAIN, and at code 8 the gain
product is not met at ff and spreads over more than 2:1 over corners, so the gain rows of
the Results table hold only with the written codes (pending row gain_calibration).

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

Every analog figure is from the schematic (no analog layout exists) with 0.15 fF of wire load on each
local net and twice that on every net of the detector and pump (document "Wire load of the
detector and pump"), at mismatch seed 1, except the logic rows, which come from the logic
bench around the real-number model with the typical parameter file, the flow rows, which
come from the routed logic, and the model rows, which come from the model fitted at each
corner. The figures come from one `signoff run` of `signoff/pll.toml`, run by `.ci/run` in
a fresh clone with an empty HOME at the commit that adds the duty corrector (the sign-off
run), on a machine where nothing else ran. Its spec group passed all 36 rows, the goal
ip_power_mw was met, and every planted fault was caught (logic_lock_slip and
logic_final_move by logic_bench, pfd_lead_blind by phase_ok_far, lpf_r2_decade by peaking,
pump_msb_switch by gain_product, flow_tap_period_ns by flow_setup_slow and cmp_swap_same by
duty), so the run ended SIGNOFF PASS. After it only these documents, doc/trim.png, the
reasons of the pending list's own rows and a tidy-up of the corrector bench's code (one
import moved to the top of `pll/bufsim.py`, and the buffer runs' CPU read through the
bench's own child-time reader) changed, none of it rerun.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| ring_low (GHz) | at most 3.5 | 2.584 | 3.401 | 3.410 | ring bench |
| ring_high (GHz) | at least 4.5 | 4.744 | 6.086 | 5.703 | ring bench |
| band_overlap (of spacing) | at least 1/3 | 1.37 | 0.82 | 2.02 | ring bench |
| divider_count (wrong periods) | 0 | 0 | 0 | 0 | divider bench |
| pump_offset (ps) | at most 20 | 11.1 | 10.1 | 7.9 | pump bench, worst of seeds 1 to 5 at 0.30, 0.40 and 0.50 V |
| gain_product (of design) | 0.707 to 1.414 | 1.10 | 0.78 | 0.86 | model bench, farthest from 1 of N = 14, 16, 18 |
| bandwidth_typical (MHz) | 4.5 to 5.5 at tt | 5.34 | | | model bench, N = 16 |
| bandwidth_low (MHz) | at least 2.5 | 4.80 | 4.46 | 3.69 | model bench |
| bandwidth_high (MHz) | at most 10 | 5.34 | 5.53 | 4.56 | model bench |
| peaking (dB) | at most 3 | 1.68 | 1.59 | 2.59 | model bench |
| lock_time (ns) | at most 3000 | 2346 | 2842 | 2986 | model bench, the model with the logic from reset, worst of N = 14 to 18 |
| jitter (ps) | at most 4, stretch 3 | 1.99 | 2.21 | 2.05 | model bench, noise budget (estimate), worst N = 14 |
| lock_typical, lock (locked cycles) | at least 20 | 28 | 28 | 28 | loop bench, settling run (739, 1488 and 615 ns) |
| static_phase_error (ps) | at most 20 | 0.26 | 7.08 | 0.48 | loop bench, settling run |
| model_agreement (%) | at most 20 | 3.49 | 18.24 | 9.50 | loop bench, the model against the settling run, 50 ps step |
| lock_count (wrong periods) | 0 | 0 | 0 | 0 | loop bench, cycles run |
| lock_correction (wrong signs) | 0 | 0 | 0 | 0 | loop bench, cycles run beside a run 10 ps early then late |
| static_phase_error_cycles (ps) | at most 20 | 2.61 | 8.02 | 2.39 | loop bench, cycles run, started at the settling run's error |
| drift over the ten cycles (ps, printed only) | | 4.18 | -1.63 | 3.64 | loop bench, cycles run |
| ref_spur (dBc) | at most -35, stretch -40 | -84.2 | -94.6 | -84.9 | loop bench, cycles run |
| power (mW) | at most 25 at tt | 8.98 | 10.47 | 13.30 | loop bench, cycles run, every analog block (the row bounds tt only) |
| duty (%) | at most 1 | 0.60 | 0.74 | 0.41 | dcc bench, worst of 9 cases and seeds 1 to 5 after the logic's trim |
| duty_before_trim (%, stretch) | | 16.41 | 16.82 | 15.01 | dcc bench, worst before trim, input 40 to 60 % |
| trim_step (ps) | at most 1 | 0.56 | 0.66 | 0.48 | dcc bench, worst of seeds 1 to 5 and both signs |
| trim_span (ps) | at least 32 | 49.1 | 46.1 | 43.2 | dcc bench, least of seeds 1 to 5 and both signs |
| logic_bench (failed checks) | 0 | 0 | | | logic bench, no corners |
| logic_cases (cases) | at least 8 | 24 | | | logic bench, no corners |
| logic_reset (unknown outputs) | 0 | 0 | | | Icarus reset test, no corners |
| bias_start_time (ns, own row) | at most 200 | 87 | 127 | 53 | start-up deck, with the bias low-pass and the ring's inputs |
| bias_start_current (uA, own row) | at least 5 | 10.9 | 8.45 | 14.3 | start-up deck |
| phase_ok_far, phase_ok_near (own rows) | 0 wrong flags | 0, 0 | 0, 0 | 0, 0 | detector bench |
| flow_route (violations) | 0 | 0 | | | flow bench, routed logic, no corners |
| flow_setup_slow, flow_hold_slow (ns) | at least 0 | 0.231, 0.040 | | | flow bench, slow Liberty alone, 5 % derate |
| flow_setup_fast, flow_hold_fast (ns) | at least 0 | 0.904, 0.019 | | | flow bench, fast Liberty alone, 5 % derate |
| logic_power (mW, stretch) | | 0.226 | | | flow bench, typical Liberty, every input switching 0.1 a cycle |
| ip_power_mw (mW, goal) | at most 25 | 9.20 | | | power at tt plus logic_power |

The cycles run starts at the settling run's phase error, so static_phase_error_cycles
begins at that figure, and the drift beside it is the largest change from it over the ten
cycles. The gain codes that the block runs' charge-step calibration picks for N = 14, 16
and 18 are 10, 11 and 11 at tt, 15 at every N at ss and 6, 1 and 1 at ff, so the code has
no spare step at ss, and N = 17 takes code 0 at ff (pending row gain_code_spare).
model_agreement at ss is 18.24 % against 20 %, the row's thinnest margin, after 19.85 % in
the previous sign-off run. It was 3.84 % before the ring's bank holds and the doubled wire
load, so the model's step response at ss needs another look before the margin can be
trusted (pending row model_agreement_ss).

The rows that are not met, and the parts that are not built, are listed in
`signoff/pending` with their reasons.

![Bands of the chosen range at tt](doc/tuning_tt.png)
![Settling run from the preset at tt, with the real-number model's response to the same step](doc/lock_tt.png)

## Logic bench

The logic bench (`benches/logic.py`) runs the Icarus reset test on `pll_logic`, which
counts every output bit that is unknown after reset with every input at a defined level and
then powers the logic on with only tap_slow running, where err must end high; a Yosys
synthesis of `pll_logic` that must infer no latch (2750 cells, 0 latches); and the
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
deletes the final window's band move, so refine_up_2 ends a band from the nearest. In the
sign-off run the bench reported 12 failures with the first and 1 with the second.

## Logic layout

The logic is the design's one layout. `flow/run.sh` takes `pll_logic` through the stock
OpenROAD flow of the PDK (ORFS, platform asap7, LVT cells) in `build/flow/`, and then times
the routed netlist at the slow, fast and typical corners one at a time in OpenSTA, because
the flow reports only the worst of its corners. The constraints (`flow/constraints.sdc`, in
ps) declare the reference at 4000 ps, fdiv at 2200 ps and tap_slow at 2600 ps (the ring's
fastest band divided by 14 and by 16), carry the 5 % derate on every delay, bound each
clock crossing by the faster clock's period without a hold check, and time the register
port, the core's controls and rst_n's release against the reference. The document "Logic
and real-number model" lists them with their reasons.

In the sign-off run the routed logic has 3725 cells (410.6 um2 of cells on a die of 39.6 by
39.6 um), no routing violation, setup slacks of 0.231 and 0.904 ns and hold slacks of 0.040
and 0.019 ns at the slow and fast corners, and draws 0.226 mW at the typical corner with
every input switching 0.1 times a cycle of its clock. The planted fault flow_tap_period_ns
writes tap_slow's period in ns, and its run gave a slow setup slack of -0.229 ns. The
flow's own `make lvs` fails as installed, so no LVS is claimed for the logic.

![Routed logic, metals M1 to M7 and the die outline](doc/logic_layout.png)

## Duty corrector

The output buffer (`cells/outbuf.sp`) trims the duty with PMOS legs on two control lines.
The eight magnitude bits drive an R-2R ladder of ideal resistors whose output runs from
0.66 vdd at code 0 to 0.25 vdd at code 255. The sign bit passes it onto trim_up (t8 high,
legs on stages 2, 4 and 6, which lengthen the high time) or trim_down (legs on stages 3, 5
and the predrive, which shorten it), and a divider that copies code 0's level holds the
idle line, so the signs meet without a step. Every leg of one sign takes one voltage, so
the shift is monotonic in code whatever the threshold offsets, and the lines settle within
3.7 ns of a 128-code step, well inside the 32 ns that the logic holds a code.

The duty detector (`cells/dutydet.sp`) filters the serializer pin through 63 kOhm and
16 fF, then 100 kOhm and 15 fF, against a half-supply divider with the same source
impedance, so the comparator's kickback and the supply's noise reach both inputs alike.
The comparator (`cells/cmp.sp`) is a StrongARM whose input pair is four separate instances
a side, which halves its offset. Transmission gates in front of the pair swap its inputs
while swap is high, an 8 fF capacitor on each gate holds it while the clock edge kicks
it, and a latch of two NAND gates holds the decision for the logic, so the StrongARM can
reset as soon as it has decided. A deck that carries the comparator must start the latch
held with `.ic` on q, qb, done and doneb, because its operating point can sit at balance.

The corrector bench (`benches/dcc.py`) runs at each corner over five seeds from the run's
seed. The buffer is fed from a pulse through 3 kOhm, a kit INVx2 and a copy of the ring's
tap, and it drives the serializer pin, a BUFx16f_ASAP7_75t_L input with 20 fF of wire. The
trim bits come through 1 kOhm and 0.5 fF like a logic output. Each run starts from its
own operating point, so the ladder is settled, and reads one period after one period of
settling. The bench

1. sweeps 31 codes at 4.0 GHz with 50 % input (code 0 and both codes of the carries of
   bits 3 to 7 and of the last code, for each sign), which gives trim_step_ps and
   trim_span_ps,
2. reads the pin at code 0 for 3.5, 4.0 and 4.5 GHz with 40, 50 and 60 % input at the
   buffer (duty_untrimmed_pct),
3. finds the comparator's trip point in each swap state through the detector, with the
   logic's 62.5 MHz clock from a kit cell, swap alternating pair by pair and the first
   decision of each pair dropped as the trim does (`pll/cmpsim.py`),
4. runs the logic's own `pll_dutytrim` in Icarus for each case on a table of decisions:
   for each applied code and swap state, the detector's voltage predicted from the case's
   code 0 and the sweep, against ref plus that state's trip point, with each state's
   measured polarity and the real code ends at plus or minus 255,
5. reads the pin at the final code on transistors (duty_error_pct), and when the pin misses
   the prediction by more than half a step, shifts the table there and runs the trim once
   more,
6. runs the buffer, the detector and the comparator together at each seed's worst case and
   prints their decision in both swap states. The detector starts at the pin's mean but has
   0.8 ns to settle, so det minus ref there sits a few mV from balance, and these decisions
   are printed beside the table's, not used.

In the sign-off run every one of the 45 cases of each corner ended with trim_done and no
err_trim, the chopped codes kept at least 141 codes from an end (ss, seed 2, 3.5 GHz with
40 % input), and the comparator's trip points reached 6.1 mV in one swap state while their
mean stayed within 0.19 mV. The chopped codes' distance to the code ends at 3.5 GHz with 40
and 60 % input is printed as the case trim_span_offset. The planted fault cmp_swap_same
wires the swap-high switches like the swap-low ones, so both states read one polarity. One
chopped code then runs to its end in every case, and duty_error_pct read 43.8, 50 and
35.8 % at tt, ss and ff in the fault run.

![Duty at the serializer pin against trim code at ss, tt and ff](doc/trim.png)

The plot is drawn by `doc/plot_trim.py` (`make trim-plot`) from the sign-off run's
corrector bench, seed 1. The detector's average sits slightly off the pin's half-supply
crossings, so the trimmed duty keeps 0.4 to 0.7 % of error at 4.5 GHz, where the edges take
the largest share of a period. Every deck takes the comparator's threshold draws ahead of the
buffer, so the buffer and the comparator keep their offsets from deck to deck.

## Noise budget

The jitter row is an estimate from .noise and impulse sensitivity, because ngspice has no
periodic noise analysis and its devices are silent in transient. The budget (model bench,
`pll/noise.py`) measures the ring at each N's own locked band. It takes the ring's impulse
sensitivity from 8 kicks of 1.5 fC on one stage node, two periods apart, at 200 steps a
cycle, and the stage devices' noise, flicker included, from .noise with the stage nodes
held at six points through the cycle. Each stage's pull-up stack, pull-down stack and the
rest of its node are held by sources of their own, weighted by their own sensitivity and
added in power, because the two stacks conduct where the sensitivity has opposite signs
(weighting the node's whole current cancels their flicker). The starving reference branch
and the bias lines move all three stages together, so their noise is read by .noise at the
node each group moves (sum for the range DAC and control pair, vsn for the mirror, vbnf and
vmidf for the bias cell behind its low-pass and the low-pass resistors) and referred to
frequency through the ring's own sensitivity to that node (finding 25 of the design
review, with a known-answer test of the referral).

Every other stage in the clock path is counted stage by stage, each inverter held alone at
its switching point with its load and its output noise divided by its own slope: the
ring's tap (t1 and ck), the prescaler's stages from ck to pout and the counter's output,
the detector's input inverters and flip-flops, and the output buffer at trim codes 256,
255 and 511 (code 0 and both ends of the magnitude), of which the budget takes the worst.
The serializer's clock input is a kit BUFx16f_ASAP7_75t_L input with 20 fF of wire, the
root of the serializers' clock tree, and it loads the buffer in these runs and in every
bench. Every source is shaped by the linear loop model at the corner and integrated from
100 kHz to 125 MHz. The reference's own phase noise is left out, and the pump is taken as
on for the plan's 40 ps a cycle.

| Source (ps rms) | tt | ss | ff |
|---|---|---|---|
| ring | 1.24 | 1.67 | 1.38 |
| of it, stage devices (stacks added in power) | 0.65 | 0.84 | 0.75 |
| of it, reference branch at sum | 0.98 | 1.33 | 1.05 |
| of it, mirror at vsn | 0.39 | 0.56 | 0.49 |
| ring's tap | 0.16 | 0.17 | 0.14 |
| filter resistors | 0.85 | 0.87 | 1.06 |
| bias lines (vbnf, vmidf) | 0.62 | 0.67 | 0.74 |
| pump | 0.22 | 0.20 | 0.26 |
| buffer, worst of trim codes 256, 255 and 511 | 1.10 | 0.89 | 0.74 |
| reference path (detector inputs and flip-flops) | 0.15 | 0.21 | 0.10 |
| divider (prescaler stages, pout, counter) | 0.07 | 0.09 | 0.05 |
| total, N = 14 | 1.99 | 2.21 | 2.05 |
| total, N = 16 / 18 | 1.93 / 1.93 | 1.61 / 1.60 | 1.89 / 1.86 |

The figures are those of the sign-off run's model bench (seed 1). N = 14 is the worst at
every corner, and the row and its 3 ps stretch are met. The tap's first inverter (4 and 3
fins) is the largest of the stages that the budget now counts one by one. At 16 and 12
fins it gave 0.07 ps at ss, but it slowed the ring by 0.1 % and pushed lock_time at ss
past its limit (see Open items). The record "Integrated jitter" holds the earlier attempts.

![Phase noise by source at ss](doc/phase_noise.png)

## Tools

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog and Yosys
for the logic bench, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` and OpenSTA
for the logic flow, the KLayout Python module for the layout plot, Python 3.11 with NumPy, pytest and matplotlib, and `signoff`, the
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
closed-loop cases around the model), `make flow` the logic's flow and its corner timing,
`make layout-plot` redraws `doc/logic_layout.png` from the flow's GDS, `make noise CORNER=ss` the noise budget alone,
`make preset` the power-on preset of the filter, `make bias-loop` the loop gain of the
bias's reference loop with the bypass closed and open, `make bias-seeds CORNER=ss` the
start-up deck over seeds 1 to 5 (or `SEEDS=1-24`), failing when a filtered line settles
after the drive phase ends, `make bypass` the ring's frequency
step when the bias low-pass's bypass opens, `make pfd-window CORNER=ss` the lock flag
against the feedback lead on the detector bench's detectors, `make outbuf CORNER=ss` the buffer's trim sweep
(the ladder's DC voltage at every code, then the duty at a grid of codes; SIGNOFF_SEED picks the seed),
`make cmp CORNER=tt` the comparator's trip points through the detector over seeds 1 to 5,
`make dcc CORNER=ss` the corrector bench, `make trim-plot` redraws `doc/trim.png` from the
sign-off run's corrector bench,
and `make model-params` remakes the
typical parameter file of the logic bench (`tests/cases/model_params_tt.sv`) from the
model bench at tt.
WIRE_LOAD=1 on a bench's make line runs the detector and pump at the single wire load
(document "Wire load of the detector and pump"), outside sign-off only.
`make plots` redraws the PNG files in `doc/` from the typical ring and loop runs and the
model bench's run at ss in `build/` (`doc/plots.py` is their generator).

## Repository

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block: bias, bfilt, cp, lpf, pfd, presc, swallow, ring, outbuf, dutydet, cmp, fcount |
| `top/pll_core.sp` | The core that connects the blocks, included by the loop bench |
| `benches/` | Sign-off benches (`ring.py`, `divider.py`, `pump.py`, `loop.py`, `dcc.py` with its trim testbench in `benches/dcc/`, `pfd.sp`, `bias.sp`, `logic.py` with its testbenches in `benches/logic/`), the noise budget's runner, the seed table generator and design-aid decks in `benches/aid/` |
| `rtl/` | The logic, one SystemVerilog module a file, and the IP's top |
| `model/` | The real-number model of the core, its assertions and its testbenches |
| `pll/` | Simulation helpers, measurements, the loop filter script, the linear loop model, the gain calibration, the behavioural ring and divider of the settling run, the model's parameters and the noise budget |
| `tests/` | Unit tests, their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `flow/` | The logic's OpenROAD flow: the script, the flow settings, the constraints and the timing of each corner |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures, attempts and plots |

## Benches

| Bench | What it simulates | Figures | CPU s, tt / ss / ff |
|---|---|---|---|
| bias | the bias cell and the ring's bias low-pass from a supply ramped from 0 V with every node at zero, the ring's gate load on the filtered lines | start_ns, iunit_ua | a few s each |
| ring | bias, ring, prescaler, buffer and bias low-pass; every band of the chosen range at vctrl 0.30 and 0.50 V, gain and power at the band nearest 4 GHz | fmin_ghz, fmax_ghz, overlap_min, kvco_ghz_v, gamma | 155 / 185 / 204 |
| divider | prescaler and counter for N = 14 to 18 at 3.3 and 4.7 GHz and at the highest seed frequency (a transistor ring run at the seed codes), fdiv on the detector's input | miscounts, divider_delay_ps | 177 / 168 / 221 |
| fcount | the fast counter on a kit-inverter stand-in for the ring tap, loaded by the prescaler and the buffer's input, windows of 32 and 64 reference cycles at 4.7 GHz (5.5 GHz at ff), read after busy falls; a make target, outside the sign-off run | miscounts, counts, slow_ratio, power_mw | 1915 / 1714 / 1318 |
| pump | detector and pump on the filter, zero-charge offset at 0.30, 0.40 and 0.50 V for five seeds | offset_ps, icp_up_ua, icp_dn_ua | 108 / 100 / 123 |
| pfd | seven detectors with feedback from 1 ns early to 1 ns late | ok_false, ok_missed | about 80 each |
| model | block runs for N = 14, 16 and 18 (band search, ring at five vctrl points, charge-step calibration, pump current, divider delay), the linear loop model, the preset level with drive high and low, the real-number model with the logic from reset for N = 14 to 18, and the noise budget at each N's band | icp_kvco_norm, bw_mhz, bw_low_mhz, bw_high_mhz, peaking_db, lock_ns, jitter_ps | 391 / 460 / 510 |
| loop | block runs for N = 16, the settling run, the cycles runs, the model's step response | settle_*, step_error_pct, cycles_* | 940 / 1325 / 1279 |
| logic | Icarus reset test, Yosys latch check and 24 cases around the model, no corners | unknown_outputs, latches, cases, failures | 135 |
| flow | the stock OpenROAD flow on pll_logic (ASAP7 LVT), then OpenSTA at the slow, fast and typical corners on the routed netlist and its parasitics, no corners | route_violations, setup_slack_*_ns, hold_slack_*_ns, power_mw, cell_count, area_um2, flow_cpu_s | 850 |
| dcc | the buffer from a copy of the ring's tap into a BUFx16f input and 20 fF, at 31 trim codes at 4.0 GHz and at code 0 for 3.5, 4.0 and 4.5 GHz with 40, 50 and 60 % input; the comparator's trip points through the detector; `pll_dutytrim` in Icarus on each case's decision table; the pin at the final code; buffer, detector and comparator together at each seed's worst case; five seeds | duty_error_pct, duty_untrimmed_pct, trim_step_ps, trim_span_ps, trim_end_distance | 403 / 401 / 385 |

The CPU times are those of the sign-off run (the benches' own `cpu_s` lines), on a machine
where nothing else ran, with the benches side by side as `signoff run` starts them. CPU
time taken while other simulations share the machine is higher, so measure it in a fresh
clone with nothing else running. The seven planted faults ran side by side after the
benches, for 1312 s of wall time. pump_msb_switch and lpf_r2_decade each run the model bench
again, cmp_swap_same runs the corrector bench again at every corner (358 to 381 CPU s), and
flow_tap_period_ns runs the flow again (804 CPU s).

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
settled state with vctrl where the transistor ring runs at N fref. Its decks carry no
global shunt: every node of the core has its own 1 GOhm resistor except the bias
low-pass's, so the filtered lines are not loaded. When the cycles runs' operating point at
the tightened tolerances fails, the run is repeated with the default-tolerance point held
by .ic, and the bench prints which start its runs took. A short run beside it
moves the first compared reference edge 10 ps early and the second 10 ps late, and the
filter charge after each edge must move the right way against the cycles run. The cycles
run starts at the settling run's phase error, so its first error equals that figure, and
cycles_spe_drift_ps gives the largest change from it over the ten cycles. The settling run
and the start of the cycles runs go side by side, and so do the two cycles runs.

The two cycles runs also measure the transistor detector and pump. The charge that the 10 ps
swings add against the cycles run gives the charge per unit of phase error, and the cycles
run's first cycle gives the zero-charge point through it (1.15, 1.11 and 1.14 times the DC current, zero charge
at -1.84, -8.58 and -0.57 ps at tt, ss and ff in the sign-off run). The real-number model's step response then runs with that charge in its pump and
with the input skew that puts its own detector's zero-charge point there, from the
settling run's preset and first error, and model_agreement is the largest difference of
the two phase errors over the settling run's largest.

Phase error and spur are printed only for a locked loop, over the locked stretch, and the
bench fails otherwise. The spur is 20 log10(Kvco A/(2 fref)) for a control ripple of peak A
at 250 MHz in the cycles run, which is printed beside it.

## Open items

The ring's gate current drops 0.031, 0.061 and 0.019 mV across the vbn resistor and 0.014,
0.011 and 0.016 mV across the vmid resistor at tt, ss and ff (ring bench balance,
schematic, seed 1). The band is chosen with the bypass closed, so once it opens the ring
settles 0.98, 1.48 and 0.73 MHz slower (`make bypass`, schematic, seed 1), which vctrl
takes up with under 2 mV. No deck that carries the low-pass sets a global shunt in its
runs, because `.options rshunt` also loads the devices' internal drain nodes and made the
drop 1.6 to 2.0 mV. The internal nodes of the prescaler and the buffer, and of the ring in
its balance point, take their own 1 GOhm resistors instead.

The vmid clamp gives 74 to 184 uA and the vbn follower 51 to 130 uA at 0.2 V over the
corners. Over seeds 1 to 5 both lines settle within 1 mV at most 212, 169 and 123 ns after
boost falls at ss, tt and ff (vmidf, seed 2, `make bias-seeds`, start-up deck, schematic),
inside the 256 ns that are left of the drive phase. Over seeds 1 to 24, though, vmidf
settles too late at five seeds at ss and two at tt (pending row bias_filter_settling). The
bias's reference loop keeps 121 to 127 degrees of phase margin with the bypass closed and
66 to 92 degrees with it open (`make bias-loop`).

The loop bench's cycles runs measure 1.11 to 1.15 times the DC current per unit of phase
error, against the DC current of the pump current runs, which draw other thresholds than
the core's pump. The step model takes the measured charge and zero-charge point, while the
model bench and the linear loop model use the DC current (pending row pump_pulse_gain).

The logic has no gain calibration yet, so the model and the benches write the code that
the block runs' charge-step calibration picks through GAIN with gain_manual, and lock_ns
does not include the calibration's time. A version with the 5-bit code
(Icp = Icopy (16 + g)/32), the pump forced through the detector's output stage, a join
switch across R2 and the step counted on the ring's tap ran through the model bench at tt,
ss and ff (seed 1). Its step moved exactly Icp T into the joined filter, and the detector's
pulses gave 0.95 to 1.02 times the pump's DC current once the pump runs drew the core
pump's own thresholds. The pump's gain legs, however, do not follow the law. A later
version carried the rise to the lock point, because Kvco rises with vctrl, let the band
search try the next range for a pick in the top bands (which put N = 14 and 15 at ss on
range 2 with a spare code), and cascoded the legs. It met gain_product, the bandwidth
rows, peaking and lock_time at ss, but its code sweep showed each binary leg 21 to 37 % off
the law at seed 1, with the current falling at codes 4, 8, 12, 20, 24 and 28, because every
leg draws 15 mV at about 0.65 uA a fin. The calibration, which scales from code 16, left
the loop at 0.852 of the design gain at tt with the lock-point rise and the earlier legs
(bandwidth 4.24 MHz against 4.5 to 5.5), so it is not part of this design. The record "Gain
calibration by the logic" holds these versions and a fourth, a resistor bank held by an
amplifier, which followed the law within 1.6 % but whose level spread from 3.1 to 25 uA
over seeds 1 to 5 at tt (pending rows gain_calibration and gain_code_spare). The pump current at one code spreads
from -38 % to +26 % over seeds 1 to 5 at tt (pump bench), mostly from vbn, which every copy
shares.

The logic's reference watchdog takes a ring tap divided by 16 (tap_slow) so that it runs
while the divider is held and a reference absent from power-on sets err. Only the
real-number model drives tap_slow. The fast counter cell gives it (below), but the core
does not carry the counter yet (pending row tap_slow_output). The logic waits for the whole
128-cycle drive phase before it counts, which put lock_time at 2846 and 2986 ns at ss and
ff. The search's window count follows where N fref falls between bands: a tap inverter
0.1 % heavier sent N = 16 at ss two bands short after its range change and locked after
3062 ns, and N = 14 at ff once moved to range 0 for a count one off at band 0 and locked
after 4026 ns. A count one off at an end band now goes to the final window, but the window
count still has no bound that holds over the ring's spread (pending row
lock_time_search_spread).

The fast counter (`cells/fcount.sp`, 317 devices) is a 12-bit ripple counter on the ring's
tap. Two flip-flops retime the logic's enable to the tap, bit 0 is a TSPC stage that counts
only while the retimed enable is high and is read through a latch open while the tap is
low, and bits 1 to 11 are static toggles that hold the count once busy falls. A separate
four-stage divider gives tap_slow. Its bench (`make fcount CORNER=ss`) drives the tap from a
kit-inverter chain through a source resistance and reads the count after busy falls.

| fcount bench (schematic, seed 1) | tt | ss | ff |
|---|---|---|---|
| tap frequency (GHz) | 4.7 | 4.7 | 5.5 |
| count of a 32-cycle window, against tap cycles in the retimed window | 602, 602 | 602, 602 | 704, 704 |
| count of a 64-cycle window | 1203, 1203 | 1203, 1203 | not run |
| tap periods in each tap_slow period | 16 | 16 | 16 |
| counter power, counting (mW) | 0.021 | 0.019 | 0.029 |
| CPU (s) | 1915 | 1714 | 1318 |

A 32-cycle window at 3.3 GHz at tt read 423 of 423. The bench is not part of the sign-off
run, because its 317 devices are evaluated at every time point and a corner takes 1300 to
1900 CPU s. With the counter on the ring's tap the ring band runs' operating point failed
at range 1 and 2 (tt), so the ring, divider and noise decks do not carry it yet. Its load
moved the bands by at most 16 ppm in single band runs at tt.

The ring draws 8.6, 10.0 and 12.9 mW at tt, ss and ff at the band nearest 4 GHz (ring
bench), against 2.5 mW before it was sized for noise, and the analog blocks draw 8.8 mW at
tt in the cycles run. The row bounds 25 mW at tt for the whole IP, and the plan gives the
ring 6 to 10 mW, which ff passes.

The sign-off run with the duty corrector took 47 minutes on 8 cores with nothing else
running on the machine, and `.ci/run` printed 225.2 CPU minutes of user time for its
children, so it misses the limit of 180 CPU minutes as well as the aim of 120 (pending row
ci_cpu_budget). The benches took about 142 CPU minutes by their own `cpu_s` lines and the
seven planted faults about 62, three of them repeating the model bench or the corrector
bench at every corner and one the flow. The corrector bench took 403, 401 and 385 CPU s at
tt, ss and ff there and 282 s at tt when run alone, and its fault as much again. The ladder
buffer, the tap load of the impulse-sensitivity runs and the block runs' earlier stop took
the model bench from 401 to 525 CPU s a corner to 391 to 510 in this run, while every
bench ran about a third slower side by side than alone (ring bench at tt 155 against 119 CPU
s, loop bench at tt 940 against 720). The record "CPU time of the whole CI run" holds the
attempts.

The whole transistor loop from the preset at tt (`make loop-whole`) was last run on the
revision before the two-phase preset and the quieted ring: 1268 ns at a 4 ps step, locked
for the last 66 cycles with a static phase error of 2.67 ps, in 8482 CPU s. It was not run
again on this revision.

The detector's reset overlap is 38.8 to 47.5 ps over five seeds at ss at the doubled wire
load (32.1 to 40.6 ps at the single load, pump bench), so it misses the plan's 40 ps, while
ff stays at 36.1 ps or more. The record "Reset overlap of the detector" holds four
attempts. The lock flag's late edge at ff lies between 100 and 140 ps at both loads (`make
pfd-window`, seed 1), so phase_ok_near keeps less than 20 ps there.

At the tt, ss and ff corners that the benches run, one range setting covers 3.5 to 4.5
GHz, and a code stays spare on both sides: tt and ff take range 1, and ss takes range 2 of
0 to 3. At ss and -40 C the ring takes range 1, with ring_low 2.24 GHz, ring_high 4.80 GHz
and band_overlap 0.69 (`make ring-cold`, schematic, seed 1), so codes 2 and 3 stay spare at
the slow-cold crossing. The ring does not cover the output range at 125 C with ff
transistors, where N = 17 and 18 fail, or at tt, 0.7 V and 125 C, where ranges 1 and 2 do
not overlap around 4.0 GHz (pending row crossings).

The output buffer's noise rose with the ladder trim: the noise budget counts it at 1.10,
0.89 and 0.74 ps at tt, ss and ff against 0.12, 0.17 and 0.08 ps for the binary legs,
because the leg stages pull up through two fins into the next leg's gates. This keeps
within the plan's share of 1 ps at ss, and jitter stays at 2.21 ps or less against 4.

The planted circuit fault pump_msb_switch drives the pump's most significant gain switch
from bit 2. With the bank holds, gain_product in the fault run reads 1.45, 0.78 and 1.98 at
tt, ss and ff, so ff leaves its bounds (fault run of the sign-off run, model bench, seed 1),
but the calibration still picks codes around the slip at ss. The circuit fault
that moves a model row is lpf_r2_decade, R2 of the loop filter written a decade low, which
the charge step cannot see because it charges the capacitors whatever R2 is. It put
peaking at 17.5, 15.8 and 21.5 dB at tt, ss and ff (fault run of the sign-off run).

Everything else that is open stands in `signoff/pending`.
