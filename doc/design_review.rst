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
       resistor is the fallback.
     - Bias and ring run once at tt, ss and ff outside CI (results in the README).
       The gain_product row of the model bench is *to come*.
   * - 2
     - One count of fdiv in a 32-cycle window is 125 MHz at the ring, more than a band
       spacing, so a band 125 MHz low is accepted and vctrl must pass 0.55 V.
     - blocks lock_time
     - 32-cycle windows for range, jump and steps, then one 256-cycle window that moves
       the band by one if it reads more than half a spacing off.
     - Logic bench case with the target midway between bands, and the model's lock_time
       row, *to come* with the logic.
   * - 3
     - A loop one band off reads 32 or 33 counts a window, so a frequency-based lock
       detector declares lock while the loop slips a cycle every 200 ns.
     - wrong lock output
     - Lock is judged by phase (phase_ok from the detector), with frequency windows of
       128 cycles used only to drop lock.
     - phase_ok is built in the pfd cell. The logic bench case with a slipping loop is
       *to come*.
   * - 4
     - When ref_in stops, lock stays high, DN stays set and vctrl collapses within 7 ns.
     - wrong lock output, vctrl lost
     - A watchdog clocked by fdiv sets err_ref after 8 fdiv cycles, clears lock and holds
       the detector in reset.
     - Logic bench case with the reference stopped, *to come*.
   * - 5
     - From power-on, C2 charges through R2 (199 ns at ss) and a bias mirror cannot
       bring the filter to vmid before the first counts.
     - costs lock time, wrong band
     - Preset switches on both filter capacitors, driven by a buffer of at least 100 uA,
       with the detector held in reset and calibration delayed by 64 cycles.
     - The pump's preset buffer run (source 117 uA and sink 124 uA at ss, C2 within 5 mV
       of vmid in 146 ns from 0 V). The loop bench starts from the preset at every
       corner. The model's lock_time row is *to come*.
   * - 6
     - A chopped comparator stops the trim inside its own offset, and with a small
       offset the code toggles forever.
     - blocks duty
     - Two codes, stepped on unswapped and swapped decisions, applied alternately, with
       their mean loaded after four reversals each.
     - Logic bench cases with offsets of 0, half a step, 20 and 35 mV, and the duty row
       under mismatch, *to come*.
   * - 7
     - Binary legs on one stage cannot give 1 ps steps at ss and the span at ff.
     - blocks trim_step, trim_span
     - A sign and binary magnitude bits, with the legs spread over three stages.
     - The buffer's code sweep at ss and ff outside CI. The trim_step and trim_span rows
       of the dcc bench are *to come*.
   * - 8
     - A 0.6 mW ring gives 2.5 to 5 ps of jitter from the ring alone at ss.
     - blocks jitter
     - The ring gets about 3 mW.
     - Ring power in the ring bench at every corner. The jitter row is *to come*.
   * - 9
     - 32 bands cannot cover the corner spread with a third of overlap.
     - blocks band_overlap
     - A 2-bit range DAC takes the corner spread, and the bands of one range take the
       output range.
     - The ring bench rows ring_low, ring_high and band_overlap at tt, ss and ff. The
       crossings run is *to come*.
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
     - The dcc bench with the real code ends is *to come* and is listed as pending.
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
     - Both are listed as pending. The prescaler's highest toggle frequency was measured
       at each corner.
