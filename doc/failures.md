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

## Loop

- **The operating point of the whole loop does not converge.** The loop bench starts in transient with `uic`, the filter nodes at vmid and the preset closed.
- **A ring at its balanced operating point never starts.** With a 5 ps step and no kick, every stage stayed at 0.35 V for the whole run. The ring runs kick one stage node, and the loop starts from `uic`.
- **A 2 ps step made the loop run 57 minutes at tt.** The loop bench runs at a 5 ps maximum step (50 points a cycle at 4 GHz), which halves the CPU time. The divider edges moved by under 8 ps over 10 ns against the 2 ps run, which the loop corrects.
- **The loop bench saw only the pump.** A command bench's netlist holds only the cells that its `cell` key names, so the loop bench lists every cell and the ring bench lists the ring, bias, prescaler and buffer.
