Design review
=============

The plan was reviewed before design work by reading it against the requirements, and the
findings below were checked by hand calculation. A second reading of the plan added cases 10
and 11. A second round (cases 12 to 20) followed the first whole-chip runs. Each row names the
run that covers it. Severity is that of the failing case before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A static gate on a flying-anode stage (2 and 4) either conducts backwards by hundreds
       of uA in the blocking half or never conducts forward.
     - high
     - Stages 2 and 4 couple the gate to their own anode through a MIM bias capacitor and take
       the DC offset through res_high_po. Stages 1 and 3 take a static gate from a
       diode-connected replica, so the bias follows the threshold over corners.
     - pump_leak.reverse_pct at fast (row pump_reverse); rectify.vout at every corner
   * - 2
     - A fixed envelope attenuation cannot give a 40 mV swing at 0.7 V and stay inside the
       rail at 3 V.
     - high
     - Compressive attenuation in the envelope detector.
     - ask10 at vpk 0.7, 1.4 and 3.0 at every corner
   * - 3
     - With Q = 30, a plain slow average makes DEMOD rise about 0.8 us late after a REQA pause.
     - high
     - AVG is the average of a fast-attack peak hold and valley hold of ENV.
     - ask100.lag_us and ask10.lag_us at every corner
   * - 4
     - With an idle carrier ENV settles on AVG and the comparator offset decides DEMOD; the
       ASK benches have no mismatch.
     - medium
     - AVG is held a fixed spacing below the peak hold (see case 10).
     - demod_mm.missed and demod_mm.extra over 30 samples; cmp_offset.offset_mv
   * - 5
     - Blocks draw more than budgeted with the carrier on, and the chip lowers the amplitude at
       LA, so the slow rail and the PCE bound fall.
     - high
     - Pump sized at a loaded 0.65 V, 15 kOhm output resistance, tank tuned with the chip's
       nominal input capacitance.
     - rectify.vout at every corner, rectify.pce_pct at tt, rectify.vin_peak
   * - 6
     - Seven REQA pauses at 0.7 V drive pull a 500 pF rail to about 0.87 V at slow.
     - high
     - Storage of 1 nF or more, every block working down to 0.9 V.
     - ask100.vdd_min at every corner (row ask100_rail)
   * - 7
     - LM on stalls the pump; toggling at 847.5 kHz pulls the slow rail to about 0.85 V.
     - medium
     - The loadmod resistor is chosen from a 0.7 V run at slow with LM toggling.
     - backscatter.vdd_min at slow (row backscatter_rail); backscatter.depth_pct recorded
   * - 8
     - Settling AVG from cold makes each ask10 run about 10 minutes.
     - medium
     - Decks preset the storage capacitor, ENV and the holds.
     - run times of ask10 and ask100 in the README
   * - 9
     - A 5 mA clamp budget was far above need.
     - low
     - Clamp sized for 2 mA at 1.95 V at slow.
     - overdrive.vdd_max at every corner; clamp_loop.pm_deg at both shunt currents
   * - 10
     - A permanent AVG offset toward the valley uses up the low-side margin of a 10% dip at
       0.7 V: about 10 mV remains against a 3-sigma comparator trip of 11.5 to 14 mV.
     - high
     - The offset is a fixed minimum spacing of about 14 mV below the peak hold, not a shift,
       so AVG returns to mid-level once the valley hold has captured a dip.
     - demod_mm over 30 samples; ask10 at vpk 0.7 at every corner
   * - 11
     - At slow, a Type B start of frame (10 ETU at 0.9 of the amplitude) lowers the pump's
       open-circuit output by about 0.26 V and can pull a 1.05 V rail under the blocks' 0.9 V
       floor; ask10 did not print the rail.
     - high
     - The pump is designed for a slow rail well above 1.15 V at 0.7 V drive, and ask10 prints
       its lowest rail, held to 0.9 V.
     - ask10.vdd_min at every corner (row ask10_rail); rectify.vout at slow

Status after the first whole-chip sign-off run (schematic, every corner):

