Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below was worked through a concrete case and
the plan was changed. The table gives the failing case, its severity, the fix, and the
run or test that covers it. A run that does not exist yet is marked *to come*.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Pump current from a beta multiplier (1/(beta R^2)) times an oscillator gain of
       beta/C gives Icp Kvco as 1/(R^2 C): 0.60 of design at ss and 1.84 at ff, outside
       0.707 to 1.414.
     - blocks gain_product
     - The beta multiplier also sets the ring's control transconductance (constant gm)
       and range current, so Icp Kvco falls no faster than 1/R. A switched-capacitor
       resistor is the fallback. This law did not hold on transistors, and a calibrated
       pump gain code replaced it (finding 11).
     - The gain_product row of the model bench at tt, ss and ff.
   * - 2
     - One count of fdiv in a 32-cycle window is 125 MHz at the ring, more than a band
       spacing, so a band 125 MHz low is accepted and vctrl must pass 0.55 V.
     - blocks lock_time
     - 32-cycle windows for range, jump and steps, then one 256-cycle window that moves
       the band by one if it reads more than half a spacing off.
     - Logic bench case midway (the ring scaled so that N fref falls midway between two
       bands), the band assertion on vctrl at lock in every model run, and row lock_time of
       the model bench at tt, ss and ff over N = 14 to 18.
   * - 3
     - A loop one band off reads 32 or 33 counts a window, so a frequency-based lock
       detector declares lock while the loop slips a cycle every 200 ns.
     - wrong lock output
     - Lock is judged by phase (phase_ok from the detector), with frequency windows of
       128 cycles used only to drop lock.
     - phase_ok is built in the pfd cell (rows phase_ok_far and phase_ok_near). Logic bench
       case slip (a band forced 2 % short at the pump's compliance limit must never lock),
       and the planted fault logic_lock_slip.
   * - 4
     - When ref_in stops, lock stays high, DN stays set and vctrl collapses within 7 ns.
     - wrong lock output, vctrl lost
     - A watchdog clocked by fdiv sets err_ref after 8 fdiv cycles, clears lock and holds
       the detector in reset.
     - Logic bench case ref_stop (err_ref, lock and pfd_en low with no reference edge, vctrl
       held, relock when the reference returns).
   * - 5
     - From power-on, C2 charges through R2 (199 ns at ss) and a bias mirror cannot
       bring the filter to vmid before the first counts.
     - costs lock time, wrong band
     - Preset switches on both filter capacitors, driven by a buffer of at least 100 uA,
       with the detector held in reset and calibration delayed by 64 cycles.
     - The pump's preset buffer run (source 117 uA and sink 124 uA at ss, C2 within 5 mV
       of vmid in 146 ns from 0 V), the power-on preset deck (``make preset``), the loop
       bench's start from the preset at every corner, and row lock_time of the model bench.
   * - 6
     - A chopped comparator stops the trim inside its own offset, and with a small
       offset the code toggles forever.
     - blocks duty
     - Two codes, stepped on unswapped and swapped decisions, applied alternately, with
       their mean loaded after four reversals each.
     - Logic bench cases with offsets of 0, half a step, 20 and 35 mV and the trim assertion
       (trim_done only after four reversals of each code). Row duty of the dcc bench at tt,
       ss and ff over five seeds, where the logic's trim runs in Icarus on decisions from
       the comparator's trip points in both swap states, and the planted fault
       cmp_swap_same.
   * - 7
     - Binary legs on one stage cannot give 1 ps steps at ss and the span at ff.
     - blocks trim_step, trim_span
     - A sign and binary magnitude bits, with the legs spread over three stages. Binary
       legs then proved non-monotonic under mismatch, because every device draws the same
       offset whatever its size, so the magnitude drives an R-2R ladder of ideal resistors
       whose voltage sets every leg of one sign.
     - Rows trim_step and trim_span of the dcc bench at tt, ss and ff over five seeds, and
       the buffer's code sweep (``make outbuf``).
   * - 8
     - A 0.6 mW ring gives 2.5 to 5 ps of jitter from the ring alone at ss.
     - blocks jitter
     - The ring gets about 3 mW.
     - Ring power in the ring bench at every corner, and the jitter row of the model
       bench's noise budget at tt, ss and ff, which is still missed (record "Integrated
       jitter").
   * - 9
     - 32 bands cannot cover the corner spread with a third of overlap.
     - blocks band_overlap
     - A 2-bit range DAC takes the corner spread, and the bands of one range take the
       output range.
     - The ring bench rows ring_low, ring_high and band_overlap at tt, ss and ff, the
       corners that the benches run. The ring does not cover the output range at 125 C with
       ff transistors (N = 17 and 18 fail) or at tt, 0.7 V (no overlap between ranges 1 and
       2 around 4.0 GHz), pending row crossings.
   * - 10
     - The transistor loop takes 20 to 25 minutes a corner, and the whole CI run exceeds
       its 30-minute aim.
     - costs the CI aim
     - Benches measure only what they need, and the loop is split at a corner that needs
       more than 30 minutes.
     - CPU times per bench are recorded in the README.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix or reason
     - Covered by
   * - 1
     - phase_ok sampled only UP or DN on a delayed reference, so a feedback edge that
       leads the reference by any amount read as in phase.
     - The pfd cell samples (UP or DN) on the delayed reference and DN, delayed, on the
       undelayed reference edge. phase_ok is high only when both samples are low.
     - The pfd bench in CI (rows phase_ok_far and phase_ok_near of the project's own
       configuration) at tt, ss and ff.
   * - 2
     - With seven magnitude bits, one of the two chopped trim codes runs into the end of
       the code range once the comparator offset passes about 8 mV.
     - The output buffer has a sign and eight magnitude bits, aimed at a span of
       +/-55 ps at ff, which covers the duty error and a three-sigma offset.
     - The dcc bench runs the logic's trim with the real code ends (plus or minus 255) on
       each seed's comparator trip points and prints each chopped code's distance to its
       end at 3.5 GHz with 40 and 60 % input.
   * - 3
     - A band calibrated at one temperature can leave the control window when the die
       warms or cools with the codes frozen.
     - No row covers drift yet.
     - Listed as pending until a ring row calibrates at one temperature end and sweeps to
       the other.
   * - 4
     - Calibration waits forever for a count if fdiv stops, and the seed table can drive
       the divider far above its tested 4.7 GHz at ff.
     - The logic must time out a missing count and set err_band. The divider bench must
       reach the highest seed frequency.
     - The divider bench counts N = 14 to 18 at the highest frequency that the seed table
       gives at each corner, from a transistor ring run at the seed codes (row
       divider_count). Logic bench case fdiv_stop (fdiv stopped during a count, err_band
       after the timeout, preset kept closed).

