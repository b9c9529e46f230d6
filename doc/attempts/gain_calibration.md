# Gain calibration by the logic

The logic must set the pump gain code itself, from a charge step counted on the ring's tap,
so that Icp Kvco lands near 40 uA x 1.0 GHz/V x N/16 at every corner and N with a spare
code at both ends. Today the block runs' charge step picks a 4-bit code and the benches
write it through GAIN, so the open parts gain_calibration and gain_code_spare stay on the
pending list. This record holds the versions tried. Every figure is from the schematic at
mismatch seed 1 unless other seeds are named.

## Attempt 1: the block runs' step and the 4-bit code

This is the design on main. The model bench computes the step from the pump's DC current at
one code and the ring's fitted law, and picks the code by the law Icp = Icopy (8 + g)/16.

Result (sign-off run, model bench): codes 10, 10 and 12 at tt for N = 14, 16 and 18, 15 at
every N at ss, and 0, 1 and 1 at ff. gain_product is met (1.19, 0.88 and 0.78), but ss has
no spare step above and ff none below, and no logic takes part.

## Attempt 2: the logic's 5-bit calibration

The pump took the 5-bit law Icp = Icopy (16 + g)/32, forced currents through the detector's
output stage, an amplifier hold while forced, and the filter a join switch across R2 (at
most 886 Ohm at ss). The logic centres the step on vmid (down 4 cycles, count A over 64
cycles, up 8 cycles, count B, down 4 cycles), scales the rise B - A from code 16 by the law,
and picks the code nearest the design product. The model bench takes the logic's codes.

Result (model bench, tt, ss and ff): the step charge equalled Icp T at every corner, and
lock_time stayed within 2.5 us, but gain_product fell to 0.704 at ss and bandwidth_typical to
3.87 MHz at tt (Icp Kvco 0.770 of design). N = 14 and 15 at ss ended on range 1 at code 31
with err_gain. The pump's code 24 gave 24.0 against the law's 26.6 uA at tt.

## Attempt 3: the lock point, the next range and cascoded legs

Three changes were made on top of attempt 2.

- The rise is carried to the lock point before the pick. Kvco rises with vctrl, and the loop
  locks up to half a band from vmid, where the step is centred. The mean of A and B is the
  count at vmid, its offset from 64 N gives how far vctrl must move, and the rise changes by
  3/16 of a count for each count of offset (0.15 to 0.21 in the block runs at tt, ss and ff
  where the offset exceeds 5 counts). At tt this moved N = 16 from code 24 to 27 and Icp Kvco
  from 0.770 to 0.852 of design, bandwidth 3.88 to 4.24 MHz (model bench, tt).
- The band search tries band 0 of the next range for a pick in bands 26 to 31 and takes it
  when it lies within 1.6 % of the target, because a higher range gives the pump's copy more
  current against the ring. At ss, N = 14 and 15 moved to range 2 with codes 14 and 17, and
  gain_product became 1.107 with bandwidth 5.72 to 5.99 MHz and lock_time 2858 ns (model bench,
  ss). tt and ff kept their ranges with the parameter files of the logic bench.
- The gain switches became cascodes with their gates on a divided copy gate, a matching
  cascode holds the copy diode's drain, and a pmos dump takes a switched-off leg's current to
  ground. Without mismatch (vtsigma 0) the worst error on range 1 fell from 2.4 to 1.7 % at
  tt and from 4.5 to 2.3 % at ss. Range 2 stays 17 to 25 % short at code 31, where the nmos
  source's 2.5 kOhm drops 180 mV at 60 uA (ss).

The pump's code sweep with the core pump's draws (tt, ss and ff, 0.30 to 0.50 V) showed
what dominates at seed 1: the legs' own threshold draws. The code is not monotonic. The
current falls at codes 4, 8, 12, 20, 24 and 28 at every corner, by 2.34 steps of the law
from code 7 to 8 at tt, and the worst ratio to the law is 1.24 to 1.37. A leg runs at about
0.65 uA a fin on range 1 with 23 mV across its source resistor, so a 15 mV draw moves it by
about 25 %. A low-nref nmos pair (48 fins, 80 nm, 833 Ohm) held range 2 within 4.1 % at ss
but widened the pump current's spread over seeds 1 to 5 at tt from 30 to 39 % (one sigma),
so it was not kept.

Result (model bench, the three changes together): ss met gain_product (1.107), the
bandwidth rows, peaking and lock_time (2858 ns) with codes 14 to 18. At tt the model with
the corner's own parameter file put N = 17 at code 31 with err_gain (the count at vmid 14.5
counts above 64 N) and N = 18 on range 2 while the block runs kept range 1, so the bench
refused the codes. The version is kept off the design.

## Attempt 4: a resistor bank held by an amplifier

The binary legs and the nref mirror gave way to a bank of resistors. A fifth of the range
DAC's copy flows through a 24.5 kOhm reference resistor to ground (about 0.13 V, divided by
5 on range 2 by a second resistor that r1 switches in). A two-stage amplifier holds the
source of the down-current follower at that level, and the follower's source carries legs of
16/32 and 1/32 to 16/32 of the reference's conductance to ground, switched by g0 to g4
(range 2 adds legs for 3/5 of the copy's range ratio). The cell had 76 transistors against
84.

Result (code sweep on the core pump's draws, and the pump bench; schematic): the law held
within 1.6 % and was monotonic on ranges 1 and 2 at 0.30, 0.40 and 0.50 V, at tt and ss for
seed 1 (every code) and at tt for seeds 2 to 5 (12 codes). pump_offset stayed met (11.5,
17.1 and 12.6 ps at tt, ss and ff). The level, however, spread from 3.13 to 24.96 uA at code
16 on range 1 over seeds 1 to 5 at tt, and the pump bench's calibration pump at seed 5 read
1.31 uA at tt and 0.62 uA at ff, which no code can bring to the design product. The
amplifier's offset (20 to 55 mV where it was read) acts against a 0.13 V reference made by
a weak-inversion diode and mirror at about 0.6 uA a fin. The bank was not swept at ff, and
the model and loop benches were not run with it. It is kept off the design.

## Why the part stays open

A code that is scaled from one measured code needs legs that follow the law within a few
percent, and binary legs whose every device draws 15 mV cannot, because the supply leaves no
room for the 300 mV or so of degeneration that would bring a leg under 5 %. A ratio set by
resistors and feedback follows the law (attempt 4), and what is left is its level: the
reference's drop must stand well above the amplifier's offset on range 1, for example a
larger drop, more devices averaged in the amplifier's input, or a reference without a
weak-inversion mirror. The tt model's offset at N = 17 and the thin margin of the
next-range window at N = 18 (2 fine counts) must be understood with it.
