# Logic and real-number model

The logic runs on the reference clock. It starts the analog core, calibrates the ring's
range and band, watches lock and trims the output duty, and it holds the register block.
Each module is one file under `rtl/`, and `pll_logic` is the part that goes through the
synthesis flow. `pll_top` joins `pll_logic` to the analog core and names the IP's ports.
In simulation the core is the real-number model under `model/`, which has the same
module name and ports as the logic sees them.

## Modules

| File | Module | Function |
|---|---|---|
| `rtl/pll_sync.sv` | `pll_sync` | two-flop synchroniser |
| `rtl/pll_seq.sv` | `pll_seq` | start-up sequencer and restart |
| `rtl/pll_freqcnt.sv` | `pll_freqcnt` | fdiv-domain counter with synchronised request and done |
| `rtl/pll_bandcal.sv` | `pll_bandcal` | range and band search with the count timeout |
| `rtl/pll_lockdet.sv` | `pll_lockdet` | lock and loss-of-lock detector |
| `rtl/pll_refwatch.sv` | `pll_refwatch` | reference watchdog, sampled by fdiv while the detector runs and by the ring's tap from rst_n on |
| `rtl/pll_dutytrim.sv` | `pll_dutytrim` | chopped duty trim |
| `rtl/pll_regs.sv` | `pll_regs` | register block |
| `rtl/pll_logic.sv` | `pll_logic` | the logic, as it is synthesised |
| `rtl/pll_top.sv` | `pll_top` | the IP: `pll_logic` and `pll_core` |

## Ports of the IP

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V, 5 % either way (not in the SystemVerilog) |
| ref_in | input | 250 MHz reference |
| clk_out | output | 3.5 to 4.5 GHz to the serializer pin |
| rst_n | input | asynchronous assert, synchronous release in the reference domain |
| psel, penable, pwrite, paddr[3:0], pwdata[15:0] | input | register port, clocked by ref_in |
| prdata[15:0], pready, pslverr | output | register port; pslverr answers a refused write |
| lock, err | output | lock, and any error flag |
| vctrl_test | analog output | control voltage for test, through a transmission gate (not built yet) |

## Ports between the logic and the core

| Signal | From | Description |
|---|---|---|
| bias_en | logic | bias enable, high from reset on |
| pfd_en | logic | low holds the detector in reset |
| preset, preset_n | logic | close the preset switches on both filter capacitors |
| preset_drive | logic | high while the preset buffer drives the filter, low while the filter is tied to vmid (drive in the transistor core) |
| bias_boost | logic | high for the first 64 reference cycles of each preset's drive phase, where it turns on the pull-up that charges the bias lines' low-pass (boost in the transistor core) |
| div_rst_n | logic | low holds the swallow counter (rstb of the core) |
| range_code[1:0], band[4:0] | logic | ring range DAC and capacitor bank |
| gain[3:0] | logic | pump gain code, Icp = Icopy (8 + g)/16 |
| swallow[2:0] | logic | S, so N = 14 + S |
| trim[8:0] | logic | output buffer trim, trim[8] the sign (1 raises the duty), trim[7:0] the magnitude |
| cmp_clk | logic | comparator clock, the reference divided by 4 |
| cmp_swap | logic | swaps the comparator inputs |
| fdiv | core | divider output, 250 MHz in lock |
| phase_ok | core | detector sampler, high when the last comparison was in phase |
| cmp_out | core | comparator decision, valid from 1 ns after a rising cmp_clk until the next |
| tap_slow | core | the ring's tap divided by 16, 220 to 280 MHz in lock, running whenever the ring runs |

pll_logic also gives the STATUS bits on status[7:0], which the model's assertions watch
and pll_top does not bring out. The transistor core (`top/pll_core.sp`) has no fdiv,
cmp_clk, cmp_swap or cmp_out port yet. The duty detector and comparator (cells dutydet and
cmp) run in the corrector bench, whose trim is this module's own code in Icarus, and the
loop bench's CPU leaves no room for them in the core, where fdiv has no logic load either. It has no tap_slow or boost port either: the counter on the ring's
tap and the bias lines' low-pass with its pull-up are not built, so only the real-number
model drives tap_slow.

## Registers

