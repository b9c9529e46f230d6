# Design failures

Each entry gives what failed, its cause and the fix. Entries are grouped by block, in the order met.

## Ring and bias

- **The range DAC hardly moved the frequency.** With light starving the frequency moved 1.16 times for a 1.7 times change of current, because the inverters, not the starving devices, set the edges. The reference diodes now run at low density and the inverters are stronger than the starving devices, so range 0 to range 3 spans about 1.55 times.
- **The slow corner was not covered.** The first ring reached only 3.6 GHz at ss, with an overlap near 0.25 of a spacing. The transconductor tail now scales with the range code, and the fixed load went from 210 to 180 fF a node.
- **The operating point did not converge.** The inverter chain after the ring sits at its trip points, and at ff the prescaler's dynamic nodes float. The ring runs now take the bias and ring voltages from an operating point without the loads, hold them with `.ic` while the loaded operating point is found, pull one stage node low as the start kick, and put 1 GOhm on each internal node of the prescaler and the buffer.
- **"Timestep too small" on vbn.** BSIM-CMG stalled on the bias node at ff with a 2 ps step and at tt with a 5 ps step. reltol is relaxed to 2e-3 (the frequency moves by under 0.01 %), and a ring run that still fails is repeated once at 1 ps.
- **The 1/R gain law does not hold.** Iunit times Kvco is 0.32 of typical at ss and 1.68 at ff. The control pair runs in weak inversion, so its gm follows I/(n Vt) and falls hot. The pump now copies the range DAC and a calibrated gain code takes what is left (see the gain product record).
- **The bias start-up deck failed in transient** with "timestep too small" on vbn right after en rose. The failure did not come back with the rebuilt bias at tt, ss or ff, and the start-up deck is now a bench of its own.
- **The beta multiplier collapsed under mismatch.** Iunit was 2.3 uA against 10 uA at tt, seed 1, because its resistor carried 74 mV against a 21 mV sigma of the pair's offset difference. The bias is now threshold-referenced, with about 0.34 V across its resistor, and Iunit stays within 12 % over seeds 1 to 5.
- **The first threshold-referenced loop sat at its rail.** Np2's gate sat at 17 to 30 mV with about 10 mV across Np2, so the bias worked as a degenerated PMOS and Newton stalled on vr. Np1 of 2 fins, Nn4 of 1 fin and Np2 of 48 fins put g2 at 0.09 to 0.16 V.
- **The vbn loop of the bias had 23 degrees of margin at ss.** Nn4 and Np2 form a positive path from vbn to vd through g2. 200 fF on g2 and 30 fF on vr give 66 degrees or more at every corner, and start-up slows to 130 ns at tt.
- **A 4 ps print step stalled every ring run** on the bias node vr at the first edges. The runs use a 0.1 ps print step with a 4 ps maximum step.
- **Ring runs stalled on the bias nodes.** The cause was the prescaler output, which the ring bench left unloaded, and ngspice named a bias node. pout is now loaded by two kit inverters with the swallow counter's 21 clock fins.
- **Band 16 ran slower than band 15 at ss.** Every band run started from the balance point's node voltages, taken at band 16, so the gate of the largest bank switch started at 0 V in bands 0 to 15 and charged during the measured periods. Each run now solves its bank and DAC nodes in its own operating point.
- **Kvco read 6 % high at ff** when one of its two runs fell back to a 2 ps step. Both points are now rerun at one step.
- **tt and ff share a range code**, so the ring's own gain law leaves Icp Kvco at 1.55 of tt at ff (attempts 2 and 3 of the gain product record).
- **Six draws ahead of the ring moved band 16 at tt from 3.361 to 2.508 GHz** (seed 1), when the bias low-pass cell was first placed between the bias and the ring. The ring's frequency depends strongly on its own offsets, so the cell now comes last in every deck, and every other block keeps the offsets it drew before.
- **The bias low-pass's DC drop came from the decks' shunt.** `.options rshunt=1e9` also loads the devices' internal drain nodes, four on each filtered line, and dropped 1.6 to 2.0 mV across each 1 MOhm against 0.01 to 0.06 mV of gate current. The ring therefore ran about 1 % slow in every deck with the low-pass, and 0.97 to 1.32 % slower once the bypass opened. Those decks set no global shunt now. The loaded ring runs then failed at ff and at ss and -40 C, where the prescaler's dynamic nodes and the buffer's open trim legs float, so each internal node of those cells takes its own 1 GOhm resistor. The bypass step now settles at -0.98, -1.48 and -0.73 MHz at tt, ss and ff (`make bypass`, schematic, seed 1).
- **The bank's switched-off bottom plates floated.** An off plate swung from about -0.2 to 0.55 V with its stage node, and the off switch conducted in reverse at the bottom of the swing, so band 24 at tt ran 443 ppm slower after 24 ns than at its start. A one-fin follower on each bit, gated by the bit, and a one-fin diode from it to each plate lift the plate's lowest point to about two thresholds below vdd (-0.05 to 0.30 V over tt, ss and ff, band 31), and the same band moves 155 ppm over the same time. An off capacitor stays within 0.01 fF of a floating one.
- **The cycles runs drifted 15.9 ps at tt once the plates were held.** The core started with the bank's nodes at the balance point's band 16, so the locked band's other plates were pumped up during the ten cycles. Each run now solves the bank in its own operating point, which gives 5.6 ps and a model agreement of 3.0 % (loop bench, tt, seed 1).
- **The noise budget cancelled the ring stages' flicker.** It weighted each node's total held current, in which the pull-up stack (positive impulse sensitivity) and the pull-down stack (negative) cancel. Six phases with 1e-16 A^2/Hz on each stack gave 1e-50 against 8e-18 added in power. Each stack and the rest of each node are now held by sources of their own and added in power. The stage term at ss, N = 14 moves only from 0.976 to 0.978 ps (model bench, seed 1), because each stack's sensitivity changes sign within its own window and the loop removes the ring's noise where the flicker sits.
- **Stages of the clock path were left out of the jitter estimate.** The ring's tap, the prescaler's TSPC stages and the detector's flip-flops were counted nowhere, and the buffer ran only at trim code 0 into a bare 20 fF. Each stage is now held alone at its own switching point, and the buffer runs at codes 256, 255 and 511 into a BUFx16f input and 20 fF. The buffer's worst code is 511 (0.17 ps at ss against 0.11 ps at code 256).
- **A larger tap inverter broke lock_time at ss.** The tap's first inverter at 16 and 12 fins took its own term from 0.17 to 0.07 ps at ss, but its gates slowed the ring by 0.1 %, and the band search for N = 16 at ss then landed two bands short after the range change and stepped twice more, so the model locked after 3062 ns against 3000 (model bench, ss, seed 1). The tap stays at 4 and 3 fins, counted in the budget, with lock after 2846 ns. The search's window count stays this sensitive to where N fref falls between bands (lock_time_search_spread in the pending list).
- **The edge stages' switching sweeps followed a false solution at tt.** With the decks' 1 GOhm shunt, a DC sweep of the tap's first inverter and of buffer stage 7 at code 255 in 1 mV steps gave the output at its input plus 50 mV over the whole sweep, so the budget held the stage 0.3 V off its switching point and stopped. The sweeps now run without the shunt, each from a guess of its output, and the held points keep it.
- **The budget's ring runs and the loop bench's core kept the global shunt at first**, because their operating points failed without it (tt, N = 14, and ff, seed 1). Every node of those decks but the low-pass's now takes its own 1 GOhm resistor, generated from the netlist, and both solve at tt, ss and ff.
- **The budget's kick check misread the ring.** At 100 steps a cycle the kicked run's edges wandered by up to 130 fs (ss, N = 18, twice the charge gave 2.85 times the step). The second check kick sat two nominal periods after the first and missed o1's fall by 7 ps at tt, where the ring ran 1.2 % fast. The runs now take 200 steps a cycle, and both check kicks sit on falls of o1.
- **The bias low-pass settled after the drive phase at some draws.** Seed 1 settled in 185 ns, but over seeds 1 to 24 vmidf took up to 552 ns after boost falls at ss. The vbn follower holds vbn 20 to 45 mV high while boost is high, which lifts the bias's own vmid through vbp, and the vmid line then settles through the bias's 1.5 Iunit branch on 5 pF. The clamp also ended 38 mV above vmid at seed 15. Seeds 1 to 5 settle in time at tt, ss and ff (`make bias-seeds`), and the wider spread is open (bias_filter_settling in the pending list).
- **A strong vmid pull-up overshot.** A follower strong enough for 50 uA near vmid overshot it by 37 mV at tt, which the bias's diode needs over 256 ns to pull back at ss. The follower was cut to 2 fins.
- **The ring noise run returned a branch current of -3.8e29 A** at one of its 36 held points once the ring's gates sat on the 1 MOhm lines (tt, seed 1), which made the ring term 127264 ps. That deck now pivots with pivrel=1e-2.
- **A band midway between two at vmid broke the typical bandwidth** of the rescaled ring. N = 16 locked 26 mV above vmid, where Kvco is 12 % higher, and the model bench read 5.80 MHz against 5.5. The fixed load now centres band 24 on 4.0 GHz at vmid at tt.
- **The seed table took range 2 at tt** with the rescaled ring, because range 2's lowest band came nearest 4.5 GHz. The r1 leg now puts range 2 above 4.6 GHz at tt.
- **The slow-ring case of the logic bench lost its scenario** with the rescaled ring's parameters, because range 3 at half speed reached N fref. The case now scales the ring by 0.45, and its own precondition check caught the change.
- **A vmid pull-up strong enough for 50 uA overshot vmid.** A follower has no sense of its level. A clamp compares the filtered line with the bias's own vmid (bypass held open while boost is high) and stops about 45 mV below it (start-up deck, tt, ss, ff). A pair with a tail on vbn had no headroom, and a mirror output alone left the follower half on, so two inverters drive the follower's gate rail to rail.
- **A smaller vbn resistor tripped the noise budget's kick check** (500 kOhm and 14 pF, ss, N = 16: twice the charge gave 2.64 times the step against 1.7 to 2.3), through vbn's DC level. That drift came from the decks' shunt.
- **The start-up deck stopped at ff at a 100 ps step** once the clamp's inverters were added. It runs at 20 ps.
- **The fast counter's TSPC outputs sagged at ss, 125 C**, from 0.665 to 0.52 V in the low phase, by charge sharing with the footer node, so tap_slow gave 1.6 tap periods and the count ran 4/3 high. The divider stages put the clocked device next to the output, and bit 0 is read through a latch open while the tap is low.
- **Bit 0 of the fast counter read its own output** through a node that floated and was coupled up by 0.2 V, so the count was 13 against 19 (ss). Its input stage reads the latched value.
- **The ring band runs' operating point failed with the fast counter on the tap** (tt, range 1 and 2, also at 2 and 1 ps). The counter stays out of those decks and of the core for now.

