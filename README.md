# Integer-N ring synthesizer

This IP clocks the transmitters of a die-to-die forwarded-clock link. It multiplies a
250 MHz reference by N = 14 to 18 and delivers 3.5 to 4.5 GHz to the serializers' clock
pin, on ASAP7 LVT FinFETs at 0.7 V. It is a type-II charge-pump loop around a three-stage
current-starved ring with a 5-bit capacitor bank and a 2-bit range DAC, followed by an
inverter buffer whose trim legs correct the output duty.

```
 ref_in 250 MHz                 vbn                         vbn, range[1:0]
 50 ohm, 30 ps ---> pfd --up/dn--> cp --> lpf --vctrl--> ring (3 stages, 5-bit bank) --> outbuf (trim legs) --> clk_out
                    ^  |           ^  ^                  |  ^                              ^
                 fb |  phase_ok    |  preset (vmid)      |  band[4:0]                      trim[8:0]
                    |              bias (beta multiplier, vbn, vmid)
                 swallow (P = 7, S = 0 to 4) <--mc/pout-- presc (TSPC 2/3) <------- ring tap (ck)
```

The design is set apart by gain tracking: one beta multiplier sets the pump current,
the ring's range current and the tail of the ring's control transconductor, so that the
product of pump current and oscillator gain, and with it the loop bandwidth, should stay
near its design point over corners. The transistors do not follow that law yet (see
Open items).

## Results

Every figure is from the schematic (no layout exists) with 0.15 fF of wire load on each
local net. The loop figures come from the transistor loop of `benches/loop.py`, which
starts from the preset with a 50 ps phase error at N = 16.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| ring_low | at most 3.5 GHz | 3.155 | 3.076 | 2.938 | ring bench, schematic |
| ring_high | at least 4.5 GHz | 5.263 | 4.961 | 4.879 | ring bench, schematic |
| band_overlap | at least 1/3 of spacing | 3.47 | 0.77 | 5.44 | ring bench, schematic |
| lock_typical, lock | at least 20 cycles | 49 | 0 (still settling) | no value (stall) | loop bench, schematic |
| static_phase_error | at most 20 ps | 6.1 | 9.5 (still settling) | no value (stall) | loop bench, schematic |
| ref_spur | at most -35 dBc | -90.3 | -84.1 | no value (stall) | loop bench, schematic |
| power | at most 25 mW at tt | 3.10 | | | loop bench, schematic, every analog block |
| phase_ok_far, phase_ok_near (own rows) | 0 wrong flags | 0, 0 | 0, 0 | 0, 0 | pfd bench, schematic |

The table comes from one `signoff run` of `signoff/pll.toml` in a fresh clone, which ended
in SIGNOFF OPEN. At tt the loop picks range 1, band 15 (3.975 GHz at vmid = 0.403 V),
measures Kvco at 2.12 GHz/V and locks from the preset with a peak phase error of 109 ps
(`doc/lock_tt.png`, from a `signoff sim` run of the same bench at tt with the same
figures). At ss it picks range 3, band 17 with Kvco at 0.71 GHz/V, and the error of a
27 MHz start falls from 495 ps to 20 ps over the 600 ns run without settling. At ff
ngspice stops with "timestep too small" on a logic input node after 30 ns at a 4 ps step
and after 350 ns at 3 ps.

![Bands of the chosen range at tt](doc/tuning_tt.png)
![Lock from the preset at tt](doc/lock_tt.png)

The rows that are not met, and the parts that are not built, are listed in
`signoff/pending` with their reasons.

## Tools

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy,
pytest and matplotlib, and `signoff`, the project's sign-off command (`signoff help`).
Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Use

```
make          # the typical transistor loop, with its figures
make test     # what CI runs: the unit tests, then signoff run on signoff/pll.toml
```

Other targets: `make ring CORNER=ss` runs the oscillator bench at one corner,
`make loop CORNER=ff` the loop bench, `make filter` prints the loop filter, and
`make behavioural` runs the behavioural loop that sized the filter. `make plots` redraws
the PNG files in `doc/` from the typical ring and loop runs in `build/`
(`doc/plots.py` is their generator).