Addresses are word addresses on paddr[3:0]. A write to a read-only bit is ignored.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] recal (reads 0), [2] band_manual, [3] trim_manual, [4] trim_enable, [5] gain_manual | 0x0011 |
| 0x1 | DIV | [2:0] S, N = 14 + S. S of 5 to 7 is refused with pslverr and sets err_div | 0x0002 |
| 0x2 | BAND | [4:0] band, [6:5] range. Reads the value in use; a write sets the override used when band_manual | 0x0000 |
| 0x3 | TRIM | [8:0] trim. Reads the value in use; a write sets the override used when trim_manual | 0x0000 |
| 0x4 | STATUS | [0] lock, [1] lol, [2] err_band, [3] err_trim, [4] err_ref, [5] cal_done, [6] trim_done, [7] err_div. Writing 1 clears lol and the err bits | 0x0000 |
| 0x5 | LOCKCFG | [5:0] lock count, [11:8] loss-of-lock miss count | 0x0420 |
| 0x6 | GAIN | [3:0] pump gain code. Reads the value in use; a write sets the override used when gain_manual | 0x0008 |

A write to DIV with a legal S, or a 1 written to CTRL.recal, restarts calibration from the
preset. err is the OR of err_band, err_trim, err_ref and err_div. The logic has no gain
calibration yet, so without gain_manual the pump runs at code 8.

## Sequence

Reset sets bias_en, closes the preset switches and holds the detector and the swallow
counter in reset. The preset has two phases. For the first 128 reference cycles the preset
buffer drives both filter capacitors, which brings them near vmid quickly but with the
buffer's offset (57 mV at tt in the core at seed 1), and bias_boost is high for the first 64
of them. The buffer then turns off and the filter is tied to vmid itself. No count is taken
while the buffer drives, because its offset is worth a band or more. The swallow counter
leaves reset 8 cycles before the drive phase ends, and the band search starts from the seed
of the current S as the filter is tied to vmid.

Every count is a window of reference cycles over which the fdiv-domain counter counts fdiv
edges, so a count equal to the window length means that the ring runs at N fref. The
reference domain holds a request level for the window, the fdiv domain counts while its
synchronised copy is high and then raises done, and the count is read only after done has
been synchronised back.

| Step | Window | Action |
|---|---|---|
| range | 32 | count at the seed; step the range while the count is 23 or less or 56 or more, then move the band by the count error times 3/2 |
| step | 32 each | when the first count after the jump is 2 or more off, re-jump once along the line through it and the range window's count; then step one band toward the target until two counts bracket the window, and keep the nearer band |
| final | 256 | move the band by the count error at 4.8 counts a band, rounded, if the count is more than 2 off (half a band spacing is 2.2 to 2.6 counts) |

The re-jump matters at the fast and slow corners, where a count of a 32-cycle window is
worth 2.5 bands or more against about 1.7 at tt. A step past band 31 or below band 0 moves
to the next range, as long as the search has not already moved the other way and the
count is more than one off. A count one off at an end band lies within the short window's
doubt, so the final window judges that band instead, because a range change costs a range
window and a new search (N = 14 at ff moved to range 0 and locked after 4026 ns, model
bench, ff, seed 1, against 2810 ns with the end band kept). The range
windows run while the tie settles, because a range decision tolerates 30 mV. The step and
final windows wait until the filter has been tied to vmid for 80 cycles, which bring a
60 mV offset within 5 mV of vmid, so the band is picked at vmid. The tie settles with
129 ns in the core (settling deck with drive falling, tt, seed 1), and it lifts vmid by
25 mV for a moment as it closes. Because a zero count of a 32-cycle window can leave the ring 1.7 bands off
at tt, the final window moves the band by its whole error and not by one band. The preset
then opens, and the detector and the lock detector start.

Lock is declared after 32 reference cycles in a row with phase_ok high. It drops on 4
misses within any 32 cycles, or when a 128-cycle count of fdiv taken while locked is off
by more than one, and either sets lol. lol does not restart the search: the logic
calibrates again only on a legal DIV write, CTRL.recal, CTRL.enable set again or a
returning reference. Software must therefore write CTRL.recal after the die temperature
has moved far enough to drop lock (pending row ring_temperature_drift). The duty trim runs
only while locked, with trim_enable set and trim_manual clear. It keeps two codes, one
stepped on unswapped decisions and one on swapped decisions. Each code is applied for two
comparator cycles and the decision of the second is used, so the duty detector settles
first. The decision is read 8 ns after cmp_clk rises, and code and swap change 12 ns after
it. An unswapped decision of 1 means a duty above 50 %, so that code steps down. Once each
code has reversed its direction four times, their mean is loaded and trim_done is set.

## Errors