## Charge pump

- **Devices did not bind to the model.** Devices named with P are not OSDI instances. Every device name now starts with N.
- **Up current 20 % low.** Two-fin switches dropped 0.14 to 0.17 V. Wider switches and a low-density PMOS mirror fixed it.
- **The disabled preset buffer leaked 7 to 9 nA into the filter at ss**, as its output drifted to 0.6 V. A header switch did not help and cost 60 mV of headroom. A one-fin keeper that ties the buffer output to the idle node fixed it (40 pA).
- **The first preset buffer sourced only 68 uA at ss, with 11 mV of offset.** A larger tail and input pair, without the header, give 117 uA and 2.5 mV.
- **The ff preset run stopped with "timestep too small"** when the buffer tail switched on. A 20 ps maximum step fixed that run.
- **Up current 20 % below down at ss and cpout = 0.50 V.** The plain mirrors had no headroom left there. An amplifier now sets the pmos source so that the idle node draws no net current, which matches Iup to Idn over the whole window (pump bench).
- **Icp spread by about 35 % from seed to seed.** The copy legs run at vbn's density and the mirrors at 2 to 5 uA a fin, so a 15 mV offset moves each stage by about 20 %. Source resistors on the gain legs and mirrors cut the cell's own spread to 0.72 to 1.35 of the mean. What is left comes mostly from vbn, which every copy shares, and the charge-step calibration measures it.
- **The first resistor values starved the gain legs at ss**, and range 2 fell to 26.6 uA. A 16-fin nmos mirror, wider gain switches and smaller resistors fixed it.
- **Three pumps in one deck read 18, 42 and 43 uA at one code**, because each instance draws its own offsets. Pump currents for the model come from one pump a deck.
- **The pump current run stalled at ff** on the first time point, on a tie cell's internal gate node. Its code levels now come from kit inverters.
- **The pump bench's operating point diverged at ff** with the detector's dynamic nodes free. The detector is held in reset for the operating point and released at 0.3 ns, and gmin stepping is skipped for source stepping.
- **The preset buffer held vctrl 57, 53 and 60 mV above vmid** in the core at seed 1 (settling runs at tt, ss and ff), from its input pair (42 mV between the two draws) and mirror (32 mV). The band search then counted at that level and picked a band about one low, so the model locked N = 14 and 15 at 0.504 and 0.507 V, past the window (model bench, tt). Because every device draws the same offset whatever its size, a larger buffer would not help. The buffer now drives the filter only for the first 128 reference cycles, and switches then tie the filter to vmid itself. The settling run's preset sits at 0.4330 V against vmid 0.4331 V at tt, and the settling run shortens from 1268 to 806 ns (loop bench, tt, seed 1).
- **A bias that starts late leaves the buffer nothing to drive.** At ss, seed 3, in the power-on preset deck the bias took about 300 ns to start, so a drive phase of 56 cycles ended with the filter 238 mV low, and the tie to vmid, which sources only 1.5 Iunit, needed another 700 ns. The drive phase is 128 cycles.
- **A 4 ps maximum step moved the bench's offset by 2 ps.** The bench keeps 2 ps and runs its charge cycles at a 1.2 ns period, which agrees with a 4 ns period within 0.4 ps.
- **A forced up current ran away**, from 25.5 to 61.9 uA in 4 ns at tt, because the balance amplifier railed (5-bit version). A transmission gate cuts the amplifier off pgate while the current is forced.
- **The pump current runs drew other thresholds than the core's pump**, 21.3 against 29.8 uA at tt, which had read as a pulse gain of 1.11 to 1.45 times the DC current. With a sink of unused draws ahead of their pump, the same instance gives 0.95 to 1.02 (5-bit version).
- **The pump's gain legs follow the code at about half the law's step above code 16** (24.0 against 26.6 uA at code 24, tt, 5-bit version). Without mismatch the legs' drains followed nref, which rises with the current (2.4 % at tt, 4.5 % at ss on range 1), and cascoded switches with a matching cascode on the copy diode cut that to 1.7 and 2.3 %. At seed 1, though, the legs' own draws dominate: each leg runs at about 0.65 uA a fin with 23 mV across its source resistor, so a 15 mV draw moves it by about 25 %, the code falls at codes 4, 8, 12, 20, 24 and 28, and the worst ratio to the law is 1.24 to 1.37 at every corner (code sweep, 5-bit version). Not fixed. The next design sets the ratio with an amplifier and switched resistors (Gain calibration by the logic).
- **Switched-off gain legs leaked into nref at 125 C**, 2 % of the code 0 current at ss, because an off leg's drain floated up to its source (5-bit version). A pmos dump takes an off leg's current to ground.
- **A resistor bank held by an amplifier followed the law but not the level** (5-bit version, gain ratio set by switched conductances against a 0.13 V reference). The law held within 1.6 % and was monotonic, but the amplifier's 20 to 55 mV offset against that reference spread Icp at code 16 from 3.1 to 25 uA over seeds 1 to 5 at tt. Not kept; the reference's drop must grow against the offset.
- **A low-nref nmos source held range 2 within 4.1 % at ss** but widened the pump current's spread over seeds 1 to 5 at tt from 30 to 39 % (5-bit version), so it was not kept.
- **The model bench's pump current run had no operating point at ff** with cpout at 0.447 V, while 0.449 V solved (seed 1), once the ring's tap went back to 4 and 3 fins and moved the lock point. The deck carries no bias low-pass, so it shunts every node with 1 GOhm, which moves the pump currents by under 0.01 %.