## Repository

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block: bias, cp, lpf, pfd, presc, swallow, ring, outbuf |
| `top/pll_core.sp` | The core that connects the blocks, included by the loop bench |
| `benches/` | Sign-off benches (`ring.py`, `loop.py`, `pfd.sp`) and design-aid decks in `benches/aid/` |
| `pll/` | Simulation helpers, measurements and the loop filter script |
| `tests/` | Unit tests of the measurements and the filter script |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures, attempts and plots |

## Benches

| Bench | What it simulates | Figures | CPU s, tt / ss / ff |
|---|---|---|---|
| ring | bias, ring, prescaler and buffer with the serializer load; every band of the chosen range at vctrl 0.30 and 0.50 V | fmin_ghz, fmax_ghz, overlap_min, kvco_ghz_v, iunit_ua, ring_power_mw | 799 / 938 / 2430 |
| loop | ring runs to pick range and band at vmid and to measure Kvco, then the whole transistor loop from the preset for 600 ns after release | locked_cycles, spe_ps, spur_dbc, power_mw | 3065 / 2992 / stalled |
| pfd | seven detectors with feedback from 1 ns early to 1 ns late | ok_false, ok_missed | 220 / 183 / not timed |

A loop cycle counts as locked when its phase error lies within 5 ps of the mean of the
last 10 cycles, and that mean is within 100 ps. The static phase error is that mean,
taken between the rising edges at the detector's ref and fb inputs. The spur is
20 log10(Kvco A / (2 fref)) for a control ripple of peak A at 250 MHz over the last
10 cycles, with Kvco measured in the same command. Power is the mean supply power of every
analog block over the last 10 cycles.

The loop runs at a 4 ps maximum step and repeats at 3 ps when BSIM-CMG stalls
("timestep too small"). The CPU times of the ring and loop benches are those of the
sign-off run, with up to eight runs side by side on 8 cores, and the pfd times at tt and ss come from
`signoff sim` runs (the ff run of the shortened deck was not timed). The whole sign-off run took 57 minutes. The loop's 3065 s at tt is
over the 30 minutes a corner that the plan allows, so the split into a behavioural
settling run and ten transistor cycles is due, and it would also stand in for the ff run
that stalls.

## Open items

The pump current times the oscillator gain does not yet follow the 1/R law. The ring
bench gives Iunit x Kvco of 1.00 at tt, 0.32 at ss and 1.68 at ff (ring bench,
schematic, each corner). The control pair of the ring runs in weak inversion, so its gm
follows the thermal voltage and falls hot, while Iunit stays within 7 % of typical. The
loop filter and the pump (20 uA) are sized for the typical gain of 2.1 GHz/V, so the
loop bandwidth is near its design point at tt and about a third of it at ss. The next
attempt puts the pair in strong inversion, and the switched-capacitor resistor of the
plan is the fallback. The attempt is recorded in `doc/attempts/gain_product.md`.

One range setting covers 3.5 to 4.5 GHz at every corner with overlap to spare (ring bench,
schematic): tt picks range 1 (3.16 to 5.26 GHz, least overlap 3.5 spacings), ss range 3
(3.08 to 4.96 GHz, 0.77) and ff range 0 (2.94 to 4.88 GHz, 5.4). The ring draws about
2.9 mW at every corner, sized for its share of the jitter budget.

The output buffer has a sign and eight magnitude bits (trim[8:0]), one more than the
plan's register, so that each of the two chopped trim codes can also absorb a three-sigma
comparator offset. Its design-aid sweep (`benches/aid/outbuf_sweep.sp`, schematic) gives
an LSB of at most 0.64 ps at ss and a span of +65 / -64 ps at ff, but steps backwards by
up to 1.6 ps at the major carries at ss, and the output stops at full code at ss.

Everything else that is open stands in `signoff/pending`.