- Cases 1, 5, 6, 7, 9 and 11 are met by the runs named above. The slow rail at 0.7 V drive is
  1.37 V in rectify and does not fall below 1.07 V through the Type B frame.
- Cases 2 and 3 hold for 100% ASK (ask100 lag at most 0.91 us). For 10% ASK the edges are late
  or missed at several corners, so the rows ask10_missed, ask10_extra and ask10_lag are open.
- Cases 4 and 10: the envelope holds AVG a fixed spacing below the peak hold, but demod_mm
  still misses or adds an edge in 7 of 30 samples, so both demod_mm rows are open.
- Case 8: the ASK runs take 1 to 4 minutes each with presets; the README lists the times.

Second round
------------

The first cut's netlists and its ask10, ask100 and demod_mm waveforms were read after a
clean-clone sign-off run, and the revised plan was checked case by case. Cases 3, 4, 8 and 10
above are replaced by cases 12 to 17: the peak and valley holds are gone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - AVG, made from a peak hold and a valley hold, is not at mid-level (ENV minus AVG +20/-6 mV
       at 0.7 V, -4/-35 mV at 3 V fast, where every 10% edge was missed).
     - high
     - AVG is a plain RC average of ENV (kit resistor and MIM); the comparator's hysteresis is
       the memory between edges.
     - ask10 missed, extra and lag at every corner and drive (rows ask10_missed, ask10_extra,
       ask10_lag)
   * - 13
     - After a 100% pause the valley hold stayed at the pause floor, so a 10% dip after a Type
       A pause was never seen.
     - high
     - As 12. demod_mm's frame is idle, one 100% pause, 30 us of idle, one 10% dip.
     - demod_mm over 30 samples (rows demod_mm_missed, demod_mm_extra)
   * - 14
     - An RC average leaves only 0.52 to 0.60 of the ENV step as ENV minus AVG when the
       comparator must decide, so offset, hysteresis and step must be budgeted together.
     - high
     - Offset sigma 2 mV by design (98 um2 input pair a side), total hysteresis 18 to 26 mV at
       every corner, ENV step 45 mV or more.
     - cmp_offset.offset_mv over 30 samples (row cmp_offset), cmp_offset.hyst_mv at every corner
       (row cmp_hyst), ask10.env_step_mv
   * - 15
     - A 10% dip moved ENV by 27 to 33 mV: fixed attenuator gains and a follower with its body
       on VSS.
     - high
     - Compressive attenuator whose slopes are ratios of poly resistors; lvt follower with its
       body on its source in its own p-well pocket.
     - ask10.env_step_mv, printed at every corner and drive
   * - 16
     - At field-on DEMOD's first state was the sign of the comparator offset.
     - medium
     - AVG is held at VSS through a switch until the reference runs, so DEMOD starts high.
     - fieldon from an empty rail at every corner (row demod_ready); 10 mismatch samples once,
       outside CI (make fieldon-mm)
   * - 17
     - Bench presets of ENV and the holds, fitted per drive and corner, hid case 13.
     - medium
     - Decks preset only the storage capacitor; the first data edge is at 30 us (80 us in
       fieldon, from an empty rail).
     - every ASK bench: the only .ic in benches/ is v(VDD)
   * - 18
     - A brown-out of the rail below the reference's working voltage was never simulated.
     - medium
     - Bench refrestart; the start-up node is held by a MIM capacitor and released weakly.
     - refrestart at every corner (row ref_restart); refstart with a 10 ms ramp among the
       crossings
   * - 19
     - pump_leak reads device currents that the extracted core renumbers.
     - medium
     - pump_leak is a command bench on the rectifier's schematic and says so.
     - pump_leak.reverse_pct at fast (row pump_reverse)
   * - 20
     - The backscatter figure (0.003% of the reader current) tells a user nothing about load
       modulation.
     - low
     - depth_pct at LA and the reader coil's 847.5 kHz sideband in dBc, both recorded.
     - backscatter.depth_pct and backscatter.sideband_dbc at slow (rows backscatter_depth and
       backscatter_sideband), both recorded