## Output buffer

- **Code 0 sat in a different place for each sign**, because legs of the wrong sign shared one sign switch and dumped their charge into the stage node. Every leg now has its own sign device.
- **Code-0 duty near 55 %**, because the legs' internal nodes shared charge with the stage node. The trim device now sits at the stage node, so both signs load it alike.
- **First step of 1.3 ps at tt** from a weak first stage. The first stage now has 8 fins.
- **The output stopped toggling at all ones** when bit 7 was spread over three stages. Bit 7 now spans two stages with smaller legs.
- **A failed meas voided the sweep deck**, and a `<` inside a control `let` was read as a redirection. The deck counts output edges before it measures and uses `lt` and `gt`.
- **Backward steps of up to 1.6 ps at the major carries at ss**, and no output at all ones at ss. The ladder buffer below replaced these legs.
- **The buffer's noise was an upper bound** that held stage6 with predrive and out together, so predrive sat in its high-gain region and its noise reached out amplified (2.34 ps at tt against 0.18 ps counted stage by stage). The detector inputs had the same two-stage bound. Each inverter is now held alone at its own switching point with its load.
- **Minimum-size stages in the clock path.** Stages 3 to 6 had one-fin mains. They now have four fins, the predrive eight and the output 24/28.
- **The trim sweep drove the buffer from two kit INVx2 cells and its trim gates from DC sources.** The stand-in inflated the first stage's weights (bit 0 0.52 ps against 0.35 ps with a copy of the ring's tap). The deck now drives the buffer from a copy of the tap and the trim bits through 1 kOhm and 0.5 fF.
- **The carries with the upper bits set step backward or too far** (-0.32 to +2.23 ps at ss, -1.11 to +1.14 ps at ff), because the upper bits change the lower bits' weights by up to 3.4 times. The ladder buffer below replaced these legs.