Review of the first loop
------------------------

The first transistor loop was reviewed once it locked at tt, by reading its cells, benches
and waveforms and by short runs at ss outside CI. Each finding was worked through a
concrete case, and the plan was changed where the case held.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Icp Kvco was 0.31 of tt at ss and 1.68 at ff at the locked band, and neither a pump
       that copies I_sum nor a constant-gm pair brings it inside 2:1.
     - blocks gain_product, bandwidth_low
     - The pump copies the ring's range DAC with legs switched by the same range bits, the
       ring is starved harder (gamma 0.75 to 0.77 at the range each corner picks), and a
       4-bit pump gain code set by calibration takes what is left. The calibration measures
       the product itself with a charge step (case 5 below).
     - Rows gain_product, bandwidth_typical, bandwidth_low, bandwidth_high and peaking of the
       model bench at tt, ss and ff over N = 14, 16 and 18. Attempts 1 to 3 in the gain
       product record. The planted fault pump_msb_switch.
   * - 12
     - Six seeds of 15 mV offsets at ss parted Iup and Idn from 0.97 to 1.89, and the reset
       overlap of 78 to 89 ps at ss turned that into 71 ps of offset.
     - blocks pump_offset, static_phase_error
     - An amplifier sets the pmos source so that the idle node draws no net current while
       it is held at cpout, the mirrors carry source resistors, and the reset delay is an RC
       on a long gate, which holds the overlap near 30 to 41 ps from ff to ss.
     - Row pump_offset of the pump bench, worst of five seeds at 0.30, 0.40 and 0.50 V at
       tt, ss and ff.
   * - 13
     - At ss Iup fell to 15.6 uA against Idn 18.5 uA at 0.50 V.
     - static_phase_error at ss
     - As finding 12.
     - Row pump_offset at 0.50 V, where the worst case of every corner lies.
   * - 14
     - Phase error and spur were printed for a loop that had not locked, and the lock rule
       passed the filter zero's decaying tail.
     - false pass of static_phase_error, ref_spur
     - A cycle counts as locked once its error has varied by less than 1 ps over the two
       zero time constants before it. Phase error and spur are printed only for a locked
       loop, and the loop bench fails otherwise.
     - Measurement tests with a loop swinging by 150 ps and with a zero tail, and the loop
       bench's rows.
   * - 15
     - No device carried a threshold offset, so every row was a nominal figure.
     - every row that matching sets
     - Every transistor carries delvtrand drawn by agauss with sigma vtsigma, seeded by the
       run's seed. Note that ngspice draws in netlist order, so the loop's core lists the
       ring first, as the ring runs do.
     - The pump bench over five seeds, every other bench at the run's seed, which it prints.
   * - 16
     - At ss the ring needed the top range code, which left nothing for ss at -40 C.
     - ring_high at the slow-cold crossing
     - The ring was re-sized (stronger inverters against the starving mirrors, a gate-load
       bank and a re-weighted DAC), so ss picks range 2 and ss at -40 C range 1.
     - The ring bench at ss and -40 C, outside CI (results in the README).
   * - 17
     - The whole transistor loop took 43 to 51 CPU minutes a corner and stalled at ff on
       logic inputs.
     - blocks lock at every corner, costs CI
     - The loop bench is split into a settling run and ten transistor cycles, and its logic
       inputs come from kit cells.
     - Rows lock, lock_count, lock_correction and the phase error rows at every corner; CPU
       per bench in the README.
   * - 18
     - The bias start-up was never shown, so a bias stuck at zero current would pass.
     - no lock from power-on
     - A start-up deck ramps the supply from 0 V with every node at zero.
     - Rows bias_start_time and bias_start_current at tt, ss and ff.
   * - 19
     - -90 dBc at tt was 7 uV of ripple, below what the solver resolves, from a run without
       mismatch.
     - margin overstated
     - The spur comes from the cycles run at the named seed with tightened tolerances, and
       the bench prints the ripple with it.
     - Row ref_spur and the printed ripple.

