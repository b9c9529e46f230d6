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
| `rtl/pll_refwatch.sv` | `pll_refwatch` | reference watchdog clocked by fdiv |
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

pll_logic also gives the STATUS bits on status[7:0], which the model's assertions watch
and pll_top does not bring out. The transistor core (`top/pll_core.sp`) has no fdiv,
cmp_clk, cmp_swap or cmp_out port yet, because the duty detector and comparator are not built and fdiv has no logic load in
the transistor loop.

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
buffer's offset (57 mV at tt in the core at seed 1). The buffer then turns off and the
filter is tied to vmid itself, which removes the offset within 64 cycles. The swallow
counter leaves reset 8 cycles before the first count, and after 64 reference cycles the
band search starts from the seed of the current S.

Every count is a window of reference cycles over which the fdiv-domain counter counts fdiv
edges, so a count equal to the window length means that the ring runs at N fref. The
reference domain holds a request level for the window, the fdiv domain counts while its
synchronised copy is high and then raises done, and the count is read only after done has
been synchronised back.

| Step | Window | Action |
|---|---|---|
| range | 32 | count at the seed; step the range while the count is 23 or less or 56 or more, then move the band by the count error times 3/2 |
| step | 32 each | when the first count after the jump is 2 or more off, re-jump once along the line through it and the range window's count; then step one band toward the target until two counts bracket the window, and keep the nearer band |
| final | 256 | move the band one step if the count is more than 2 off (half a band spacing is 2.2 to 2.6 counts) |

The re-jump matters at the fast and slow corners, where a count of a 32-cycle window is
worth 2.5 bands or more against about 1.7 at tt. A step past band 31 or below band 0 moves
to the next range, as long as the search has not already moved the other way. The coarse windows run during the preset's drive phase,
because a count of a 32-cycle window is worth about 90 mV of vctrl. The final window waits
until the filter has been tied to vmid for 64 cycles, so the band is picked at vmid. The
preset then opens, and the detector and the lock detector start.

Lock is declared after 32 reference cycles in a row with phase_ok high. It drops on 4
misses within any 32 cycles, or when a 128-cycle count of fdiv taken while locked is off
by more than one, and either sets lol. The duty trim runs only while locked, with
trim_enable set and trim_manual clear. It keeps two codes, one stepped on unswapped
decisions and one on swapped decisions. Each code is applied for two comparator cycles
and the decision of the second is used, so the duty detector settles first. The decision
is read 8 ns after cmp_clk rises, and code and swap change 12 ns after it. An unswapped
decision of 1 means a duty above 50 %, so that code steps down. Once each code has
reversed its direction four times, their mean is loaded and trim_done is set.

## Errors

| Flag | Cause | Action |
|---|---|---|
| err_band | the search needs a band past band 31 of range 3 or below band 0 of range 0, or a count's done has not returned 64 reference cycles after its window | the end band is held, the preset stays closed and the detector stays in reset, so vctrl holds, until a restart |
| err_ref | the watchdog, clocked by fdiv, sees no change of cmp_clk (the reference divided by 4) for 8 fdiv cycles | lock and pfd_en fall at once without the reference clock, so vctrl holds; when the reference returns the logic sets err_ref and restarts from the preset |
| err_trim | a trim code reaches -255 or 255 | the trim stops and holds its codes |
| err_div | a DIV write with S of 5 to 7 | the write is refused with pslverr |

The watchdog samples a divided reference, so it trips falsely when fdiv runs below about
67 MHz, which a ring in any band of any range never does. With band_manual the search is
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
| preset | level held with the filter tied to vmid, 20 ns while the buffer drives, 60 ns while tied | level from the settling deck's first 20 ps at the corner, time constants from the design |
| detector | reset overlap 35 ps, lock window +/-200 ps | design values, between the pump bench's 30 to 39 ps and the detector bench's 100 ps in phase and 300 ps out |
| bias | 150 ns from bias_en to a running ring and pump | design value, above the bias bench's 80 to 130 ns at seed 1 |
| trim | 0.5 ps a code, detector poles 2 x 2 ns, decision 500 ps after cmp_clk | design values until the corrector bench exists |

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
