# Integrated jitter

The specification's row: at most 4 ps rms from 100 kHz to 125 MHz at the worst corner, as
an estimate from .noise and impulse sensitivity. The plan splits it into ring 2.0, pump and
filter 1.0, reference path and divider 1.0 and buffer 0.8 ps. The noise budget runs on the
model bench at every corner. It takes the ring's impulse sensitivity from one transient
with small charge kicks on one stage node, and the device noise from .noise with the
nodes held at points through the cycle, and it shapes every source by the linear loop
model at the corner. The device noise is measured at N = 16, and only the shaping changes
with N. Every figure below is an estimate of that kind, at seed 1, on the schematic.

## Attempt 1: the first budget

24 kicks of 1.5 fC on o1, three periods apart, at a 1.25 ps step. The kick is small
enough: twice the charge moves the phase 2.07 times as far. At tt the budget gave
11.95 ps at N = 14, of which the bias gave 10.5, the ring 5.2, the buffer 2.3, the filter
0.8, the reference path 0.5 and the pump 0.2 ps. The bias term is the noise of vbn and
vmid referred to vctrl through the ring's starving reference. In that referral a millivolt
of vbn moves the frequency about ten times as much as a millivolt of vctrl, because vbn
sets the whole range current and vctrl only the control pair's share. The ring's impulse
sensitivity transients took 272 CPU s.

## Attempt 2: check the method, and a plain RC filter on the bias lines

The kicks were cut to 16, two periods apart, at 100 steps a cycle, which moved the ISF's
rms by 0.8 % and its mean by 2.6 %, and the budget to about 120 CPU s a corner. Two
corrections of the method were tried and withdrawn. Dividing the buffer's and detector
inputs' output noise by the chain's gain before the input slope gave 0.001 to 0.003 ps,
a lower bound, because the first inverter's node is slew-limited, so the present figures
(output noise over output slope) stand as an upper bound. Weighting the control noise by
the frequency sensitivities of the sum and vsn nodes gave 4.0 ps in place of 5.2 ps for
the ring, but the sensitivities came from a buffered copy of the ring that ran 0.5 % slow
and gave the wrong sign for vbn, so that change was withdrawn too. A low-pass of 8 kOhm and
2 pF on vbn and vmid at the ring, which settles within 100 ns at start-up, raised the tt
figure to 12.5 ps, because its pole at 10 MHz sits above the crossover and its resistor
adds noise. At ss the budget gave 17.6 ps (bias 16.1, ring 6.2, buffer 3.1 ps, N = 14).

## Attempt 3: a bias filter bypassed during the preset

A low-pass of 1 MOhm and 2 pF on vbn and vmid at the ring puts its pole near 80 kHz, and a
switch across the resistor, closed while the preset is closed, would let the bias settle
at start-up. In the budget alone (the filter placed in the ring's noise decks, the cells
unchanged, tt, blocks of the model bench at tt) the bias term falls from 10.5 to 2.9 ps
and the total to 6.5 ps at N = 14. The ring's own 5.2 ps and the buffer's upper bound of
2.3 ps are then what is left.

## Attempt 4: a bias low-pass, a ring sized for noise and a budget referred by node

Three changes went in together, each checked on its own first.

- The cell bfilt puts 1 MOhm and 10 pF on vbn and on vmid at the ring, with a transmission
  gate across each resistor that is closed with the preset and a follower pull-up on each
  line while boost is high. With the previous ring and budget it took the bias term from
  10.48 to 0.66 ps at tt and from 16.01 to 0.61 ps at ss (noise bench, schematic, seed 1).
- The ring's starving reference branch was made 15 times larger and the stages twice, so
  the mirror ratio into the stages fell from 16.7 to 2.2. With the previous budget the ring
  term fell from 5.16 to 1.61 ps at tt and from 6.20 to 1.78 ps at ss (model bench,
  schematic, seed 1), and the free-running ring from -77.4 to -87.7 dBc/Hz at 1 MHz at tt.
  The ring draws 8.7 mW at tt against 2.5 mW before (ring bench).
- The budget now refers each control device group through the ring's measured sensitivity
  to the node that it moves, measures every N at its own band, and counts the buffer and
  detector inputs stage by stage. On the previous cells this moved the totals from 11.95
  to 12.16 ps at tt and from 17.48 to 17.40 ps at ss, and the buffer's share from an upper
  bound of 2.34 ps to 0.18 ps at tt.

Result: with the three together the model bench gave 1.71 ps at tt (ring 1.32, filter
0.83, bias 0.66, pump 0.21 ps) and 2.02 ps at ss (ring 1.67, filter 0.94, bias 0.59 ps),
worst at N = 14 (development runs of the merged design, schematic, seed 1). The row and its
3 ps stretch are met. The sign-off run's figures are in the README.

## What is left

The bias low-pass's DC drop came from the decks' 1 GOhm shunt and is 0.01 to 0.06 mV
without it (ring bench balance, schematic, seed 1), and its vmid pull-up is below the plan's 50 uA (bfilt_vmid_pullup). The filter resistors of
the loop filter are now the largest source after the ring.
