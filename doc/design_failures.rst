Design failures
===============

Each note gives what failed, its cause and the fix. Runs are schematic runs at the corner named.

Tank tuned for the wrong chip capacitance
  The first rectify runs showed 0.60 V at LA for 0.7 V drive. The antenna was tuned with a
  nominal chip capacitance of 30 pF, but the pump's flying capacitors see nodes that float
  between conduction angles, so the chip's fundamental admittance is about 1 pF and 160 uS.
  The tank was 2% off resonance against a 3% bandwidth. Fix: the nominal chip capacitance is
  3 pF in benches/field.spice (pump, envelope and clock inputs together), which brought the
  loaded amplitude to 0.67 V.

mult= does not multiply a kit device
  The storage cell measured 130 pF instead of 1 nF, and the first beta multiplier ran at
  5 nA. In the kit's subcircuits mult only scales the mismatch term. Fix: m= on kit devices,
  and repeated instances for devices that must match.

Resistive gate bias leaked backwards at fast
  With ladder taps at fixed fractions of N2 and VDD, the gate bias rose at fast (higher rail)
  and fell at slow, the opposite of what the thresholds need. At W = 80 um the reverse
  charge reached 11.6% at fast while the slow rail was marginal. Fix: the static gates of
  stages 1 and 3 take the VGS of a diode-connected nfet_01v8_lvt replica at about 5 nA/um,
  which follows the pump device's threshold; the flying stages keep a resistive DC tap.

Clamp knee spread with an lvt stack
  A stack of pfet_01v8_lvt diodes put the clamp knee at 1.0 V at fast and above 2.2 V at slow,
  because that device's threshold spreads by 0.3 V over the corners. Fix: one pfet_01v8 diode
  and the nfet_01v8 threshold of the gain stage, whose spreads are 0.15 V and 0.1 V.

Long pfet load gave a positive clamp loop
  With a pfet_01v8 of L = 20 um as the gain stage load, the .ac loop gain at 100 Hz had the
  wrong sign although a DC sweep of the open loop had the right one; the device showed a
  negative output conductance in ngspice. Fix: a res_high_po load.

Clamp phase margin at heavy shunt current
  With a 2 MOhm load and a 100 um shunt, the margin was 11 deg at the 3 V drive's full current,
  because the rail pole moves up with the shunt's gm and meets the gate pole. Fix: 200 kOhm
  load, a 40 um shunt and a wider gain device, for a loop gain near 4 with its inner poles
  above the crossover. Margin is now 47 to 52 deg at heavy current and 88 to 100 deg at light.

Reverse pump current read as forward
  ngspice gives the drain current [id] of a BSIM4 device without sign once the channel
  reverses, so pump_leak first saw no reverse charge. Fix: the bench takes the sign from the
  anode minus cathode voltage. The device vectors must also be saved after the reset that
  follows alterparam, which clears the save list.

PB on a plain pfet
  A pfet_01v8 of W/L = 1/4 needs 1.04 V of VGS for 100 nA, above the 0.9 V rail. Fix: the PB
  unit is a pfet_01v8_lvt of W/L = 1/4.

Comparator second stage set the offset
  With a 1:2 load ratio the second stage flipped at zero differential input instead of at the
  latch trip, adding 2 mV of offset. Fix: its threshold is a quarter of the tail current.

Comparator slow at a 400 nA tail
  Delay was 350 to 400 ns, set by the first-stage output capacitance. Fix: 800 nA tail.

Envelope limiter pulled the follower bias
  A limiter from the follower gate to VSS, biased from NB, rectified the carrier into the bias
  and pulled it to 0.35 V. Fix: the clip sits on a separate DC-blocked node and is symmetric
  about VSS.

Envelope ripple filter slowed the pause edge
  A ripple capacitor on the follower output made the falling edge of a 3 V pause 0.8 us late.
  Fix: a 200 nA follower sink and a separate 1 MOhm and 100 fF filter.

Peak hold charger latched
  A charger fed from the op-amp tail latched with the whole tail current into the hold.
  Fix: a supply-fed, current-limited charger and a rail-to-rail op-amp output, whose
  five-transistor predecessor only reached the tail node and let the hold run 150 mV high.

Clock duty at 72% at fast
  A single mirror in the clock pair's output turned off slowly at fast and 1.95 V. Fix: a
  symmetric output stage with a two-to-one pull-down.

Envelope holds lost their presets at field-on
  The ASK benches preset ENV and the peak and valley holds, but the field rang up from zero
  over about 2 us, ENV followed it down, and the fast-attack valley hold fell to 0.42 V. Its
  upward creep is tens of mV per ms, so AVG stayed below every 10% dip and DEMOD never fell.
  Fix in the benches: a field-on boost (three times the amplitude for 0.25 us) brings the tank
  to about 93% at once, standing in for the guard time after field-on. The slow recovery of
  the valley after field-on is still a property of the block (see below).

Envelope hold drooped with the rail
  The peak hold fell about 18 mV while the rail sagged 0.25 V through a Type B start of
  frame, through the gate capacitance of the spacing pair and the wells of the hold op-amps.
  Fix: op-amp input wells on their tails and a spacing pair of L = 2 um. The droop is now
  about 10 mV at tt.

Bench presets wrong above 0.7 V drive
  The ENV presets of the ASK benches came from a block run and were 50 to 100 mV high at
  1.4 V and 3 V drive in the whole chip, so the peak hold started above ENV and all ten 10%
  edges were missed. Fix: presets from whole-chip runs, per drive and corner.

Clamp margin at slow with high resistors
  The heavy-current phase margin was 43.8 deg at the slow corner, where res_high_po is high.
  Fix: 150 kOhm gain-stage load, 49 deg.

Late 10% edges (closed by the envelope rework)
  At 0.7 V and 1.4 V drive the falling DEMOD edge of a 10% dip came 1.3 to 1.9 us after the
  envelope's mid-level. ENV swung 27 to 43 mV for a 10% dip in the whole chip, and after the
  field-on boost the valley hold sat about 12 mV below the dip level, so AVG moved only 6 mV
  and ENV ended just 6 mV under it. Doubling the follower sink did not help (1.96 us at tt)
  and moved ENV down by 50 mV, so it was taken back. Fix: the peak and valley holds went; AVG
  is an RC average of ENV, the comparator's hysteresis is the memory between edges, and the
  attenuator and follower were reworked for a 45 mV step (the notes below).

Waveforms read after the first sign-off run
  demod_mm at tt, sample 27: after the 100% pause the valley hold sits at the pause floor and
  creeps back at pA, so AVG stays about 50 mV under ENV for the rest of the run and a 10% dip
  that followed a pause would not be seen. Every ASK run also shows DEMOD low for the first
  microsecond while the field-on boost settles; the benches judge edges only after 5 us.
  overdrive at tt: the clamped rail carries about 25 mV of carrier ripple (0.5 mA through the
  storage cell), with no sign of a slow oscillation of the clamp loop.
  rectify at tt: the rail was preset 160 mV under its 1.41 V operating point and still rose
  about 3 mV over the averaging window. The preset is now 1.31 V, 60 to 100 mV under the rail
  of every corner. backscatter at slow: the rail was still falling at the end of a 100 us run,
  so its lowest value was not the settled one; the run is now 200 us.

Via2 under a MIM plate (layout)
  Magic's full rules flagged 12 'MiM cap spacing to via2' errors on the first drawn core,
  which KLayout's deck passed: the bias and smoothing capacitors took their bottom plate down
  to met2 through a via2 under capm. Fix: a met3 tab left of the plate carries the via2.

Core over its area budget (layout)
  The first placement stacked every device and capacitor in one column beside the MIM array
  and came to 0.104 mm2. Fix: the res_high_po bank as one row of 50 um segments under the
  array, and the two 20 x 20 um smoothing capacitors under the device column: 0.098 mm2.

Extracted core lowers the rail (layout)
  At tt, 0.7 V, the whole-chip rectify bench went from 1.409 V and 39.2% on the old schematic
  (estimated loads) to 1.321 V and 36.4% on the extracted core. Magic finds 353 fF from LA to
  the substrate (the met3 bottom plates and their met2 feeds) against the 300 fF estimate,
  plus the p-well to deep n-well capacitance of the pockets. Accepted: core_vout stays at
  1.27 V or more at every corner.

Reworked envelope too high
  The first RC-average envelope used a plain nfet_01v8 knee and a w=4 follower with its body
  on VSS. ENV sat 0.1 to 0.2 V above the comparator's range at 3 V drive and passed only 0.77
  of its gate step. Fix: lvt diodes for the high knee and an lvt follower with its body on its
  source in its own p-well pocket.

