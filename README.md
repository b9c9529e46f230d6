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

RESULTS_TABLE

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

| Bench | What it simulates | Figures | CPU at tt |
|---|---|---|---|
| ring | bias, ring, prescaler and buffer with the serializer load; every band of the chosen range at vctrl 0.30 and 0.50 V | fmin_ghz, fmax_ghz, overlap_min, kvco_ghz_v, iunit_ua, ring_power_mw | RING_CPU |
| loop | ring runs to pick range and band at vmid and to measure Kvco, then the whole transistor loop from the preset for 600 ns after release | locked_cycles, spe_ps, spur_dbc, power_mw | LOOP_CPU |
| pfd | seven detectors with feedback from 1 ns early to 1 ns late | ok_false, ok_missed | PFD_CPU |

A loop cycle counts as locked when its phase error lies within 5 ps of the mean of the
last 10 cycles, and that mean is within 100 ps. The static phase error is that mean,
taken between the rising edges at the detector's ref and fb inputs. The spur is
20 log10(Kvco A / (2 fref)) for a control ripple of peak A at 250 MHz over the last
10 cycles, with Kvco measured in the same command. Power is the mean supply power of every
analog block over the last 10 cycles.

The loop runs at a 4 ps maximum step and repeats at 3 ps when BSIM-CMG stalls
("timestep too small"). Its CPU time at tt is over the 30 minutes a corner that the plan
allows, so the split into a behavioural settling run and ten transistor cycles is still
to come.

## Open items

GAIN_LAW

Everything else that is open stands in `signoff/pending`.