| Flag | Cause | Action |
|---|---|---|
| err_band | the search needs a band past band 31 of range 3 or below band 0 of range 0, or a count's done has not returned 64 reference cycles after its window | the end band is held, the preset stays closed and the detector stays in reset, so vctrl holds, until a restart |
| err_ref | the watchdog sees no reference edge for one fdiv cycle while the detector runs, or no echo of its request through the reference domain for 16 cycles of tap_slow at any time | err rises, and lock and pfd_en fall at once without the reference clock, so vctrl holds; when the reference returns the logic sets err_ref and restarts from the preset |
| err_trim | a trim code reaches -255 or 255 | the trim stops and holds its codes |
| err_div | a DIV write with S of 5 to 7 | the write is refused with pslverr |

The watchdog has two samplers. The divider sampler takes a Gray count of rising reference
edges and a toggle of falling ones on the falling fdiv edge and compares them on the rising
edge, so it holds the detector in reset within three fdiv cycles of the last reference
edge. It runs only while the detector does, because it needs an fdiv cycle between 2 and
30 ns (33 to 500 MHz), which the band search guarantees and the search itself does not. Note
that a manual band that puts fdiv outside that span can set err_ref. The
tap sampler is reset by rst_n alone and runs from tap_slow whenever the ring runs, also
while the sequencer waits with the divider held. It sends a request through a
synchroniser in the reference domain and waits for the echo, which cannot alias at any
tap frequency. With no reference from power-on the reference domain stays in reset, no
echo returns and err rises. Its flag clears after five echoes in a row, long after the
reference domain has seen it. With band_manual the search is
skipped and the BAND register is used. CTRL.enable low holds the preset closed and the
detector and divider in reset, and setting it again restarts.

## Real-number model

The model under `model/` is one module a block, joined in `pll_core` with the ports of the
table above. The ring is a phase accumulator whose frequency follows range, band and
vctrl. The pump drives the filter with its up and down currents, and the filter is
advanced exactly between events with the modal solution of its state equations. The
divider counts N ring edges and adds its measured delay. The detector is three-state with
its reset overlap, and phase_ok is high when the last comparison fell inside the lock
window.

| Part | Parameter | Source |
|---|---|---|
| ring | f = 1/(t0 + (1 + k band)/I), I quadratic in vctrl - vmid for each range | fitted to every ring run of the model bench's block runs at the corner; ranges with no run take the typical seed runs' ratio at band 31 |
| pump | up and down currents at the locked vctrl, scaled by (8 + g) over the measured code | pump runs of the block runs; N = 15 and 17 take the mean of their neighbours |
| pump compliance | full current from 0.25 to 0.55 V, falling to zero 30 mV beyond | the plan's budget, because the pump bench reads only 0.30 to 0.50 V |
| filter | C1, R2, C2, R3, C3 at the corner's rscale and cscale | the lpf cell |
| divider | delay from a ring edge to fdiv | divider run of the block runs |
| preset | the level with drive high (buffer offset included) while the buffer drives, and the level with the filter tied to vmid after, reached with 20 ns and 130 ns | levels from the settling deck's first 20 ps at the corner, with drive tied high and low (0.4898 and 0.4330 V against vmid 0.4331 V at tt, seed 1); the tie's time constant from the settling deck with drive falling (129 ns at tt, seed 1), the buffer's from the design |
| tap | the ring divided by 16 on tap_slow | design value of the counter on the ring's tap |
| detector | reset overlap 35 ps, lock window +/-200 ps | design values, between the pump bench's 30 to 39 ps and the detector bench's 100 ps in phase and 300 ps out |
| bias | 150 ns from bias_en to a running ring and pump, boost unused | design value, above the bias bench's 80 to 130 ns at seed 1 |
| trim | 0.5 ps a code, detector poles 2 x 2 ns, decision 500 ps after cmp_clk | design values, kept for the logic bench's trim cases; the ladder buffer steps by up to 0.71 ps a code, the detector's two sections take about 1.0 and 2.5 ns and the comparator decides within 91 ps (`make outbuf`, `make cmp`, schematic) |

A testbench can scale the ring's frequency (`+ring_scale`), stop fdiv at a time
(`+fdiv_stop_ns`), and set the comparator offset (`+cmp_offset_mv`), the input duty in
percent (`+duty_pct`) and the bias start time (`+bias_start_ns`). The assertions in `model/pll_checks.sv` count every failure and print it on
a line that begins with ASSERTION.