Cases met while closing the loop
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix or reason
     - Covered by
   * - 5
     - A calibration that measures Kvco alone and trusts a typical pump current left Icp
       Kvco at 0.54 of design at ss (model bench, ss, seed 1), because the pump current
       follows Iunit, which follows 1/R, and the beta multiplier's offset sensitivity ruled
       out a reference flat over corners.
     - The calibration steps the filter from the low preset level with the pump held on for
       8 reference cycles and counts the prescaler before and after, which measures Icp
       Kvco over the filter capacitance. Only the capacitor spread of 15 % is left, and the
       code aims at 40 uA x 1.0 GHz/V x N/16, so the crossover holds over N.
     - Row gain_product of the model bench at tt, ss and ff; calibration tests with known
       answers.
   * - 6
     - The beta multiplier gave Iunit = 2.3 uA against 10 uA at tt, seed 1, because its
       resistor carried 74 mV against a 21 mV sigma of the pair's offset difference.
     - A threshold-referenced bias puts about 0.34 V across its resistor. Iunit then
       follows 1/R over corners (0.75 of tt at ss, 1.32 at ff), which case 5 takes up.
     - Rows bias_start_time and bias_start_current; Iunit within 12 % over seeds 1 to 5 in
       the start-up deck.
   * - 7
     - The operating point of the cycles runs on the transistor core did not converge at ff
       at the tolerances that resolve the spur (reltol 1e-4), so the loop bench failed
       there after its settling run had locked (sign-off run of the previous version, ff,
       seed 1).
     - The operating point is found once at the default tolerances, written as an ASCII
       raw file and handed to every cycles run as nodesets.
     - Rows lock_count, lock_correction, static_phase_error_cycles and ref_spur at ff;
       tests of the raw-file reader with a known point and garbled files.
   * - 8
     - The preset buffer holds vctrl 57 to 60 mV above vmid in the core at seed 1 (0.503 V
       at ff, past the control window), so the loop starts up to 132 MHz off and settles
       1.4 to 1.8 times longer than from an exact preset. With the logic, the band search
       then counts at that level and picks a band about one low, and the model locked
       N = 14 and 15 at 0.504 and 0.507 V (model bench, tt, seed 1).
     - The preset has two phases. The buffer drives the filter for the first 128 reference
       cycles, then turns off while switches tie the filter to vmid, whose diode sinks any
       current and whose pmos sources 1.5 Iunit. The final count of the search waits until
       the tie has held for 64 cycles, so the band is picked at vmid.
     - The settling run's preset level (settle_preset_v against vmid) at every corner, the
       band assertion of the model bench over N = 14 to 18, and the power-on preset deck
       (``make preset``).
   * - 9
     - The band search reached the final window on band 31 of range 3 with a ring too slow
       for the target, read 252 of 256, could not step up and finished without an error,
       so the loop locked at 0.575 V (logic bench case ring_slow, model at half speed).
     - A final window on an end band of the end range that is still more than half a
       spacing off sets err_band.
     - Logic bench case ring_slow.
   * - 10
     - The noise budget puts 10.5 ps of the 11.9 ps at tt on the bias lines (model bench,
       tt, seed 1, N = 14), because vbn sets the whole range current and, in the budget's
       referral, moves the frequency about ten times as much as vctrl, and neither vbn nor
       vmid is filtered at the ring.
     - The cell bfilt puts 1 MOhm and 10 pF on vbn and vmid at the ring, bypassed while
       the preset is closed (finding 26 of the next review).
     - Row jitter and the record "Integrated jitter".
   * - 11
     - In the settling runs the filter takes 1.22 times the pump's DC current per
       picosecond of phase error at tt and 1.15 times at ff (loop bench, seed 1), so the
       real-number model, which uses the DC current, answers the 50 ps step more slowly
       (step_error_pct 12.3, 5.9 and 18.1 % at tt, ss and ff, sign-off run), and the loop's bandwidth
       lies about that much
       above the linear model's 5.27 MHz at tt.
     - The loop bench's step model takes the charge per unit of phase error and the
       zero-charge point that the cycles runs measure on the transistor core. The model
       bench and the charge-step calibration still use the DC current and stay open.
     - Row model_agreement at every corner and the own pending row pump_pulse_gain.