Status after the second round, from the sign-off run of `bash .ci/run` on a clean clone
(2026-12-23, every whole-chip bench on the extracted rectifier core):

- Cases 12 and 15: ask10 has no missed or extra edge at any corner and drive, its worst lag is
  0.646 us (slow, 0.7 V), and the smallest ENV step is 46.3 mV (fast, 0.7 V).
- Case 13: demod_mm holds all 30 samples with no missed or extra edge. ask100's worst lag is
  0.967 us (slow, 0.7 V), after the envelope's sink and average were reworked for it
  (doc/design_failures.rst).
- Case 14: offset sigma 2.10 mV, hysteresis 19.9 to 21.3 mV over the corners without
  mismatch. Over mismatch the hysteresis spreads from 12.4 to 30.6 mV, which the case did not
  foresee; it is listed in signoff/pending.
- Case 16: demod_ready is 1 at every corner, and in all 10 samples of `make fieldon-mm`.
- Case 17: the only preset in the benches is the storage capacitor.
- Case 18: refrestart settles in 2.9 to 9.9 us; refstart with a 10 ms ramp passes at every
  crossing (crossings/results.md).
- Case 19: pump_reverse is 3.28% at fast from the command bench on the schematic.
- Case 20: depth_pct is 3.42% at LA and the larger reader sideband is -75.5 dBc at slow, 0.7 V,
  from a `signoff sim` of the reworked backscatter bench on the extracted core, not from the
  clean-clone run.

Third round, after the drawn core and the model, reviewed against the sign-off waveforms, one
whole-chip Type B start of frame over 30 mismatch samples and the revised plan:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - After a long run of one level AVG reaches ENV, and a part whose offset eats its half
       hysteresis raises DEMOD by itself (one of 30 samples, 12 us into a 94 us low).
     - high
     - A hold margin of 3 mV or more in every sample, and a hysteresis sample sigma of 1.5 mV
       or less.
     - cmp_offset.hold_mv and reach_mv over 30 samples at tt, slow and fast (rows cmp_hold,
       cmp_reach), cmp_offset.hyst_mv sigma (row cmp_hyst_sigma); `make ask10-mm`
   * - 22
     - The clock's duty spreads from 33.6 to 70.2% over 30 mismatch samples, because three
       small lvt mirrors move the switching point on a 0.17 V swing.
     - high
     - One mirror between the pair and the output, larger pair and mirror units, a larger
       swing at the pair.
     - duty bench of the clock alone over 30 samples at tt (rows clk_duty_mm_min and
       clk_duty_mm_max)
   * - 23
     - A block bench of the envelope fed from the corner's vdd clips ENV at 3 V drive and
       hides the 0.9 V pause floor at 0.7 V.
     - high
     - The clock and envelope block benches take the rail that the drive gives the chip, 0.9 V
       at 0.7 V drive and 1.9 V at 3 V drive.
     - the duty bench (benches/duty.spice) supplies 0.9 V or 1.9 V by drive; the envelope's
       step bench comes with its drawn block
   * - 24
     - Equal trim legs behind C1 saturate, so codes 2 and 3 differ by 0.03 point.
     - medium
     - Graded legs of equal unit segments with totals near 2.0, 1.5, 1.15 and 0.87 kOhm.
     - depth_trim at slow (row depth_step, at least 1 point); `make depth-trim` at every corner
       and at 0.7 and 1.4 V drive
   * - 25
     - A corner band of 18 to 26 mV lets a sample one sigma low hold under the ripple.
     - medium
     - Corner band 21 to 25 mV, samples at tt, slow and fast.
     - cmp_offset.hyst_mv at every corner (row cmp_hyst); row cmp_hold at every corner
   * - 26
     - The sign-off would grow past 180 core-minutes with the new rows and benches.
     - low
     - The backscatter frame runs 100 us from a rail preset, once, as code 0 of depth_trim,
       with its four codes in parallel; run times measured.
     - the run-time table of the README, from the clean-clone CI run
   * - 27
     - The comparator's 2.4 uA tail took iq from 2.59 to 4.41 uA and PCE at tt from 36.4 to
       31.0%.
     - medium
     - Quiescent budget 3.2 uA, comparator 1.4 uA or less, and a clock with one mirror branch.
     - quiescent.iq_ua at tt (row iq_budget), cmp_offset.icmp_ua at tt (row cmp_current)