Capacitive series element spread with the corners
  With a MIM capacitor as the attenuator's series element and poly limiters, the slope above
  each knee was set by R against C, which move apart over corners: slow put ENV 0.43 V above
  fast at 3 V drive. ask10 at slow, 3 V (whole chip, extracted core) missed 3 edges and made 72
  extra ones, with ENV at 1.35 V against the comparator's 1.35 V top at a 1.86 V rail. Fix:
  a 1.8 pF dc block and a 27 um res_high_po series resistor, so each slope is a ratio of
  resistors.

Comparator too slow at 1.2 uA
  With a 1.2 uA tail and W/L = 2/1.2 loads the comparator made ask10 at slow, 0.7 V drive lag
  by 1.055 us (limit 1 us), and at fast, 0.7 V drive the input pair left saturation at ENV of
  0.25 V (A and B at 0.38 V), where the hysteresis fell to a few mV. Fix: 2.4 uA tail and
  W/L = 4/0.6 loads, which hold A and B low enough for the pair to saturate at 0.26 V. Static
  hysteresis at fast, 70 C, a 1.0 V rail is 14 mV at a 0.24 V common mode, 18.6 mV at 0.28 V
  and 20.7 mV at 0.32 V (cmp_offset bench with its common mode moved).

ENV step short at fast, 0.7 V drive
  With a 30 um series resistor and a 20 um low-knee resistor, ask10 (whole chip, extracted
  core) gave env_step_mv of 39.5 at fast, 42.8 at tt and 44.6 at slow for 0.7 V drive, under
  the 45 mV that the comparator's budget needs. Fix: 27 um series and 45 um low-knee resistors
  and a 2 um high-knee resistor: 46.4 to 49.1 mV at 0.7 V and 53 to 67 mV above.

Carrier ripple on ENV at slow, 3 V drive
  ask10 at slow, 3 V drive showed 4.0 mV peak (8 mV peak to peak) of carrier ripple on ENV,
  against 3 mV. ENV sits at 1.33 V there, near the comparator's top on the 1.86 V clamped rail,
  and the input pair's tail is near triode, so the rail's 25 mV of carrier ripple reaches the
  pair's gate. A block run with 12 mV of ripple on a 1.873 V rail gave 4.5 mV peak to peak
  on ENV, and 1.7 mV at 1.15 V. Fix: 0.13 pF of MIM on ENV, with a third follower sink and a
  w=1.5 follower so that ENV keeps its level and the falling edge its speed; the same block run
  gives 1.8 mV peak to peak. The follower and sink were reworked again for ask100 (below); the
  ask10 waveforms then show at most 2.3 mV peak, at fast, 3 V drive.

First data edge too early for fieldon
  With the first edge 30 us after field-on from an empty rail, the rail was at 0.92 V and the
  reference had only just started. Fix: the fieldon frame starts at 80 us; the ASK benches,
  which preset the storage capacitor, keep 30 us.

Slow reference restart after a brown-out
  With a MOS gate holding the start-up node SX, refrestart (rail from vdd to 0.4 V for 20 us
  and back) settled in 12.9, 29.9 and 4.5 us at tt, slow and fast: inside the 50 us row, but
  at slow on the core's own restart rather than the injector, since a MOS gate loses most of
  its capacitance below threshold. Fix: a MIM hold on SX and a weaker release (w=0.42, l=8),
  because PB rides up with the returning rail through its decoupling capacitor and released SX
  before the core ran. refrestart now settles in 3.9, 9.9 and 2.9 us.

DEMOD late after a short 100% pause
  With the RC average, ask100 (whole chip, extracted core) gave lags of 1.358, 1.257 and
  1.143 us at slow for 0.7, 1.4 and 3.0 V drive, and 1.042 us at tt, 0.7 V, against 1 us. The
  late edge is DEMOD's rise after the 2.06 us pause: ENV fell at only 0.15 V/us (three 100 nA
  sinks into 1.33 pF, where the comments had counted 200 nA a sink), so AVG fell too little,
  and ENV then has to climb back to within about 0.1 V of its idle level, which the tank
  reaches only at about 80% of its amplitude. Attempts, each run whole-chip at slow:
  1. six sinks, a 0.58 pF hold, the ripple filter in two RC sections and a w=3 follower:
     1.091 us at slow, 0.7 V (0.914 us at tt);
  2. a 23 um series resistor and a w=4 follower, for the ENV step, and the average at 3.2 us
     at tt (2.6 us at fast, 3.9 us at slow) in place of 3.7 us: 0.966 us at slow, 0.7 V.
  Block runs that did not help enough: a 3.6 uA comparator tail (0.04 us), a bleed current
  into the comparator's first-stage nodes (none), a w=6 follower (0.07 us, with more ripple and
  a smaller ENV step at fast).

Average moved to the follower's output (open)
  With AVG's 1.6 MOhm on ENV behind the 0.47 MOhm ripple filter, ENV took only about 0.76 of
  the follower's step at once, and in earlier whole-chip runs ENV minus AVG peaked at 20 to 21
  mV after a 10% edge at fast and slow, 0.7 V drive. Moving the resistor to the follower's
  output (envr) unloads ENV, but the average then no longer has the filter in series and its
  time constant falls. Runs are
  whole chip on the extracted core unless a block run is named (benches/envelope_block.spice
  and envelope_pause.spice, schematic). Attempts:
  1. xra on envr at l=2100: block runs give AVG's time constant as 2.55, 3.16 and 3.93 us at
     fast, tt and slow, so fast leaves the 3 to 5 us band.
  2. l=2550 with the low knee behind 110 um of poly (in place of 45 um) and w=8 high-knee
     diodes: 3.06 us at fast (block run, fast, 1.4 V), swing_mv 26.7 and env_step_mv 50.6 at
     fast, 0.7 V, but ask100 lagged 1.088 us at slow, 0.7 V. In the waveform the late edge is
     DEMOD's rise after the first 2.06 us pause, which follows a long idle. AVG falls only 0.14 V
     in the pause at slow, and ENV comes back to within 10 mV of it when the tank has reached 85
     to 89% of its amplitude, 0.8 us after the envelope's edge, with 0.25 us of comparator delay
     after that.
  3. The clamp's replica as a plain nfet_01v8, which lifts vc by 85 mV, so ENV leaves its pause
     floor at a smaller amplitude: 1.010 us, and 0.972 us with eight sinks. ENV then sits 85 mV
     higher at every drive, and ask10 at slow, 3.0 V missed 10 edges with 3 extra ones on the
     comparator's top. A replica of W/L 1 (about half the lift) with eight sinks gave 0.997 us,
     and ask10 at slow, 3.0 V still missed 4 edges with 49 extra ones. Eight sinks draw 0.2 uA
     more and left the ripple at fast, 3.0 V at 2.86 mV.
  4. 0.08 pF on ENV in place of 0.13 pF at l=2550: 1.036 us; 0.20 pF gave 1.062 us with the
     W/L 1 replica and eight sinks, against 0.997 us with 0.13 pF. At l=2200 with 0.13 pF:
     1.005 us.
  Block runs at slow, 0.7 V that moved the pause lag too little: a 0.29 pF hold (0.03 us), eight
  sinks (0.03 us), and a 0.39 pF first filter capacitor with a 0.14 MOhm second resistor (0.06 us
  later).
  Fix, for now: l=2200 and 0.08 pF on ENV, with six sinks and the replica as before, gave
  ask100 at slow, 0.7 V a lag of 0.952 us and ask10 a swing_mv of 26.8 mV or more at every
  corner and drive, with the comparator of that time (2.4 uA tail). The open-loop comparator
  moved the average to l=1800 ('DEMOD late after a 100% pause with the open-loop comparator'),
  where AVG's time constant is 2.26, 2.86 and 3.62 us at fast, tt and slow (ask10 at 1.4 V), so
  fast and tt stay under 3 us. Listed in signoff/pending.