The model bench runs the model with the logic from reset for N = 14 to 18 and prints the
worst time to lock (lock_ns). The loop bench runs the model alone from the settling run's
start, with the settling run's own first phase error, and prints the largest difference
of the two phase-error responses over the settling run's largest error (step_error_pct).
The logic bench runs with the typical parameter file in `tests/cases/`, which
`make model-params` remakes from the model bench at tt.

## Logic bench

The logic bench (`benches/logic.py`) runs the Icarus reset test, a Yosys synthesis of
`pll_logic` that must infer no latch, and the cases of `benches/logic/cases_tb.sv` around
the model with the typical parameter file. The reset test counts every output bit that is
unknown after reset with every input at a defined level, and it then powers the logic on
again with only tap_slow running, where err must be high 1 us after rst_n is released.
A case that fails stays in the count as a listed miss.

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
clean-cycle counter from restarting on a miss, and `logic_final_move` deletes the final
window's band move, which leaves refine_up_2 one band from the nearest.


## Layout flow

`pll_logic` goes through the stock OpenROAD flow of the PDK (ORFS in `$FLOW_HOME`, platform
asap7, LVT cells) by `flow/run.sh`, which the flow bench (`benches/flow.py`, `make flow`)
runs. The script empties `build/flow/` and runs the flow there with `flow/config.mk` and
`flow/constraints.sdc`, so nothing is written under `$FLOW_HOME`. Synthesis reads the
SystemVerilog with slang, as the logic bench's synthesis check does, and maps it at the
slow corner. Placement, clock tree and routing repair the slow and fast corners together,
with 20 ps of setup and hold margin, and timing is repaired once more after the clock tree
with the SDC sourced again, so the port delays count from the registers' mean clock
arrival.

The flow reports only the worst slack over its two corners, so the script then times each
corner alone in OpenSTA, with that corner's Liberty, the routed netlist, the parasitics
that the flow extracts (ASAP7 has one extraction corner) and the SDC. The bench reads the
route's DRC report and metrics, the flow's final metrics and these corner reports, and it
fails without printing a figure when the flow fails or a report is missing or cannot be
read.

| Clock or port | Constraint | Reason |
|---|---|---|
| clk_ref | 4000 ps | 250 MHz reference |
| fdiv | 2200 ps | the ring's fastest band (6.09 GHz at ss) divided by N = 14 |
| tap_slow | 2600 ps | the ring's tap at 6.1 GHz divided by 16 |
| every delay | derate 1.05 late, 0.95 early | the specification's 5 % |
| psel, penable, pwrite, paddr, pwdata, rst_n | input 1200 ps max, 100 ps min, on clk_ref | register port master and reset release |
| prdata, pready, pslverr | output 1200 ps max, 0 min, on clk_ref | register port master |
| cmp_out | input 1000 ps max, 0 min, on clk_ref | settles 1 ns after a rising cmp_clk |
| phase_ok | input 0 on clk_ref, no hold check | taken by a synchroniser |
| core controls, lock, err, status | output 1000 ps max, 0 min, on clk_ref | launched by the reference domain |
| crossings of clk_ref with fdiv and tap_slow | max delay of the faster period, no hold check | only through pll_sync, the Gray edge count and the count taken after the synchronised done |

Inputs are driven by BUFx2_ASAP7_75t_L and outputs carry 4 fF. lock, err and pfd_en also
fall from the watchdog's fdiv and tap_slow flops, and those paths are bounded by the
crossing constraints. No endpoint is left unconstrained (`check_setup` at every corner is
empty).

Power is given at the typical corner (TC Liberty, 0.70 V) with every input switching 0.1
times a cycle of its clock and a duty of 0.5, carried through the logic by the timer.

The figures below are from the flow bench of the sign-off run, in a fresh clone with
nothing else on the machine.

| Figure (flow bench, routed layout) | Value |
|---|---|
| route violations | 0 |
| setup slack, slow / fast (ns) | 0.231 / 0.904 |
| hold slack, slow / fast (ns) | 0.040 / 0.019 |
| power at typical (mW) | 0.226 |
| cells (placed, with tap and tie cells, without fill) | 3725 |
| cell area (um2) | 410.6 |
| die (um) | 39.6 x 39.6 |
| flow CPU (s) | 690 |

The worst setup path at the slow corner runs from the frequency counter's count through
the band search's arithmetic to the band register. The detailed router takes about 8 of
the flow's 11.5 CPU minutes. The flow's own `make lvs` fails as installed, so no LVS is
claimed for the logic.

![Routed logic, metals M1 to M7 and the die outline](logic_layout.png)

`doc/plot_layout.py` draws the figure from the flow's final GDS (`make layout-plot`).