- **Binary legs could not be made monotonic.** Every device draws a 15 mV threshold offset whatever its size, so a leg of 128 steps errs by 6 to 9 steps, and legs on different stages change each other's weights. The buffer now trims from an 8-bit R-2R ladder of ideal resistors, whose output drives one control line for each sign. Every leg of one sign takes the same line voltage, so the shift is monotonic in code whatever the mismatch. Over seeds 1 to 5 at ss and ff and seed 1 at tt, every carry steps forward and the largest step is estimated at 0.71 ps (`make outbuf`, schematic).
- **A control line held at vdd for code 0 made the first codes step back.** Between vdd and about 0.72 vdd a partly-on leg's channel charge slows its stage more than its current helps it, and the width moved 0.6 to 1.9 ps backward before it moved forward. Code 0 now sits at 0.66 vdd, and a divider that copies the ladder's code 0 holds the idle line there, so the two signs meet without a step.
- **The trim's sign was the reverse of the logic's.** With t8 high the binary-leg buffer lowered the duty, so in the corrector bench every chopped code ran to a code end in all 45 cases at tt, ss and ff, and at ss six final codes stopped the pin's clock. The ladder buffer raises the duty with t8 high, as the logic and the model expect.
- **The ladder buffer's leg stages are slow at code 0.** The mains of stages 2 to 6 pull up through two fins into the next leg's 40-fin gate, so their rising edges reach only 10 to 16 V/ns at tt, and the noise budget counts the buffer at 1.10, 0.89 and 0.74 ps at tt, ss and ff (model bench of the sign-off run with the corrector, worst of trim codes 256, 255 and 511) against 0.12, 0.17 and 0.08 ps for the binary-leg buffer. This keeps within the plan's share of 1 ps at ss and the jitter row holds, but at tt the buffer is now the second source after the ring.
- **The ladder buffer moved every later cell's threshold draws.** Draws follow the netlist order, and the 52-device buffer drew 36 fewer offsets than the binary-leg buffer, so the detector, pump, filter and bias low-pass of the core drew other offsets at seed 1. The settling run's static phase error moved from 0.27 to 4.83 ps and the model's step error from 1.65 to 9.89 % (loop bench at tt, under make), and at ff the model bench's preset deck found no operating point, so lock_time had no figure. The buffer now ends with 36 spare draws on an open node, and the model bench at ff gave lock_time 2986 ns again (seed 1). The loop and model rows therefore still rest on one realization of seed 1 (pending row seed_realization).