Hysteresis spread under mismatch (closed by the open-loop comparator)
  demod_mm at tt over 30 samples, on the envelope with three sinks, gave one sample (15) with 2
  missed and 2 extra edges: DEMOD fell by itself in idle, with ENV within 1 mV of AVG. The
  cmp_offset run over 30 samples shows why: the hysteresis spreads from 12.4 to 30.6 mV (sigma
  4.5 mV) and the offset from -5.9 to 4.1 mV, so in the worst samples half the hysteresis is
  barely above the offset. The load units (w=4, l=0.6, weak inversion) carry the mismatch
  at full gain. On the present envelope all 30 demod_mm samples pass, but the margin is not
  designed in; larger load units slow the comparator that ask100 at slow already needs at full
  speed. Listed in signoff/pending.
  A comparator with the hysteresis from a ratio of matched currents was tried in the steps below
  and then taken back (commits 2152bdf and 15e17ea keep it). The cross-coupled load went, the first
  stage had nfet_01v8 diode loads, and the output steered one tail unit into the B diode (DEMOD
  high) or the A diode, so each trip sits where the pair's currents differ by one unit in ten.
  Copies of A and B met at O2 through a pfet_01v8_lvt mirror. Runs are schematic, with the
  extracted rectifier core in the whole-chip benches.
  1. nfet steering switches: no gate drive from A and B at 0.47 V, 16.3 mV of hysteresis at
     tt. Fix: pfet switches in an n-well on the unit's drain.
  2. half copies and a plain inverter on O2: the copies' drains stood 0.26 V apart at the trip,
     so the offset moved with the rail (-2.3, -0.9 and 3.3 mV at slow, tt and fast) and fast
     reach_mv reached 20.6 mV. A pfet against one NB unit in place of the inverter brought the
     offset to within 0.5 mV at every corner. With one unit in ten: hysteresis 21.6, 22.0 and
     23.8 mV at slow, tt and fast, sample sigma 0.7 mV or less, offset sigma 1.8 to 2.0 mV,
     hold_mv at least 7.2 mV, reach_mv at most 16.4 mV, 1.18 uA at tt.
  3. the same cell on the whole chip: ask100 lag 1.339 us at slow, 0.7 V, then 1.217 us with
     A's copy through the pfet mirror (A carries the tail through a pause), 1.011 us with a
     w=1, l=8 mirror. ask10 lag 1.132 us at fast, 0.7 V. The slow node is O2, which the held
     state drives to a rail and half copies of under 0.2 uA must pull back.
  4. full copies (one diode and one copy unit a side) and w=2, l=10 tail units, 1.27 uA at tt:
     ask100 lag 0.994 us at slow, 0.7 V, but ask10 at fast, 0.7 V missed 2 edges with a lag of
     1.027 us. With one w=8, l=4 diode a side, A and B sit higher than with the lvt loads, and
     ENV is lowest (about 0.26 V) at fast, 0.7 V drive, which was not checked before the
     whole-chip run. cmp_offset gave hold_mv at least 4.0, 3.4 and 4.8 mV at tt, slow and fast
     and hysteresis 20.5 to 25.2 mV over samples (21.2, 21.6 and 24.0 mV without mismatch).
  5. the cause, checked with the cmp_offset deck moved to a 0.26 V common mode at fast and a
     1.0 V rail: A and B sat at 0.49 V with TAIL at 0.50 V, so the pair had about 12 mV across
     it, the hysteresis rose to 31.2 mV and the offset moved to -7.5 mV (23.8 and -1.6 mV at
     0.4 V, where the pair still had only 80 mV).
  6. nfet_01v8_lvt loads and copies, w=16, l=5: A at 0.35 V and TAIL at 0.43 V at the same
     point, and the hysteresis 23.9 mV at 0.26 V and 24.6 mV at 0.22 V (23.6 mV at 0.4 V).
     The offset sigma rose to 3.0 to 3.4 mV, so sample 23 gave hold_mv 0.38 mV at slow and
     reach_mv 23.0 mV at fast.
  7. offset sensitivity of that cell at tt, from 10 mV in series with one gate: 1.0 for the
     pair, 1.3 for the loads and for the copies, 0.33 for the pfet mirror and under 0.02 for
     the third stage.
     With the kit's matching constants the pair (w=70, l=1.4) and the mirror (w=1, l=8) carry
     most of the offset.
  8. w=16, l=10 loads and copies and a w=2, l=8 mirror: offset sigma 2.5 to 2.9 mV, hysteresis
     22.3 to 23.9 mV without mismatch, hold_mv at least 3.08 mV, but reach_mv 20.49 mV at fast
     (sample 23), 1.28 uA at tt. ask10 at fast, 0.7 V had no missed or extra edge, but a lag of
     1.281 us.
  9. the same with a w=70, l=2 pair and a w=2, l=16 mirror (cmp_offset at slow and fast only):
     offset sigma 2.1 to 2.3 mV, hold_mv at least 4.2 mV, reach_mv 20.66 mV at fast (sample 23).
     With the l=2 pair and the w=1, l=8 mirror: reach_mv 21.37 mV at slow and an ask10 lag of
     1.468 us at fast, 0.7 V.
  nfet_01v8 loads of w=32, l=1 (the area of w=8, l=4) left A at 0.40 V against TAIL at 0.44 V
  at 0.26 V, with 25.1 mV of hysteresis, and were not taken further.
  The late edges in both ask10 runs are DEMOD's falls (1.0 to 1.5 us, against 0.5 to 0.6 us
  for the rises). ENV stood 17 to 22 mV under AVG at each fall and 0.3 us before it, past the
  static trip of about 14 mV at that common mode (step 6 cell at 0.26 V), so these cells are
  too slow at a few mV of overdrive. Runs are schematic, with the extracted rectifier core in
  ask10. The cross-coupled cell stays in place. The steered-unit cell still needs A and B low
  at 0.26 V without the slower response, and less offset from the pair and the mirror.
  The open-loop comparator, with its hysteresis from I_h through R_s, replaced both cells. Its
  hold margin is 7.2 mV or more over 30 samples at tt, slow and fast, with a hysteresis sigma of
  0.5 to 0.6 mV (README, 'Comparator').

Clamp loop margin lost on the drawn core
  clamp_pm on the extracted core was 29.5, 32.1 and 36.3 deg at slow, tt and fast (schematic
  50.8 deg at slow), against 45 deg. Magic found 26 fF from CG to PG and 25 fF from CG to the
  ladder tap T4: the CG trunk ran beside both over the whole 336 um height, and CG, at 0.9 MOhm,
  turned the CG to PG coupling into a Miller load. Moving CG next to a VSS shield line took
  the margin only to 33 deg, because the schematic itself had 6 deg to spare. Fix: rsense of
  0.45 MOhm with a w=2 sense diode (nearly the same knee, CG pole twice as high), the shunt at w=28, l=0.25
  (half the gate load on PG), PG with a spare pitch on each side, and the CG trunk only as long
  as it needs to be. Extracted: 49.4, 53.5 and 59.7 deg; overdrive 1.920 V at slow. A first
  try with a 100 kOhm gain-stage load gave 51.5 deg but a 1.967 V rail at slow, over 1.95 V.
  The l=0.25 shunt also needed the gate bar to run 0.05 um past its end fingers (licon.8, li.5).

Model checked against runs that had not settled
  The first model bench preset every check run at a 1.2 V rail and ran it for 26 us. At 0.45 V
  of drive into 120 kOhm the rail was still falling at the end (0.315 V at slow, against 0.268 V
  from the model), so the check compared the model with a transient; the held-rail fit runs at
  0.5 V had the same fault, their current still changing by 4% per 2 us after 20 us. The pump's
  gate-bias networks and the flying nodes' DC levels start from the operating point without a
  carrier and settle over tens of microseconds at low drive. Fix: fit runs below 0.8 V of drive
  last 40 us (within 1.5% of a 100 us run at slow, 0.5 V), checks last 80 us from a rail preset
  where the model puts it, a check whose rail moves by more than 0.3% over its last 8 us fails
  the bench, and the model is fitted and used from 0.5 V of drive only, because a 0.45 V check
  still moved 2.8% at slow. The lowest check, 0.54 V into 120 kOhm at slow, is the worst at
  4.2%.

Trim switch coupled the carrier into LM
  The first graded loadmod put each leg's LM switch next to its resistor and the trim switches
  below it. In code 0 the LM switches of the legs that were off conducted onto floating nodes,
  whose channel capacitance carried the carrier from RFX into LM: LM showed 97 mV of carrier above
  the rail, code 0's depth fell from 3.42 to 3.29% and its rail from 1.003 to 0.998 V (depth_trim
  at slow, 0.7 V, whole chip, extracted core). Fix: each trim switch sits next to its resistor and
  the LM switches go to VSS, so a leg that is off is cut off from LM. LM then carries 2 mV.