Fourth round, after the margin work, reviewed against the waveforms of a clean-clone sign-off
(demod_mm sample 20, the nine ask10 runs, the 30 cmp_offset samples at each corner), a block run
of the envelope with an ideal 10% step and an open-loop comparator with ideal hysteresis
currents. Cases 28 and 29 come from those runs, 30 to 34 from hand calculation with the kit's
matching constants and the gm/ID tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - ENV minus AVG peaks at 0.44 of the ENV step at fast, 0.7 V (21 mV) and climbs at about
       25 mV/us, because AVG's resistor loads ENV behind the ripple filter; demod_mm sample 20
       saw a 20.3 mV peak and missed the edge.
     - high
     - AVG's resistor fed from the follower's output, AVG's time constant kept at 3 to 5 us.
     - ask10.swing_mv at every corner and drive (row ask10_swing, 25 mV or more); demod_mm over
       30 samples (rows demod_mm_missed and demod_mm_extra)
   * - 29
     - Hysteresis made inside the first stage moves with the pair's operating point at 0.26 V
       of common mode and resolves a few millivolts slowly.
     - high
     - An open-loop comparator with its hysteresis from one current through a series resistor
       at one input.
     - cmp_offset over 30 samples at tt, slow and fast (rows cmp_hold, cmp_reach,
       cmp_hyst_sigma); cmp_step at both ends of the range (row cmp_step)
   * - 30
     - A source and sink from separate bias lines differ by about 9%, and their difference on
       AVG's resistor can hold AVG off ENV by more than half the hysteresis; the toggle's
       charge kicks the node outside the resistor.
     - high
     - One current through a local mirror; each input driven through its chip network in the
       offset bench.
     - cmp_offset with ENV's filter and AVG's RC as sources; demod_mm over 30 samples
   * - 31
     - The reference's unit current spreads with a sample sigma of 14.6% at tt, so a
       hysteresis made from it would spread by about 3.4 mV.
     - high
     - Larger beta-multiplier units, with the unit current recentred.
     - cmp_offset.icmp_ua sigma over mean at tt (row bias_spread, 6% or less); refstart and
       refrestart at every corner
   * - 32
     - At slow, 3 V drive ENV leaves the pair and its tail 0.50 V; at fast, 0.7 V ENV is at
       0.26 V.
     - high
     - The comparator's range budgeted at both measured ends.
     - cmp_step at 0.26 V on a 1.0 V rail and at 1.31 V on a 1.81 V rail, every corner;
       ask10 at 3 V drive
   * - 33
     - A pair of w=20 l=5 with w=4 l=4 mirror units has an offset sigma of about 3.2 mV, so
       about 1% of samples fail hold or reach.
     - medium
     - Offset sigma 2.2 mV or less by design, the mirror's share counted.
     - cmp_offset.offset_mv sigma (row cmp_offset); rows cmp_hold and cmp_reach
   * - 34
     - The other blocks draw 1.89 uA of 3.99 uA, so a 1.4 uA comparator breaks the 3.2 uA
       budget before its hysteresis branch.
     - medium
     - The comparator's budget is 1.3 uA at 1.0 V, tt, its hysteresis current and bias
       included.
     - cmp_offset.icmp_ua at tt (row cmp_current); quiescent.iq_ua at tt (row iq_budget)
   * - 35
     - DEMOD, held on a steady carrier by the hysteresis alone, stayed low after field-on and
       after the tag's answer.
     - high
     - INN and A held until the bias settles; AVG pulled under ENV while LM toggles.
     - demod_ready at three drives; answer_missed, answer_extra