## Duty corrector

- **The swap switches moved the trip point with the swap state.** The clock edge kicked both gate nodes by about 25 mV while the switches recovered them, and each state uses its own switches, so the mean of the two trip points was 5.0 mV (-14.1 and +24.1 mV, tt, seed 1, first version). An 8 fF capacitor on each gate node took it to 0.57 mV.
- **The output latch made a hysteresis.** Its gates loaded the StrongARM's outputs by its held state, so decisions 0.5 mV below a trip point read above after a high output (tt, seed 1). Each StrongARM output now drives an inverter whose input is the same in every reset.
- **Kickback was left on det and ref at the next decision.** A reset at the clock's fall left 0.50 and 0.54 mV (tt, seed 1) against 0.1 mV. The StrongARM now resets once its decision has reached the latch, which leaves 0.020 to 0.026 mV at tt.
- **The latch's operating point sat at its balance**, with q at 0.34 V and qb at 0.33 V, drawing 26 uA, and the run stalled. Every deck that carries the comparator holds the latch with `.ic`.
- **An evaluation pulse timed by an RC stopped the trip run at its reset edge**, because that edge moves with the corner and fell outside the run's time marks. The reset now follows the decision.
- **The corrector bench's operating point failed at ff for most codes**, and 2 ps steps stalled on the source's first edge. The decks shunt every node with 1 GOhm (widths move by 0.01 ps at most at tt) and run at 1 ps at ff.
- **Gmin stepping failed at every code of the sweep** and took two thirds of each run's CPU before source stepping solved the operating point. The decks go from Newton straight to source stepping, and a deck that fails so is repeated with gmin stepping. The bench at tt went from 542 to 282 CPU s with every figure unchanged (corrector bench, tt, seeds 1 to 5).
- **A count of 2.999 pin crossings skipped every measure of a run.** The count is a mean times a length, so it is compared half a crossing below the whole number.
- **The trip search raised on a swap state of the wrong polarity**, so a comparator with both states alike would have crashed the bench instead of failing the duty row. The bench takes each state's measured polarity into the decision table, and the logic's trim then meets it as it would in silicon.

## Detector and divider