Trim steps under 1 point at slow (open)
  The depth_step row asks for 1 point or more between neighbouring trim codes at slow, 0.7 V
  drive. The legs sit behind C1 (578 Ohm at slow, 729 Ohm at fast), so the conductance that any
  leg adds at LA, R/(R^2 + X^2), is at most 1/(2X), and depth_pct reads each LM state after only
  8 carrier cycles, about one time constant of the tank. Runs of one leg at slow (the old loadmod
  cell with its width and switch scaled, 100 us from a 1.0 V rail, whole chip, extracted core)
  gave 3.39, 4.08, 4.73, 5.35 and 5.74% at 1, 1.33, 1.74, 2.3 and 2.9 times the conductance of
  the 2 kOhm leg. A fit of those depths against the conductance at LA puts the deepest code any
  leg can give near 5.9% at R = X, so the largest equal step from code 0 is about 0.85 point even
  with code 3 at C1's reactance. Attempts:
  1. The plan's totals, 2.0, 1.5, 1.15 and 0.87 kOhm, from the single-leg runs above: steps of
     0.69, 0.65 and 0.62 point.
  2. Graded legs of equal units with binary trim pins and a fourth leg for code 3 (circuits/
     loadmod.spice), LM switch next to each resistor: 3.29, 3.99, 4.66 and 5.35%, smallest step
     0.68 point (depth_trim at slow, 200 us runs). LM carried the carrier (note above).
  3. The same legs with each trim switch next to its resistor, every code run 100 us from a
     rail preset near its own settled rail: 3.25, 3.86, 4.49 and 5.13%, steps of 0.61, 0.63 and
     0.64 point (depth_trim at slow, whole chip, extracted core).
  A deeper code 3 would need a total at or below C1's reactance at fast, where the conductance at
  LA no longer rises, and would still stay under 1 point.

Clamp knee over 1.91 V at ss, 0 C with low poly
  At the crossing of ss, 0 C and a 1.0 V corner with low poly and MIM, overdrive reached 1.984 V
  (make crossings, schematic) against the 1.91 V budget, and clamp_loop had no unity-gain
  crossing at its light point, because the knee sat above the 2.2 V feed's open rail. The knee is
  the drop of the pfet sense diode at about CG / rsense plus the gain stage's threshold, and low
  poly raises that current and so the diode's drop. Fix: the sense diode at w=8 (two fingers of 4)
  instead of w=2, a lower drop closer to weak inversion. Extracted core: overdrive 1.875 V at the
  crossing (`signoff sim signoff/crossings.toml overdrive`), 1.841, 1.756 and 1.637 V at slow, tt and
  fast; clamp_pm 52.8 to 92.3 deg at slow, 56.7 at tt, 62.5 at fast and 59.2 at the crossing.
  The cost is leakage at fast (next note).