Review of the logic, the model and every corner
-----------------------------------------------

The loop, the logic and the model were reviewed once they met 27 of 36 rows at tt, ss and
ff, by reading the cells, benches, logic and budget, by a logic-bench sweep with the model
changed, by the noise budget split by device group, and by short runs of the settling deck.
The plan was revised after it, and the revised plan was reviewed again (findings 29 to 34).
Findings 30 to 32 belong to the logic's gain calibration, which is not built yet, and stay
open with it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The band search counted while the preset buffer drove the filter, 53 to 60 mV above
       vmid at seed 1. With that level in the model, a sweep of ring scale from 0.90 to 1.10
       picked one band low at 14 of 51 scales.
     - wrong band, lock_time
     - The search starts when the filter is tied to vmid, and the band windows wait 80
       cycles of the tie (its time constant in the core is 129 ns). The model drives the
       filter to the core's level with drive high (0.4898 V against vmid 0.4331 V at tt).
     - Logic bench case band_sweep (51 scales, the nearest band or either band within 0.1 of
       a spacing of the midpoint), row lock_time at tt, ss and ff.
   * - 21
     - No case exercised the refinement. A 32-cycle count of exactly 32 sent the search to
       the final window 1.9 bands off, which then moved only one band.
     - band search can regress unseen
     - The final window moves the band by its whole count error. Four cases place the
       target two to four bands from the seed, 0.2 to 0.85 of a spacing from a band.
     - Logic bench cases refine_up_2, refine_up_4, refine_down_3, refine_down_4, and the
       planted fault logic_final_move (3 failures).
   * - 22
     - vctrl fell 51 mV when the reference stopped, because the watchdog took 8 fdiv cycles
       and a synchroniser.
     - vctrl lost, longer relock
     - The watchdog samples both reference edges on the falling fdiv edge and holds the
       detector on the next rising edge.
     - Logic bench case ref_stop: held after 2 fdiv cycles, a drop of 8.6 mV against the
       25.7 mV of three divider cycles of DN.
   * - 23, 34
     - With no reference from power-on, the watchdog stayed in reset and err stayed low.
     - wrong error output
     - A second watchdog path, reset by rst_n alone and clocked by the ring's tap divided
       by 16 (logic input tap_slow), runs while the divider is held. The transistor core
       has no such output yet, so only the model drives it.
     - Reset test case without a reference (err must end high); the core's output is
       listed in signoff/pending as tap_slow_output.
   * - 24
     - The cycles runs start at the settling run's phase error, so static_phase_error_cycles
       repeats that figure.
     - margin reading
     - The loop bench prints the drift over the ten cycles beside it.
     - Loop bench figure cycles_spe_drift_ps, README.
   * - 25
     - The budget referred every control device to vctrl through vsn, which overstated the
       mirror diodes by 2.5 times, and measured every N at the N = 16 band.
     - jitter figure off
     - Each device group is referred through the ring's measured sensitivity to its own node
       (sum, vsn, vbn, vmid, vctrl), and each N is measured at its own band.
     - Known-answer tests of the referral in tests/test_noise.py, the jitter row.
   * - 26
     - Bias lines 10.5 ps, the ring's reference branch (mirror ratio 17) 5.1 ps, and a
       buffer with minimum-size stages.
     - blocks jitter
     - The cell bfilt (1 MOhm and 10 pF on vbn and vmid, bypassed with the preset), a ring
       with a mirror ratio of 2.2 and stages of twice the size, a buffer with no minimum
       stage, counted stage by stage.
     - Row jitter at tt, ss and ff and the phase noise by source.
   * - 27, 33
     - The settling runs were about 940,000 of the loop bench's million points, and the
       whole CI run took 156 to 236 CPU minutes.
     - CI on 2 cores
     - The settling run ends once the lock rule holds, the cycles runs are two, side by side
       with the settling run. Runs that stalled at ff start at the step that runs there
       (ring runs at 2 ps, the cycles runs at 2 ps, the divider's 3.3 GHz cases at 100 steps
       a cycle), and the ring's range and band 0 runs stop from the runs before them. The
       noise budget solves each held point of the ring once and sweeps its switching points
       in 40 uV steps, because the two circuit faults run the model bench again at every
       corner. With the logic flow and its layout fault (about 23 CPU minutes) the CI run
       took 171.3 CPU minutes.
     - The CI run's own CPU time (printed by .ci/run), the record "CPU time of the whole CI
       run", attempts 4 to 7.
   * - 28
     - At ss every N needs the top gain code.
     - gain_product margin
     - Open until the 5-bit gain code of the logic's calibration. Re-weighting the pump's
       copy legs cannot give a spare step at both ends, because a larger range 1 leg pushes
       ff below code 0. A version whose band search tries the next range for a pick in the
       top bands kept codes 14 to 18 at ss and 3 to 4 at ff (record "Gain calibration by the
       logic", attempt 3).
     - Row gain_product, codes per corner and N on the model bench.
   * - 29
     - The bias low-pass capacitors charged through the bias alone, in 0.5 to 1.5 us.
     - lock_time, bias start
     - A pull-up on each filtered line while boost is high (the first 64 cycles of the drive
       phase). vmid has a clamp against the bias's own vmid that stops about 45 mV below it,
       so it gives 74 to 184 uA at 0.2 V and cannot overshoot, and its line has 5 pF. vbn
       keeps its follower (51 to 130 uA at 0.2 V).
     - Start-up deck (rows bias_start_time and bias_start_current, settling of each line
       after boost), make bias-loop, benches/aid/bfilt_pullup.sp.
   * - 30, 31, 32
     - The charge step drives cpout past compliance, a one-sided step is biased, and the
       lock-time budget did not add up.
     - gain_product, lock_time
     - Open. A version with the join switch (at most 886 Ohm at ss), the centred step counted
       on the ring's tap over 64 cycles with T of 8 reference cycles, and the 5-bit code ran
       through the model bench with lock within 2.5 us, but the pump's gain legs give about
       half the law's step above code 16, so its calibrated gain fell to 0.77 of design at tt.
       With the rise carried to the lock point and cascoded legs it reached 0.852, because
       the legs' own threshold draws miss the law by 21 to 37 % at seed 1.
     - signoff/pending row gain_calibration, record "Gain calibration by the logic".

Review of the quieted ring
--------------------------

The quieted ring, the bias low-pass, the reworked buffer, the noise budget and the gain
calibration's versions were reviewed once the jitter row was met at tt, ss and ff, by
reading the cells, the budget and the attempt records, by short decks of the bias, ring and
low-pass at tt and ss with and without the decks' shunt, by the budget's weighting function
on a two-stack case, and by a fresh-clone CI run on an otherwise idle machine.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The drop across each 1 MOhm of the bias low-pass was 1.6 to 2.0 mV with
       ``.options rshunt=1e9`` and 0.01 to 0.06 mV without it (range 1, band 16, vctrl
       0.4 V, seed 1, tt and ss). The option also loads the devices' internal drain nodes,
       four on each filtered line, so the drop came from the decks, not from gate current.
     - every deck with the low-pass ran the ring about 1 % slow
     - No global shunt in any deck that carries the low-pass (the ring, bypass, pull-up,
       bias-loop and ring input decks, the noise budget's ring runs and the loop bench's
       core). Nodes that need a shunt to solve take their own 1 GOhm resistors, none on the
       low-pass or its lines.
     - The ring bench's balance line (drop and current of each line), ``make bypass`` at
       tt, ss and ff, ring rows at tt, ss and ff, ``make ring-cold``, the unit test that no
       deck with the low-pass sets a global shunt and that the core's and the budget's own
       shunts leave the low-pass alone.
   * - 36
     - Six phases with w = 0.1, 1, 0.1, -0.1, -1, -0.1 and 1e-16 A^2/Hz on each stack at its
       own edge gave about 1e-50 with both stacks weighted together, against 8e-18 added in
       power, because the pull-up and pull-down stacks conduct where the sensitivity has
       opposite signs.
     - jitter method
     - Each stage's pull-up and pull-down stacks are held on ports of their own, each
       stack's flicker is weighted by its own sensitivity, and the stacks are added in
       power.
     - The two-stack known-answer test in the budget's unit tests, the jitter row at tt, ss
       and ff.
   * - 37
     - A switched-off bank capacitor's bottom plate had no path but its off switch, swung
       below ground with the stage node and leaked through the switch in reverse (a band at
       tt moved 443 ppm over 24 ns).
     - band frequency and noise at the temperature ends
     - A one-fin follower on each bit, gated by the bit, and a one-fin diode from it to each
       plate hold a plate's lowest point about two thresholds below vdd, and conduct only
       there, so an off capacitor stays within 0.01 fF of a floating one (the same band
       moved 155 ppm).
     - Ring rows at tt, ss and ff, ``make ring-cold``, the ring cell's unit test of each
       plate's switch and hold, the loop bench's cycles runs. Coverage at the crossings
       stands under finding 9.
   * - 37, start-up
     - The vmid line's settling after boost was shown at seed 1 only, while the clamp stops
       9 to 106 mV below vmid over 24 draws at ss.
     - bias start, lock_time
     - Seeds 1 to 5 settle within 1 mV before the drive phase ends at tt, ss and ff. Seeds
       13, 15, 19, 20 and 24 of 1 to 24 at ss, and 15 and 19 at tt, do not, which stays
       open.
     - ``make bias-seeds`` (``SEEDS=1-24`` for the wider run), pending row
       bias_filter_settling.
   * - 38
     - The ring's tap inverter (4 and 3 fins), the prescaler's first TSPC stages and the
       detector's flip-flops were counted nowhere, the buffer ran at trim code 0 only, and
       the pin carried a bare 20 fF.
     - jitter figure
     - Every stage in the clock path is counted stage by stage, the tap inverter is sized
       for the budget, and the buffer runs at the ends of its trim codes into a kit
       BUFx16f_ASAP7_75t_L input with 20 fF of wire.
     - The jitter row at tt, ss and ff, and the budget's rows by source.
   * - 39
     - Each binary leg of the pump's gain DAC is one instance with one threshold draw, so the
       code is not monotonic.
     - blocks the logic's gain calibration
     - Covered by the gain calibration's own work, with a thermometer DAC of identical
       units.
     - Pending row gain_calibration.
   * - 40
     - The project's record gave 239 to 269 CPU minutes for CI, taken while other
       simulations shared the machine, against 67.6 CPU minutes on an idle machine.
     - ci_cpu_budget read as missed
     - CPU is measured in a fresh clone with nothing else running, and the record says what
       else ran.
     - The CI run's own CPU time (printed by .ci/run), the record "CPU time of the whole CI
       run".
   * - 41
     - The corners pair ff with -40 C and ss with 125 C, so no make target runs a hot ring
       with tt or ff transistors.
     - blocks coverage at 125 C
     - Not fixed.
     - Finding 9, pending row crossings.