- **False fdiv edges at odd S.** The retiming TSPC output drooped while it held high across a pout edge, and the detector saw counts of 2 and 13 in place of 15. fdiv is now a pulse one prescaler cycle long, so its output never holds high across an edge.
- **Reset pulse of 24 ps at ff**, short of the 30 ps that turns both pump switches fully on. Two more inverters and a heavier last stage give 31 ps.
- **phase_ok accepted a 300 ps lead at ss.** The RC delays with one-fin drivers spread about 2.5 times from ff to ss. Three-fin drivers, so that the resistor sets the delay, and separate lead and lag resistors fixed it.
- **The DC operating point fails** with the dynamic TSPC nodes, so every divider and detector bench starts with `uic`.
- **The reset overlap spread 2.5 times from ff to ss** (31 ps at ff, 78 to 89 ps at ss). The reset delay is now a resistor into a long nmos gate, whose capacitance is larger at ff, so the RC part stays nearly flat, and the gate part is shorter. The overlap is 30.4 to 38.7 ps at tt, 30.5 to 40.9 ps at ss and 30.6 to 37.7 ps at ff over five seeds.
- **A tie cell stalled the divider runs** at start-up with a supply step and at ff. The supply ramps over 100 ps and the levels come from kit inverters.
- **The first fdiv period after reset counted 12 in place of 16**, because the counter settles in it. The divider bench judges the periods after it.
- **The divider bench took 600 to 990 CPU s a corner** with the output buffer cell on ck. A 0.8 fF capacitor gives the bench driver the same rising edge as the buffer cell (6.95 ps, and 6.0 against 5.1 ps falling), at half the devices.
- **The doubled wire load moved the lock flag's early edge past 300 ps at ss.** With 0.30 fF on every detector net and Rd1 at 20 kOhm, every detector of the detector bench read a 300 ps lead in phase at ss (edges 300 to 340 ps), and phase_ok_far failed. Rd1 of 15 kOhm puts the edge at 240 to 290 ps at ss and 120 to 140 ps at ff (`make pfd-window`, seed 1).
- **The doubled wire load lengthened the reset overlap** by 3.5 to 6.8 ps at every corner (pump bench, seeds 1 to 5, 38.8 to 47.5 ps at ss). A shorter reset resistor moves ss and ff together, so the ss miss stays open (reset_overlap_ss in the pending list).

## Loop

