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

## What the row still needs

The bias filter with its bypass switch in the ring cell, which the ring, divider and loop
benches would then have to pass again. The ring's own noise must fall by about a third,
which means more current in the ring (it draws 2.5 mW at tt, and the specification allows
25 mW for the whole IP) or less flicker from its starving devices, and that resizes the
bands, the gain law and the seed table. The edge stages need a per-inverter estimate in
place of the upper bound, and the sensitivity of the frequency to vbn needs a clean
measurement on the plain ring cell.
