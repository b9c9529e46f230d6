# Design failures

Each entry gives what failed, its cause and the fix. Entries are grouped by block, in the order met.

## Ring and bias

- **The range DAC hardly moved the frequency.** With light starving the frequency moved 1.16 times for a 1.7 times change of current, because the inverters, not the starving devices, set the edges. The reference diodes now run at low density and the inverters are stronger than the starving devices, so range 0 to range 3 spans about 1.55 times.
- **The slow corner was not covered.** The first ring reached only 3.6 GHz at ss, with an overlap near 0.25 of a spacing. The transconductor tail now scales with the range code, and the fixed load went from 210 to 180 fF a node.
- **The operating point did not converge.** The inverter chain after the ring sits at its trip points, and at ff the prescaler's dynamic nodes float. The ring runs now take the bias and ring voltages from an operating point without the loads, hold them with `.ic` while the loaded operating point is found, pull one stage node low as the start kick, and shunt every node with 1 Gohm.
- **"Timestep too small" on vbn.** BSIM-CMG stalled on the bias node at ff with a 2 ps step and at tt with a 5 ps step. reltol is relaxed to 2e-3 (the frequency moves by under 0.01 %), and a ring run that still fails is repeated once at 1 ps.
- **The 1/R gain law does not hold.** Iunit times Kvco is 0.32 of typical at ss and 1.68 at ff. The control pair runs in weak inversion, so its gm follows I/(n Vt) and falls hot. This is open (see the README).
- **The bias start-up deck fails in transient** with "timestep too small" on vbn right after en rises, so start-up from power-on is not shown yet. This is open.

## Charge pump

- **Devices did not bind to the model.** Devices named with P are not OSDI instances. Every device name now starts with N.
- **Up current 20 % low.** Two-fin switches dropped 0.14 to 0.17 V. Wider switches and a low-density PMOS mirror fixed it.
- **The disabled preset buffer leaked 7 to 9 nA into the filter at ss**, as its output drifted to 0.6 V. A header switch did not help and cost 60 mV of headroom. A one-fin keeper that ties the buffer output to the idle node fixed it (40 pA).
- **The first preset buffer sourced only 68 uA at ss, with 11 mV of offset.** A larger tail and input pair, without the header, give 117 uA and 2.5 mV.
- **The ff preset run stopped with "timestep too small"** when the buffer tail switched on. A 20 ps maximum step fixed that run.
- **Up current 20 % below down at ss and cpout = 0.50 V.** The plain mirrors have no headroom left there. This is open.

## Output buffer

- **Code 0 sat in a different place for each sign**, because legs of the wrong sign shared one sign switch and dumped their charge into the stage node. Every leg now has its own sign device.
- **Code-0 duty near 55 %**, because the legs' internal nodes shared charge with the stage node. The trim device now sits at the stage node, so both signs load it alike.
- **First step of 1.3 ps at tt** from a weak first stage. The first stage now has 8 fins.
- **The output stopped toggling at all ones** when bit 7 was spread over three stages. Bit 7 now spans two stages with smaller legs.
- **A failed meas voided the sweep deck**, and a `<` inside a control `let` was read as a redirection. The deck counts output edges before it measures and uses `lt` and `gt`.
- **Backward steps of up to 1.6 ps at the major carries at ss**, and no output at all ones at ss. These are open.

## Detector and divider

- **False fdiv edges at odd S.** The retiming TSPC output drooped while it held high across a pout edge, and the detector saw counts of 2 and 13 in place of 15. fdiv is now a pulse one prescaler cycle long, so its output never holds high across an edge.
- **Reset pulse of 24 ps at ff**, short of the 30 ps that turns both pump switches fully on. Two more inverters and a heavier last stage give 31 ps.
- **phase_ok accepted a 300 ps lead at ss.** The RC delays with one-fin drivers spread about 2.5 times from ff to ss. Three-fin drivers, so that the resistor sets the delay, and separate lead and lag resistors fixed it.
- **The DC operating point fails** with the dynamic TSPC nodes, so every divider and detector bench starts with `uic`.

## Loop

- **The operating point of the whole loop does not converge.** The loop bench starts in transient with `uic`, the filter nodes at vmid and the preset closed.
- **A ring at its balanced operating point never starts.** With a 5 ps step and no kick, every stage stayed at 0.35 V for the whole run. The ring runs kick one stage node, and the loop starts from `uic`.
- **A 2 ps step made the loop run 57 minutes at tt.** A 5 ps step halved that, but BSIM-CMG then stalled ("timestep too small") on vbn at ff within 6 ns and on vdd at tt after 337 ns. The loop runs at a 4 ps maximum step (62 points a cycle at 4 GHz) and repeats once at 3 ps when the models stall.
- **The loop stalled on ref_in at ff.** The 50 ohm source drove only the detector's input gates and 0.15 fF of wire, a node with a time constant of about 15 fs, and the run stopped at 18 ns with "timestep too small" on ref_in. The bench now gives the reference input 50 fF of pad, ESD and route capacitance (a 2.5 ps time constant), which the run passes.
- **The loop stalled on the trim sign input.** At tt and ss the run stopped 12 ns after release with "timestep too small" on the branch of the DC source on t8. A source tied straight to gates leaves the gate leakage as its branch current, an unknown that BSIM-CMG does not converge. Every logic input of the loop bench is now driven through 1 kOhm, like a logic cell's output, and the tt and ss runs pass at 4 ps.
- **The loop still stalls at ff.** With the logic inputs behind 1 kOhm, the ff run stops with "timestep too small" on bias_en after 30 ns at 4 ps and on rstb after 350 ns at 3 ps. This is open. A 2 ps step would take about 100 minutes at ff, so the split of the loop into a behavioural settling run and ten transistor cycles is the planned way round.
- **The loop bench saw only the pump.** A command bench's netlist holds only the cells that its `cell` key names, so the loop bench lists every cell and the ring bench lists the ring, bias, prescaler and buffer.