- **The operating point of the whole loop does not converge.** The loop bench starts in transient with `uic`, the filter nodes at vmid and the preset closed.
- **A ring at its balanced operating point never starts.** With a 5 ps step and no kick, every stage stayed at 0.35 V for the whole run. The ring runs kick one stage node, and the loop starts from `uic`.
- **A 2 ps step made the loop run 57 minutes at tt.** A 5 ps step halved that, but BSIM-CMG then stalled ("timestep too small") on vbn at ff within 6 ns and on vdd at tt after 337 ns. The loop runs at a 4 ps maximum step (62 points a cycle at 4 GHz) and repeats once at 3 ps when the models stall.
- **The loop stalled on ref_in at ff.** The 50 ohm source drove only the detector's input gates and 0.15 fF of wire, a node with a time constant of about 15 fs, and the run stopped at 18 ns with "timestep too small" on ref_in. The bench now gives the reference input 50 fF of pad, ESD and route capacitance (a 2.5 ps time constant), which the run passes.
- **The loop stalled on the trim sign input.** At tt and ss the run stopped 12 ns after release with "timestep too small" on the branch of the DC source on t8. A source tied straight to gates leaves the gate leakage as its branch current, an unknown that BSIM-CMG does not converge. Every logic input of the loop bench is now driven through 1 kOhm, like a logic cell's output, and the tt and ss runs pass at 4 ps.
- **The loop still stalls at ff.** With the logic inputs behind 1 kOhm, the ff run stops with "timestep too small" on bias_en after 30 ns at 4 ps and on rstb after 350 ns at 3 ps. This is open. A 2 ps step would take about 100 minutes at ff, so the split of the loop into a behavioural settling run and ten transistor cycles is the planned way round.
- **A decaying error counted as locked.** The rule of 5 ps from the mean of the last 10 cycles passed the filter zero's tail. A cycle now counts only once its error has varied by less than 1 ps over the two zero time constants before it.
- **Mismatch draws followed the netlist order**, so the core's ring drew other offsets than the ring runs that set vctrl. The core lists its blocks in the ring bench's order, the settling deck takes dummy draws in their place, and the bench compares the draws of both runs.
- **The settling run stalls at steps over 4 ps.** A step that crosses a divider edge or the detector reset lands the detector's small nodes mid-transition, and Newton does not recover (ngspice names ref_in). Breakpoints around the edges cost more points than a plain 4 ps step, so the run stays at 4 ps (2.5 ps at ff), which keeps the loop bench over its CPU budget.
- **The settling run also stalls at 5 to 25 ps with gear, KLU or looser tolerances**, and with gate tunnelling off in a copy of the model; only a 4 ps step ran the settling deck to its end (CPU time of the whole CI run, attempt 2). The step stays, and the settling run is sized at 1.1 times the loop model's lock time plus 30 cycles in place of 1.3 times (attempt 3).
- **The cycles runs' operating point did not converge at ff** at the tightened tolerances (reltol 1e-4), so the loop bench failed there after its settling run had locked (sign-off run, ff, seed 1). The operating point is now found once at the default tolerances, written as an ASCII raw file, and handed to every cycles run as nodesets.
- **The whole transistor loop stopped after one hour** with a missing log: the run helper limited every ngspice run to 3600 s of wall-clock time (1800 s in the divider runs), so a run's result depended on the machine's load. No run is limited by its time now; a deck's length is its stop time over its maximum step, and under sign-off the bench's own time-out applies.
- **Retries at a finer step threw most of a run away.** A BSIM-CMG stall at 4 ps cost about two thirds of the finer run that followed, even within the first 100 ps, and at ff 54 of the ring bench's 71 runs, 26 of the model bench's 29 ring runs and all three cycles runs stalled (sign-off run, ff, seed 1). Those runs start at the step that runs at ff, and a stalled run's log is kept beside the finer one with the time of the stall.
- **One figure held two time steps.** band_overlap at ff compared band 28's high end, run at 4 ps, with band 29's low end, rerun at 2 ps after a stall, so which runs stalled set the figure (1.972). With one first step a corner every band runs at 2 ps at ff and the narrowest overlap is 2.033.
- **The loop bench saw only the pump.** A command bench's netlist holds only the cells that its `cell` key names, so the loop bench lists every cell and the ring bench lists the ring, bias, prescaler and buffer.
- **The model missed the settling run at ss by 25 %** once the quieted ring raised the product there from 0.75 to 0.88 (model_agreement, sign-off run of the merged design, ss, seed 1). The transistor detector and pump give 1.11 times the DC current per unit of phase error and settle 7.5 ps early, while the model took the DC current and no offset, so the faster transistor loop crossed zero a cycle sooner. The loop bench now measures the charge per unit of phase error and the zero-charge point in its cycles runs (the swung run against the ten cycles), and the step model takes both, which gives 3.8 % at ss and 2.1 % at tt on the same runs.
- **The planted pump slip stopped moving gain_product.** With the quieted ring, tt takes code 10, ss code 15 and ff codes 0 and 1. The slip (the MSB switch driven by bit 2) changes nothing at code 15 and below 4, and at tt the calibration moves to code 15 around it, so gain_product stays at 1.38, 0.88 and 1.04 in the fault run while bandwidth_typical goes to 6.14 MHz at tt. The fault stays aimed at gain_product as a listed miss in the pending list, and a model-row fault that the calibration cannot absorb is still to be planted.
- **The pump slip's pending row went stale.** With the bank holds the fault run's gain_product reads 1.98 at ff, so the fault is caught, and the sign-off run failed on its pending row as a miss that no longer missed. The row is removed.

## Gain calibration

- **A calibration of Kvco alone left Icp Kvco at 0.54 of design at ss** (model bench, ss, seed 1), because it trusts a typical pump current, and the pump current follows Iunit, which follows 1/R. The calibration now steps the filter with a known number of pump cycles and counts the prescaler before and after, which measures the product itself.
- **A 64-cycle count resolved only 6 counts of the charge step at ss.** The step is counted over 128 reference cycles.
- **A gain code aimed at one product for every N moved the crossover as 1/N**, 1.29 times from N = 18 to N = 14. The code now aims at 40 uA x 1.0 GHz/V x N/16.
- **A 4 ns charge step moved only 3 counts** at the design point, a third of the product a count. The step of the 5-bit version holds the up current for 8 reference cycles (32 ns), 22 to 28 counts of target.
- **The 256-cycle fdiv final window pushed lock to 2974 to 3034 ns at tt** once the calibration was added to the logic. That version searches on 32-cycle tap windows, and its final window checks fdiv against the tap.
- **The settling deck stalled at a 4 ps step after 168 ns at tt** once the detector, pump and filter gained their forcing and join devices (5-bit version). Those runs start at 3 ps.
- **A step centred on vmid read Kvco up to 10 % away from the lock point**, because Kvco rises with vctrl and the loop locks up to half a band from vmid (1.484 GHz/V from the counts against 1.347 at the lock point, tt, N = 16, 5-bit version). That version carries the rise to the lock point by 3/16 of a count for each count that the frequency at vmid lies off 64 N, which moved the product at tt from 0.770 to 0.852 of design.
- **N = 14 and 15 at ss ended on range 1 at code 31**, where range 1's copy is too small for the slow ring (5-bit version). That version's band search tries band 0 of the next range for a pick in the top six bands, which put them on range 2 at codes 14 and 17.