Clamp leakage at fast (open)
  clamp_leak (the clamp's own current at a rail held at 1.6 V, ff, 70 C, low passives) gives
  20.9 uA on the extracted core with the w=8 sense diode, and 2.25 uA with the former w=2 diode,
  against 0.2 uA. At 0.5 mA the knee of this clamp falls by 0.23 to 0.25 V from ss, 0 C with low
  poly to ff, 70 C with low poly, about 0.15 V of it with temperature, so a knee that holds 1.91 V
  at the crossing sits near 1.65 V at fast. Block DC sweeps of the clamp alone (schematic, scripts
  not kept) gave, for each attempt:

  1. A weaker sense path, rsense of 4 MOhm with the w=2 diode: the knee spread stays 0.24 V
     (1.56 V at fast, 1.81 V at the crossing, at 0.5 mA), so with the crossing held at 1.91 V the
     fast knee is no higher than before.
  2. A sense device at its zero-temperature-coefficient current density, an nfet_01v8 diode of
     w 0.42, l 5 under a 50 um poly resistor: the temperature part fell to 0.075 V, but in
     strong inversion the drop follows the poly and the process, and the spread stayed 0.25 V
     (3.7 uA at 1.6 V at fast with the crossing at 1.97 V).
  3. A long pfet in triode (w 1, l 3, gate on VSS) above the sense diode, whose resistance rises
     with temperature: no change of the spread, since its threshold falls with temperature too.

  A 300 kOhm gain-stage load with a w=4 diode lowered the leakage by a third in the same sweep,
  which is not worth its loss of phase margin. The floor is set by the topology: once the
  shunt nears turn-on at fast, the gain stage draws its turn-on drop over the 150 kOhm load
  (about 2.3 uA) and the sense path CG / rsense (about 1.2 uA). Under 0.2 uA at 1.6 V the gain
  stage must be off there, which puts the fast knee at 1.79 V or more and, with 0.23 V of
  spread, the crossing above 2.0 V. Meeting both needs a knee whose spread is under about 0.1 V,
  a temperature-compensated reference inside the clamp, which is not built. Listed in
  signoff/pending with the figure of the present design.

Clock duty spread over mismatch
  The duty bench (the clock alone on the antenna model with the reference's schematic, 0.7 V
  drive on a 0.9 V rail, 10% dips) over 30 samples at tt gave 36.3 to 61.4% (sigma 6 points),
  3 parts outside 40 to 60%. The pair compared copies of its two drain currents through three
  mirrors of lvt units at w=1, l=0.35, each worth about 26 mV at the input, against a swing of
  0.17 V at the pair's gate. Attempts, each a schematic run of the clock alone:
  1. The three mirrors and the pair enlarged (pair w=4 l=1, pfet units w=1.5 l=1, nfet units
     w=1 l=1): 39.6 to 55.1% over 30 samples at tt.
  2. One mirror between the pair and the output (pair w=4 l=1, mirror w=2 l=1): 48.8 to 57.0%
     over 30 samples, but 66% at slow and 60% at tt with 3 V drive on a 1.9 V rail, because the
     mirror turns off slowly after a large swing and the output falls late.
  3. The same with 1.5 unit sinks on the output to speed its fall: 44 to 58% at every corner
     and drive, but 39.8 to 54.4% over 30 samples (signoff sim duty, tt).
  Fix: attempt 3 with the attenuator's shunt capacitor at 6.8 um (about 0.28 instead of 0.26),
  so the pair sees a larger swing: 41.6 to 55.5% over 30 samples at tt (signoff sim duty), and
  45.3 to 59.1% without mismatch at tt, slow and fast with 0.7 and 3 V drive (block runs of the same deck outside signoff). The clock now
  draws about 0.5 uA in place of about 1 uA, since two mirror branches are gone.

CLK overshoot above the rail
  CLK rose about 0.1 V above the rail after each edge in the ask10 run (2 ns step) and 26 mV in
  the duty bench (1 ns step). The same duty run with a 0.1 ns step gives 14 mV, with trapezoidal
  and with Gear integration alike, so most of it is the step size. The 14 mV left is the output
  stage's gate-drain charge, kicked onto CLK by the fast edge of ob. It is an ordinary property
  of a CMOS output, so the circuit was left as it is.

Bias spread over mismatch
  The comparator's current (cmp_offset.icmp_ua), made from PB units, spread with a sample sigma
  of 14.9% of its mean over 30 samples at tt (1.34 to 2.81 uA). Each of the beta multiplier's
  seven core devices was a single 4 um2 unit, and the mirror's mismatch sits against a drop of
  about 50 mV. The unit loads of refstart carried 108.8 nA (NB copy, drain at the rail) and
  101.5 nA (PB copy, drain 0.3 V under the rail) at tt. Attempts, each a schematic run:

  1. Each core device as a 3 x 3 array of units (three strings of three in series), resistor
     unchanged: the NB copy rose to 116.3 nA at tt (93.1 against 84.7 nA at slow, 165.6
     against 161.3 nA at fast).
  2. The same with the ten segments at l=53 in place of l=50: the NB copy back at 108.7 nA and
     a spread of 4.4% over 30 samples at tt, but the PB copy at 107.9 nA and the comparator at
     2.28 uA against 2.11 uA (cmp_offset, tt). A PB diode made of strings sets a gate voltage
     at which a single unit sources about 6% more than the NB diode's single-unit sink, at
     every corner (5.5 to 7.5%).

  Fix: a trim string of 16 units in series beside the NB feed, so the NB branch carries 1/16
  more than the PB branch and the two copies move together, and the segments at l=58.5. The
  copies carry 108.9 nA (NB) and 101.7 nA (PB) at tt, 3.2% and 2.2% above the former core at
  slow and 4.1% and 2.8% below it at fast. bias_spread is 4.4% over 30 samples at tt. The
  arrays put 45 unit gates on NB and 34 on PB in place of 5 and 2, so the core settles more
  slowly: refrestart 19.3 us at slow (9.9 us before), and in cmp_offset, whose supply ramps in
  5 us, a PB copy is still 2.2% above its final current at 15 us at tt (3.7% at slow), when the
  comparator's current is read, which is part of the rise of icmp_ua from 2.11 to 2.17 uA at tt.
  quiescent gives 4.04 uA at tt, 1.0 V against 3.99 uA, and the core itself 0.198 uA.


Open-loop comparator chattered on the slow ramp
  The first open-loop cell (hysteresis from I_h through R_s, steering switches w=1 l=0.5)
  toggled 4 to 6 times at the rising trip in 3 of 30 cmp_offset samples at tt (samples 2, 5
  and 11), so hold, reach and hysteresis were not measured there. The waveform of sample 2 shows
  O2 hovering near the output inverter's threshold for about 0.3 us. OB's first 0.2 V fall
  pulled G down by up to 5 mV through the channel and overlap charge of xkg and xsg, which
  opposes the toggle, and the pair and second stage closed a loop around it that oscillated at
  about 10 MHz until the steering took over. Fix: minimum steering switches (pfet w=0.42 l=0.35,
  nfet w=0.42 l=0.15). Every sample at tt, slow and fast then toggles exactly twice
  (cmp_offset, signoff sim at each corner, schematic).

Toggle kick on ENV
  On each toggle G moves by the whole hysteresis, and that charge came from INP through R_s.
  With the minimum switches the kick on ENV's copy was 5.6 mV at tt and still 3.4 mV 0.2 us
  later (cmp_offset nominal run, schematic), against the plan's 1 mV. The integral of R_s's
  current over the toggle gives 3.6 to 4.0 fC for G's 20.8 mV step, or about 0.18 pF at G,
  part of it the Miller charge of A's swing. Attempts, on the tt nominal run:

  1. A replica R_h from INP to H, carrying I_h the other way, with a dummy pfet like xm1 on H
     (source, drain and body on TAIL): 2.0 mV with the sign reversed. TAIL rises about 8 mV on
     the toggle and pushes charge into both gates.
  2. The same replica with a MIM capacitor on H in place of the dummy: w=6, 7, 7.5, 8, 10 and 12
     kicked ENV by 1.5, 0.74, 0.55, 0.85, 2.0 and 3.1 mV at the rising trip, and the falling trip
     by 2.2, 1.8, 1.5 and 1.2 mV for w=6 to 8.
  3. With the clamps on A (see 'Comparator step delay (open)'), which shrink the Miller charge,
     and the high-state clamp fed from TAIL: w=6, 7 and 8 gave 2.1, 1.5 and 0.9 mV at the
     rising trip and 0.6, 0.5 and 1.3 mV at the falling trip. That clamp takes tail current as
     A falls after the rising toggle, and TAIL's move kicks both gates.

  Fix: the replica with a w=7 MIM capacitor, and the high-state clamp fed from the rail (56 nA
  in the high state). At tt the kick on ENV's copy is then 0.46 mV at the rising trip and
  0.39 mV at the falling trip. The kick on AVG's copy, which comes from TAIL through xm2's gate,
  is 0.80 and 1.11 mV.
  R_s, the replica and its capacitor later moved to AVG's side ('DEMOD late after a 100% pause
  with the open-loop comparator'). ENV then takes the swing of A through the pair's gate-drain
  capacitance, 5.4 to 7.0 mV, and the replica's capacitor returns G's charge to AVG.

Comparator step delay (open)
  cmp_step asks for OUT within 0.3 us of a step at INP's source to 5 mV past the far trip point,
  through ENV's network, at 0.26 V on a 1.0 V rail and 1.31 V on a 1.81 V rail. The unloaded copy
  of ENV alone reaches the trip point 0.14 to 0.25 us after the step (fast to slow). Attempts:

  1. The open-loop cell with the replica and no clamps: 0.87 and 1.05 us at tt, 1.03 and
     1.45 us at slow, 0.55 and 0.87 us at fast, at the two ends (signoff sim at each corner). In the
     rising step at tt, 1.31 V, A stood at 0.97 V in the held state, G crossed INN 0.45 us after
     the step, and A then took 0.55 us to fall to xm5's threshold at 4 mV of overdrive.
  2. A 1 MOhm res_high_po from A to B, with xm5 at W/L 0.83 for a trip at A = B (tt only): the
     gain to A fell to a few, and xm5's w=1 threshold does not track the w=10 mirror, so the
     rising trip moved to 1.7 mV above INN and the falling trip to 29.5 mV below. Taken back.
  3. Back-to-back minimum lvt diodes between A and B: 0.87 and 1.01 us at tt. Each diode conducts
     only about a threshold from B.
  4. A diode from A to O2 (xca): the rising delay at tt, 1.31 V fell from 1.05 to 0.69 us, and
     the falls stayed at 0.89 and 0.93 us, since A then starts at 0.06 V.
  5. With a follower from D into A as well (xcf, switched on in the high state): 0.69 and
     0.67 us at tt, 0.87 and 0.95 us at slow, 0.53 and 0.53 us at fast with the follower fed
     from the rail (0.71 and 0.69 us at tt fed from TAIL). Kept.

  In the tt waveforms of attempt 5 the unloaded ENV crosses the trip point at 0.20 us, the loaded
  ENV 0.14 to 0.20 us later, and G crosses INN 0.02 to 0.06 us after that. The rest, about
  0.27 us, is the pair and the second stage at a few mV of overdrive. The loaded ENV is late
  because the comparator hangs about 0.2 pF on ENV's last node (0.10 pF at G by the charge
  that R_s carries on a toggle, and the replica's capacitor through R_h) against the 0.13 pF
  of xcenv. Meeting 0.3 us needs that
  load counted in ENV's filter and a faster first stage at the same current. Listed in
  signoff/pending.
  6. R_s and the replica on AVG's side (see 'DEMOD late after a 100% pause with the open-loop
     comparator'), with the average at l=1800 and 0.08 pF on ENV: 0.49 and 0.53 us at tt,
     0.63 and 0.73 us at slow, 0.37 and 0.43 us at fast. The pair's gate no longer sits behind
     R_s, and the step is left with the network's own 0.14 to 0.25 us and the pair's response.

DEMOD late after a 100% pause with the open-loop comparator
  With R_s on ENV's side and the average at l=2200, ask100 lagged 1.195 us at slow, 0.7 V and
  1.034 us at slow, 1.4 V (signoff sim of ask100 at every corner and drive, extracted core). The
  comparator that the envelope had been sized with (2.4 uA tail) gave 0.952 us. In the waveform
  of the slow, 0.7 V run, after the first 2.06 us pause, ENV passed AVG plus half the
  hysteresis 0.93 us after the carrier's return, the pair's gate G trailed ENV by about 9 mV
  (R_s with the gate's charge, while ENV rose at some 200 mV/us), and A then took 0.15 us to
  fall from its clamp at 0.69 V to the second stage's threshold. Attempts, each an ask100 run
  at slow, 0.7 V on the extracted core:

  1. Average at l=1800: 1.093 us. ask10_swing fell from 27.6 to 25.9 mV at fast, 0.7 V.
  2. Average at l=1600: 1.036 us, but ask10_swing fell to 24.8 mV at fast, 0.7 V.
  3. l=1800 with a fifth tail unit (1.0 uA): 1.080 us.
  4. R_s, the replica and its capacitor moved to AVG's side, so ENV drives the pair's gate
     directly and the steering swaps its phases: 1.038 us at l=2200.
  5. The same at l=1800: 0.932 us, and ask10_swing 28.4 mV at fast, 0.7 V.

  Fix: attempt 5. AVG now takes what the source and sink do not share, which shifts the trip
  points by 0.5 mV at tt and 2.3 mV at fast, and ENV takes the swing of A through the pair's
  gate-drain capacitance, a kick of 5.4 to 7.0 mV against the toggle, of which 1.5 to 2.1 mV
  is left 0.2 us after the trip (cmp_offset at tt, slow and fast). cmp_hold still holds 4.5 mV
  in its worst of 90 samples (sample 5 at fast), and cmp_reach 18.0 mV.

Carrier ripple on ENV at fast with the open-loop comparator (open)
  With R_s and the replica on AVG's side, ENV's ripple at fast is 3.13, 3.70 and 4.32 mV at 0.7,
  1.4 and 3.0 V drive (ask10, whole chip, extracted core), over the plan's 3 mV. In a run of
  ask10 at fast, 1.4 V that saved the envelope's inner nodes, the follower's output ripples
  42 mV (half the peak-to-peak), the filter's middle node 11.6 mV and ENV 3.7 mV, so the ripple
  is the sinks' droop in each carrier cycle through the two sections. ENV's last node lost the
  capacitance of the comparator's R_s and replica when they moved to AVG's side.
  Attempt: 0.13 pF on ENV in place of 0.08 pF gave 2.75 and 3.30 mV at fast, 1.4 and 3.0 V, but
  ask100 at slow, 0.7 V lagged 0.987 us against 0.932 us. Not kept, because ask100_lag is a
  row of the specification and the ripple a budget of the plan. demod_mm over 30 samples and
  make ask10-mm hold with 0.08 pF. Listed in signoff/pending.

Start-up node coupled on the drawn reference (layout)
  The first drawn reference restarted 25.9 us after the brown-out at slow (refrestart through
  signoff/reference.toml, extracted block), against 19.3 us on the schematic. In the waveform SX
  rose by 50 mV as the rail returned, where the schematic's rose by 6 mV, so the injector
  started weaker. The SX trunk sat between PB and the trim string's joint M4D4, which both
  rise with the rail, and Magic found 8.4 and 6.4 fF from them to SX. Fix: the SX trunk moved
  outside VSS, and the start-up and decoupling devices moved next to the trunks, so their
  side-by-side pad wires are short. SX now sees 1.2 fF from PB and 2.1 fF from VDD, and the
  restart takes 22.9 us. Removing every extracted coupling capacitor from that netlist gives
  19.3 us again, so the rest is spread over PB's and NB's wiring.
Pocket diode with no drawn device (layout)
  LVS of the first drawn envelope failed on xdpw, the follower pocket's diode to deep n-well:
  Magic extracts no pw2dn device for a pocket, only a capacitance from envr to VDD (10.3 fF for
  the 6.3 x 8.9 um pocket). Fix: xdpw is dropped from circuits/envelope.spice, because the
  extracted netlist carries that junction as capacitance. Its leakage is not simulated.

Extracted envelope low and late at slow (layout)
  The first extracted envelope sat 85 mV below the schematic at slow, 0.7 V drive (ENV 0.352
  against 0.436 V), and a block run of envelope_pause there (the deck of sweeps/envelope_block.toml
  with the extracted envelope) lagged 1.036 us against 0.966 us. Two loads caused it:

  - The y trunk ran 105 um through the limiter column up to xcc2 and the x trunk 59 um beside
    vc's, which cut the swing of x by 8% in the waveform. Fix: the limiters below the attenuator
    and xcc2 right above it (y 12.3 fF to VSS against 14.7 fF), x's trunk between two trunks
    that run elsewhere (x 9.9 fF to VSS and 1.7 fF to vc, against 12.3 and 4.9 fF), and ENV's
    resistors first in the bank (ENV 12.3 fF in all). The run then lagged 1.029 us.
  - Magic puts about 0.105 fF/um2 between the plates of every MIM on top of the device, so AVG
    had 66 fF more, the hold 30 fF and the filter nodes 4 to 10 fF each. On the second layout a
    run without AVG's extracted caps lagged 1.004 us, and one without those of x and the
    attenuator 1.017 us with ENV back at 0.433 V. Fix: xca at 24.45 um, so that the MIM and its
    plate parasitic make the 1.27 pF of the schematic.

  The block run now lags 1.006 us (0.944 us on the schematic with the smaller xca), and ENV
  sits 61 mV below the schematic. The rest is the plate parasitic of
  xce, xcm and xcenv, whose sizes were set by simulation and are left as they are. ask100 on the
  chip was not run.
Narrow inner strip under met1's minimum area (layout)
  The first DRC of the drawn comparator (signoff run signoff/comparator.toml --only drc,lvs)
  found one met1.6 error, in KLayout's deck and Magic's rules alike, on kj_1, the inner strip of
  the w=0.42 injector stack. A strip without a trunk keeps only the met1 over its contacts,
  0.06 um2 on a 0.42 um finger. Fix: the comparator's layout script stretches such a strip's
  met1 to 0.37 um along the finger, 0.085 um2.

Extracted comparator widens the hysteresis (layout)
  On the extracted comparator the offset bench gave 23.5, 24.1 and 24.0 mV of hysteresis at tt,
  slow and fast without mismatch, against 21.8, 22.3 and 21.7 mV on the schematic (signoff sim
  signoff/comparator.toml offset --samples 0). The same tt deck with every extracted capacitor
  removed gave 21.8 mV, with only the capacitance to the rails 22.1 mV. At half the ramp rate
  the excess over the capacitor-free netlist fell from 1.8 to 1.3 mV, close to the square root
  of the rate, so it is the trip's delay on the 0.8 mV/us ramp, spread over A, B, O2, G and H.
  Cutting single couplings changed it by 0.3 mV or less. A to O2 went from 3.2 to 1.2 fF and
  is kept. K to XP and H to S went from 6 and 8 fF to under 2 fF with a new trunk order, which
  made slow and fast 0.2 to 0.3 mV worse, so it was not kept. Accepted: cmp_hyst holds at every
  corner, and cmp_hold and cmp_reach over 30 samples at tt.

Clock without a clock on the drawn layout (layout)
  The first drawn clock gave no clock at all at tt, 0.7 V (duty through signoff/clock.toml,
  extracted block): out swung from 0.09 to 0.69 V on the 0.9 V rail and ob never fell below
  0.23 V. The schematic had no wire load on the clock, and Magic found about 15 fF on out and
  13 fF on d1, as much again as their devices. out moves on 0.3 to 0.5 uA at 13.56 MHz, so its
  swing is set by its slew. The trunks then ran the whole height of the block, and out, ob and
  CLK coupled 12 fF to each other along them.
  Attempts: (1) trunks cut to their wires (primitives.trunks()), and poly dummies in place of
  shorted dummies on the out and d1 strips, which took the couplings to 1 to 4 fF, but out
  still carried 14.7 fF and the clock stayed absent at tt, 0.7 V. (2) Tail and bleed doubled
  (ten tail units, three bleed units, 1.3 uA): the schematic gave 44.1 to 47.8% at 0.7 V and
  52.8 to 59.4% at 3 V, the extracted block 39.9 to 42.7% at tt, 0.7 V, 5.0 to 35.3% at slow,
  0.7 V and 65.7 to 86.3% at slow, 3 V. The former clock missed 60% at slow, 3 V even on the
  schematic (62.1%), a case that no bench had run, since the chip's rows see LA clamped.

Drawn clock slow on its own wiring (layout)
  The drawn clock of bb638a6 gave 39.9 to 42.7% at tt, 0.7 V (signoff sim duty, extracted block),
  and missed at slow. Magic found 16.7 fF of wiring on out, 12.9 fF on d1 and 18.1 fF on s,
  from met2 tracks that ran along the whole NB row and from trunks that spanned every row.
  Attempts, each run of the duty deck on the extracted block unless said otherwise:

  1. out's devices in one short stack (pair, mirror, first inverter, two bleed units as one
     device beside the inverter), the drains of the pair and the mirror joined by met1 risers
     in place of tracks, and a first inverter of a long lvt nfet and a short pfet, whose
     threshold is lower at 0.9 V and higher at 1.9 V than before. out fell to 8.3 fF and d1 to
     6.5 fF, but the duty rose to 56.9 to 58.7% at tt, 0.7 V and to 66.5 to 76.6% at slow,
     3 V. In the slow, 3 V waveform d1 fell to 1.16 V as g1 rose, since the charge of s went
     through xm1, and recovered only to 1.45 V over the low half, so xm4 kept sourcing and out
     crossed the inverter about 20 ns after g1 fell through g2 against about 10 ns on the rise.
  2. The same netlist with four bleed units: 53.8 to 59.5% at slow, 45.0 to 56.4% at tt and
     fast. The mirror at l=0.5 in place of l=1 made slow, 3 V worse (65.0 to 70.9%). With the
     capacitors of s taken out of the netlist, slow gave 51.2 to 54.1% at 0.7 V and 45.0 to
     50.1% at 3 V, so the tail row's s track along ten units was the largest single cause.
  3. The tail as two w=3.7 devices on one s strip (s at 6.6 fF) and four bleed units: every
     corner and drive between 41.9 and 52.2%, with fast, 0.7 V lowest.
  4. Three bleed units and a fourth of half a unit (w=1, l=8) beside them: slow, 3 V fell to
     39.4 to 45.6%, since the extra device also put 2.4 fF more on out.

  Fix: the layout of attempt 3 with three bleed units. Magic now finds 9.4 fF on out, 6.5 fF on
  d1 and 6.6 fF on s, and `signoff run signoff/clock.toml` passes on the extracted block with
  46.4 to 59.4% over tt, slow and fast at 0.7 and 3 V drive, slow at 0.7 V being the highest.
  The schematic gives 47.0 to 58.4% in the same runs (`signoff sim --schematic`), within
  3 points of the extracted block at 0.7 V, and 3 to 6 points higher at 3 V. The clock draws
  1.24 uA at tt on a 1.2 V rail without a carrier (operating point of the extracted block with
  the reference's schematic).

Drawn clock under mismatch on a 1.25 V rail
  With the drawn clock extracted, `signoff sim signoff/circlet.toml duty --corner tt --samples 30`
  gave 43.8 to 58.6% on the 0.9 V rail but 39.2 to 54.9% on the 1.25 V rail, so
  clk_duty_mm_min missed in samples 22 (39.2%) and 21 (39.5%). In a rerun of sample 22 that saved
  the inner nodes, out rose to only 1.01 V on the 1.25 V rail and crossed 0.6 V when g1 stood
  175 mV above g2 on a 195 mV sine, against 118 mV below it on the fall. The pull-up of out is
  xm4's copy less the bleed, about 0.65 uA nominal, and this sample's mismatch left it too weak
  to slew out past the inverter early. The levers are a larger tail against the bleed (0.16 uA
  of the iq budget is left at tt) or less capacitance on out, but slow at 0.7 V on the 0.9 V
  rail already reaches 59.4%, so a change must be checked at every corner again. Not yet tried.
DEMOD late after a 100% pause with the drawn comparator (layout)
  With the comparator extracted, ask100 at slow, 0.7 V lagged 1.250 us (0.967 us with the
  comparator's schematic and the envelope extracted), and cmp_step gave 0.59 to 1.19 us. Magic
  put 26 to 68 fF on each inner net (A 44.5, B 40.7, O2 38.1, G 55.6, H 57.3 fF). A, B and O2
  had their trunks halfway along 31 trunks, so every track crossed some 25 um of trunks, O2's
  load sat in the tail row three rows above xm5, and the steering switches sat 80 to 110 um
  below the hysteresis source and sink. The worst edge is DEMOD's rise after the first pause.
  The quick runs below are envelope_pause of sweeps/envelope_block.toml at slow, 0.7 V, with the
  reference, envelope and comparator extracted, and ask100 runs are of the whole chip with the
  rectifier, reference, envelope, comparator and clock extracted.

  1. Fast nets' trunks next to the devices, O2's load beside xo1 in the small pfet row, xm5 at
     the left end of the mirror row, and the steering switches in two rows of their own between
     the tail row and the hysteresis rows: A 31.7, B 33.1, O2 14.2, G 35.2, H 39.3, XP 18.9 and
     XN 15.7 fF. envelope_pause lagged 1.157 us and ask100 1.110 us.
  2. H's capacitor between the steering rows, A's mirror track no longer stretched to B's reach,
     and the source and sink first in their rows: A 26.4, H 34.5, XP 16.8, XN 13.2 fF.
     envelope_pause lagged 1.146 us, and cmp_step gave 0.48 to 0.95 us.
     In that waveform A sat at 0.68 V under xca during the pause and was still at 0.60 V when ENV
     passed G. It took 0.15 us more to fall to xm5's threshold near 0.48 V, and O2 then took
     0.13 us to rise. The extracted netlist was run again with one change at a time: xca at
     w=2 gained 26 ns, w=2.5 l=3 mirror fingers 28 ns, xm5 at w=0.75 l=0.25 0.10 us, and 0.05 uA
     more into O2 14 ns. xm5 at w=0.42 l=0.15 let O2 rise to 0.4 V in the held state.
  3. xm5 at w=0.75 l=0.25, xca at w=2 and the mirror in w=2.5 l=3 fingers, together:
     envelope_pause lagged 0.994 us and ask100 0.953 us. The nominal offset moved by about
     -2.4 mV at every corner (-1.36, -2.99 and 0.97 mV at tt, slow and fast, against 0.94,
     -0.34 and 3.38 mV), because the short xm5 trips with A some 70 mV higher. The comparator
     still draws 1.16 uA at tt. The same netlist without the capacitance of A and O2 lagged
     0.903 us, and without that of G, H, XP and XN 0.965 us.
  4. The VSS shield lines beside A and B were removed, since the trunks next to them now run at
     other heights: A 21.4, B 22.5, O2 13.0 fF. envelope_pause lagged 0.986 us.
     ask100 lagged 0.945 us, and signoff run signoff/comparator.toml passed (offset sigma
     3.33 mV at tt). The chip's cmp_offset over 30 samples at tt, slow and fast failed, however:
     sample 21 had an offset of -11.6 mV at slow, so cmp_hold fell to -0.82 mV and cmp_reach rose
     to 22.3 mV (hold 0.86 mV at tt). The same sample with the w=5 l=6 mirror gave -8.9 mV, and
     with xm5 back at w=3 l=1 -8.4 mV, so the 15 um2 mirror and the short xm5 each cost about
     3 mV there.
  5. Mirror fingers of w=3.5 l=4.2 (29 um2), with xm4 4% narrower than xm3 to take back the
     short xm5's systematic offset, in their own islands: ask100 lagged 0.974 us, but cmp_hold
     fell to 0.24 mV at fast (sample 10, four samples under 3 mV) and cmp_reach rose to
     21.9 mV. cmp_step at fast, 0.26 V found no falling trip. OUT rose at the step and stayed
     high, with xca at w=0.42 or w=1 and without the narrower xm4 as well, and fell again only
     with xm5 at w=1.5 l=0.5 or larger. That xm5 with the w=5 l=6 mirror held sample 21 at
     3.8 mV at slow, but the quick run lagged 1.064 us.

  Kept: the layout of attempt 4 with the circuit as before (xm5 w=3 l=1, xca w=0.42, mirror
  w=5 l=6 in shared islands), 241 x 199 um. Magic puts A 23.9, B 31.7, O2 12.9, G 33.4,
  H 32.9, XP 16.0 and XN 12.3 fF on the inner nets. ask100 at slow, 0.7 V lags 1.089 us, so
  ask100_lag is still missed, and cmp_step gives 0.47 to 0.95 us (extracted). The chip's
  cmp_offset over 30 samples holds: offset sigma 2.20 to 2.34 mV, hysteresis 22.13 to 23.07 mV,
  hold 3.52 mV and reach 18.43 mV at worst (fast, sample 25), 1.16 uA at tt. The delay left is
  the first stage at the 0.8 uA tail. A faster first stage without a larger offset needs more
  tail current than the 0.05 uA that the current budgets leave, or a second stage whose trip
  does not sit above B.

DEMOD late after a 100% pause with every block drawn (layout)
  With the comparator's faster layout kept, ask100 at slow, 0.7 V still lagged 1.089 us (whole
  chip, rectifier, reference, envelope, comparator and clock extracted), because the circuit
  changes that took the comparator under 1 us cost cmp_hold over mismatch (the note above).
  AVG's capacitor was then made smaller, so that AVG falls further in the pause and DEMOD rises
  earlier, at the cost of swing at fast. In the same whole-chip runs, xca at w=22 gave 0.995 us
  and a swing of 26.4 mV at fast, 0.7 V, and xca at w=20.5 gave 0.934 us and 25.6 mV. Fix: xca
  at w=20.5 (0.84 pF, and some 45 fF more from Magic). AVG's time constant falls with it, and
  was not fitted again.
  to slew out past the inverter early. Out is slewed for most of each half cycle, so the
  duty follows the ratio of its pull-up to its pull-down, and the bleed, taken off the pull-up
  only, magnifies the mirror's error in that ratio.

  Attempts, each a run of signoff's own mismatch deck (the seed reproduces the sample) with the
  extracted clock of f5abe77 and its device sizes edited in the extracted netlist, so that out's
  wiring stays as drawn. Samples 22 and 21 are on the 1.25 V rail, the other figures are the part
  without mismatch on the bench of signoff/clock.toml:

  1. Tail at w=4.4 and two bleed units (about 1.33 uA, pull-up 0.93 uA): samples 22 and 21 rose
     to 48.9 and 50.4%, but slow, 0.7 V gave 64.6%. With the first nfet at l=4 slow, 0.7 V came
     back to 56.4% and sample 22 held 43.0%, but slow, 3 V reached 68.0%. The two bleed units
     no longer pull out down while the mirror turns off after the large swing.
  2. Tail at w=4.2 with three bleed units (1.39 uA): samples 22 and 21 at 43.9 and 45.0%, slow,
     0.7 V at 60.5%. The first nfet at l=2 on top took slow to 57.2% but sample 22 to 40.7%,
     since its gate adds about 3.5 fF to out.
  3. Attempt 2 with the first nfet at regular vt (w=0.42 l=1): slow, 0.7 V at 55.7%, slow, 3 V
     at 56.6%, fast, 0.7 V at 44.3%, sample 22 at 42.0%. The first pfet at w=3 in its place gave
     56.9% and 41.9%, with more gate on out.

  Fix: attempt 3 drawn (the tail row at w=4.2, xn1 a regular nfet). The clock draws 1.39 uA at
  tt on a 1.2 V rail without a carrier (operating point of the extracted block with the
  reference extracted, against 1.24 uA before). `signoff run signoff/clock.toml` passes on the
  extracted block with 44.3 to 56.7% over tt, slow and fast at 0.7 and 3 V drive, fast at 0.7 V
  lowest and slow at 3 V highest. The schematic gives 46.0 to 58.3% in the same runs
  (`signoff sim --schematic`). Over 30 samples at tt (`signoff sim signoff/circlet.toml
  duty --samples 30`, clock and reference extracted) the 0.9 V rail gives 42.3 to 56.3% and the
  1.25 V rail 40.6 to 54.8%, so both mm rows hold, but sample 7 on 1.25 V keeps only 0.6 point.
  In sample 22 at 1.25 V out now swings 0.03 to 1.21 V and crosses the inverter at 178 mV of
  g1 less g2 on the rise and 165 mV below on the fall. On the 0.9 V rail the regular-vt
  threshold costs margin instead: in sample 14 (42.4%) out crosses on the rise only at 194 mV of
  a 195 mV swing, so the lowest parts of the 0.9 V rail now sit at the input's peak.

Circuit fault on a schematic that the chip no longer simulates (test)
  The injector_on_pb fault patched only circuits/reference.spice. Once the chip's benches took
  the reference's extracted netlist, that patch no longer reached what ref_start simulates. Fix:
  the patch moves the injector's drain to PB in layout/reference.py as well, with a build of
  make layout, and ref_start then reads 1000 us at every corner in the fault's run.

DEMOD low on a steady carrier after field-on and after the tag's answer
  On an unmodulated carrier nothing but the comparator's hysteresis holds DEMOD, so a state
  that a disturbance left is kept until the reader's next edge of the other sense. fieldon from
  an empty rail gave demod_ready = 0 at 1.4 and 3 V drive at every corner (extracted blocks):
  at tt, 3 V DEMOD fell at 7.5 us and stayed low through the dip at 80 us. The waveforms showed
  two causes in the comparator's start-up, not in the envelope:

  - After the injector's overshoot of N, Q settles 15 to 20 us later than N, and meanwhile the
    hysteresis source outruns its sink. The difference, 305 nA at 5 us and 54 nA at 8 us at tt,
    3 V (from G, H and INN on the schematic), flowed through R_s and R_h into AVG's 1.6 MOhm,
    after the envelope's field-on hold had let AVG go at 2.5 us. AVG rose 44 mV over ENV, and
    then settled inside the hysteresis.
  - The tail starts before the mirror's diode has charged its 1 pF, so A rose and DEMOD fell for
    0.1 to 0.2 us with the rail at 1.0 to 1.3 V (3.3 us at tt, 3 V; 6.3 us at tt, 1.4 V).

  The answer bench (LM toggling for 20 us, then a 10% dip 15 us later) showed the other case at
  fast, 0.7 V: LM lowered LA by 6% and ENV by 34 mV, DEMOD fell, and after the answer ENV rose
  over AVG by only 12.9 mV against a trip point near 12 mV, as the rail recovers slowly. The
  schematic missed the dip's falling edge, and the extracted blocks recovered 1.7 us after
  LM's last pulse.

  Attempts, each run with `signoff sim` on the schematic at the corners named:

  1. INN held at VSS while a copy of the source outran 1.2 times a copy of the sink: 1.4 and 3 V
     passed, but the copies slowed Q further, and at 0.7 V the comparison node crossed slowly and
     held INN only in part. On the extracted blocks tt and fast, 0.7 V fell to demod_ready = 0,
     with ENV less AVG at -12.9 and -15.5 mV.
  2. The comparison squared by an inverter and followed by a 4 us hold, then a 10 us one, and
     then also set while K was low: fast, 0.7 V still fell, at -17.9, -18.4 and -13.2 mV. A
     difference of 6 to 7 nA, under the copies' 1.2 ratio, lasted from 29 to 35 us there.
  3. A hold set while K is low and released by a timer drained by an eighth NB unit: it held at
     0.7 V, but at fast, 3 V NB overshoots to 0.91 V while the reference starts and emptied the
     timer within 4 us, and ENV less AVG reached -13.1 mV.

  Smaller failures on the way: the busy node of the answer hold was first set by an lvt pfet,
  whose leakage at fast, 70 C outran its quarter-unit drain and held AVG 125 mV under ENV on a
  steady carrier, so it is a regular-vt pfet. O2 pulled up by a regular-vt pfet from K lost to
  the second stage at a 1.05 V rail, so A is held down instead.

  Fix: the comparator holds A at VSS while K is low, and holds INN at VSS until RUN, reset while
  K is low, has charged from a share of the VGS-over-R current, which rises without overshoot.
  The envelope pulls AVG about 80 mV under ENV through a half unit while LM toggles and for
  about 2 us after its last pulse. The answer hold adds nothing on a steady carrier. With both
  blocks drawn and extracted (`signoff sim signoff/circlet.toml fieldon answer`), demod_ready is
  1 at every corner and drive, ENV less AVG stays at -3.5 mV or above from DEMOD's first rise
  to the first edge (-2.8 mV at fast, 0.7 V), INN is let go 20 to 57 us after field-on, and
  AVG is within 3 mV of ENV 30 to 70 us after it (slow, 0.7 V the latest). The answer bench
  has no missed or extra edge, with lags of 0.30 to 0.58 us.

Comparator hold margin over a new draw of samples
  The start-up holds add devices to the comparator, so the fixed-seed samples draw other
  mismatch. Over the new draw cmp_hold fell to 2.48 mV at fast, sample 5, with an offset of
  8.46 mV, of which 3.38 mV is the part's own at fast (extracted comparator, the same figure as
  before the holds). 2.32 mV of that is AVG's shift from the source outrunning the sink by about
  1.4 nA on a 1.95 V rail, where the source's drain sits far below its diode's. Fix: the source
  units are 3% narrower than the diode's. The offset without mismatch is then -2.0, -0.7 and
  +1.9 mV at slow, tt and fast, and over 90 samples cmp_hold is 3.83 mV or more and cmp_reach
  17.8 mV or less (`signoff sim signoff/circlet.toml cmp_offset`, extracted).

Envelope step bench inside the comparator's start-up hold
  The envelope's own configuration failed env_step after the comparator gained its start-up holds:
  11.6 mV at tt, 3 V and 13.9 mV at slow, 3 V against 45 mV (clean-clone CI run, extracted
  envelope with the comparator's schematic as its load). The bench steps its rail up in 1 us and
  sent its first dip at 15 us. In the tt, 3 V waveform AVG sat at 7 mV, held by the comparator,
  and ENV 45 mV under its settled level, until the hold let go at 15.9 us, inside the dip; ENV
  then rose 44 mV within 0.5 us, against the dip. AVG left VSS at 12.1, 15.9 to 16.2 and 20.1 to
  22.0 us at fast, tt and slow, so at slow the whole first dip fell inside the hold. Fix: the
  bench's dips start at 30 us, as the chip's frames do, and the run is 15 us longer. env_step is
  then 54.9 to 69.3 mV (`signoff sim signoff/envelope.toml step` at each corner, extracted
  envelope).

Rail and trim depth while LM toggles, with the answer hold
  With the envelope's answer hold, depth_trim at slow, 0.7 V gave depths of 3.21, 3.81, 4.44 and
  5.04% for codes 0 to 3 and a smallest step of 0.600 point (clean-clone CI run of d041d32),
  against 3.31, 3.96, 4.60 and 5.23% and 0.627 point for 2b555f0 at the same corner; the rail at
  code 3 sat 12.4 mV lower after 100 us and was still falling. A run of code 3 with the
  envelope's LM input tied to VSS gave 5.23% and the old rail, so the hold is the cause. A 40 us
  run of code 3 with the envelope's and the comparator's supplies measured apart showed it: the
  hold pulls AVG about 105 mV under ENV while LM toggles, and the comparator, driven that far,
  draws 1.25 uA against 0.82 uA near balance (0.98 uA with AVG 26 mV under ENV before LM
  starts), while the envelope draws 0.1 uA more. Not mended yet: a shallower pull, which would
  cost the comparator less, was not tried. depth_step stays in signoff/pending with the new
  figure; backscatter_rail holds at 1.018 V.