## Logic and model

- **The divider stayed in reset while the search counted fdiv**, so no count could end. The swallow counter now leaves reset 8 cycles before the first count.
- **A ring too slow for the end band locked at 0.575 V without err_band** (logic bench case ring_slow, model at half speed). The final window on band 31 of range 3 read 252 of 256 and could not step up. An end band of the end range that is still more than half a spacing off now sets err_band.
- **The model's pump had no compliance**, so a loop forced far off its band still locked once vctrl reached 0.6 V (logic bench case slip). The model's sources now fall to zero 30 mV beyond the plan's compliance of 0.25 to 0.55 V, and the slip case forces a band that stays 2 % short where the up current has gone.
- **A pump deck of the noise budget broke** when the pump cell gained its drive port. The budget builds the pump instance from the cell's own port list.
- **The band search took seven 32-cycle windows at ff**, and the model locked N = 15 at 2882 ns against the 3000 ns limit (model bench, ff, seed 1). A count there is worth about 2.5 bands against the 1.5 that the jump takes from the typical seeds, so the search stepped one band a window for five windows. The first step window now re-jumps once along the line through its count and the range window's when it is 2 or more counts off, which puts the worst N at ff at 2534 ns (the same model parameters).
- **The first re-jump clamped at band 31 measured the same band again** at ss (N = 17, 2610 ns in place of 2346 ns), because the line pointed past the end of the bank. A re-jump that lands on the band it starts from is now a plain step, which moves to the next range at the end band.
- **The cycles runs' operating point failed at ss** after the pump gained its preset switches (sign-off run, ss, seed 1): the tightened tolerances did not converge even from the nodesets of the default-tolerance point, so the loop bench stopped and its ss rows had no value. A run whose operating point fails is now repeated with that point held by `.ic`, and the bench prints which start its cycles runs took.
- **Counts during the drive phase.** The search counted while the preset buffer drove the filter, so a model with that drive level picked one band low at 14 of 51 ring scales. Band windows now wait for 80 cycles of the tie.
- **A one-band final move.** A first count of exactly 32 sent the search to the final window 1.9 bands off, which moved one band and ended a band off (case refine_up_2). The final window now moves by its whole count error.
- **The tie's speed was taken from a cell comment** (60 ns). In the core the tie settles with 129 ns, so 48 cycles of wait left the band windows about 12 mV off. The wait is 80 cycles and the model's tie has 130 ns.
- **A slow watchdog.** It needed 8 fdiv cycles and a synchroniser, and vctrl fell 51 mV after the reference stopped. It now samples both reference edges on fdiv and holds the detector within three divider cycles.
- **No error without a reference at power-on.** The watchdog was reset with the held divider. A second path, reset by rst_n alone and clocked by the ring's tap divided by 16, now sets err.
- **The ring's frequency periods alternate by 0.6 ps** with the prescaler's phase, so the noise budget's sensitivity windows with an odd count of periods read it as drift. The windows are cut to whole pairs.
- **The noise budget's held-point runs were silently wrong** when an operating point did not solve (one point at 4e8 times the median, 1078 ps of jitter with no error). Any point over 100 times the node's median in power now fails, and the run repeats at other pivot thresholds.
- **Edge stages split into their own decks drew the first stage's offsets.** A draw sink goes ahead of each instance.
- **"Trouble with node ref_in" at ff is not at ref_in.** The settling deck at ff stops at the same time with the reference lines moved, at another node, because the node that ngspice names follows the deck's order. No source shape or tolerance ran the deck at 4 ps.

## Logic flow

- **The band search's secant divide missed the reference period at the slow corner** (-0.49 ns, OpenROAD flow, slow Liberty with the 5 % derate, and repair stalled at -0.53 ns). The full 12 by 8 bit divide set the longest path. The quotient now has six bits and is held at 32, because a larger move clamps to the same end of the bank. An Icarus test compares it with the full divide over every numerator and divisor, and the slow setup slack is now positive.
- **The detailed router takes most of the flow's CPU.** Its first pass leaves 579 to 679 violations on the 40 um block (M2 end-of-line keep-outs), and it takes about 8 of the flow's 12 CPU minutes. Utilisations of 45 %, 55 % and 30 % all routed clean, and 55 % took more router CPU (882 against 709 CPU s for the whole bench). A global-route layer adjustment of 0.5 gave 572 violations at the first pass and no saving.
- **The first layout plot was white**, because the flow's GDS carries layer 235/0 over the whole die. The plot draws the die outline on a layer of its own and leaves that layer out.
