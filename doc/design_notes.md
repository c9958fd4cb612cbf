# circlet-front design notes

These notes keep the design figures behind the blocks, each with the run that made it. The results of the sign-off are in the README and the datasheet.

## Demodulator design figures

These are read off the waveforms, not judged by signoff:

- ENV step of a 10% dip (ask10.env_step_mv, printed beside the ask10 figures of the same
  run): 48.1 mV at fast, 1.4 V, the smallest, to 76.7 mV at slow, 1.4 V; 54.9 and 55.1 mV at tt
  and slow, 0.7 V (the CI run above).
- DEMOD first high after field-on (fieldon.ready_us, clean-clone CI run of 647b8d9, extracted
  blocks): 31.1, 34.7 and 39.6 us at fast, tt and slow at 0.7 V drive, 5.5, 6.2 and 7.6 us at
  1.4 V and 2.7, 3.2 and 3.6 us at 3 V, before the first data edge at 80 us. The lowest ENV less
  AVG from then to 1 us before that edge (fieldon.env_avg_min_mv) is -2.2 mV (fast, 1.4 V).
- The ENV ripple and the AVG time constant are measured by sweeps/envelope_block.py; the
  figures are in the next section.
- The comparator's own figures are in the next section. `make ask10-mm` runs the Type B frame
  over 10 mismatch samples at tt and records each sample in doc/figures/ask10_mm.csv. With the
  open-loop comparator, R_s on AVG's side and the average at l=1800 it has no missed or extra
  edge, with lags of 0.272 to 0.450 us (`make ask10-mm MM_JOBS=8`, extracted core).
- Field-on over mismatch: `make fieldon-mm` (fieldon at tt, 0.7 V over 10 mismatch samples,
  outside CI) last ran on 2026-12-23, before the reference, envelope and comparator reworks and
  the comparator's start-up holds, and sweeps/fieldon_mm.toml extracts only the rectifier; it
  has not been rerun since, so field-on over mismatch with the present blocks is not measured.
  demod_ready judges DEMOD only once the rail has reached 0.9 V, where the blocks are specified
  to work. Below that DEMOD may be low or toggle; in the CI run of 647b8d9 its last rise came
  with the rail under 0.2 V at fast, 0.7 V and at 0.70 to 1.60 V elsewhere, at most 2.3 us after
  the rail reached 0.9 V (datasheet, section Field-on and the tag's answer).

## Envelope

AVG's resistor takes the follower's output (envr), so ENV carries only its ripple filter and
the comparator's gate, and follows the follower. The parts that the comparator's benches copy
are these:

| Part | Instance | Size |
|---|---|---|
| average resistor, from envr | xra | res_high_po w 0.35, 36 segments of l 50 (about 1.6 MOhm) |
| average capacitor | xca | MIM 20.5 x 20.5 (0.84 pF) |
| filter, first section | xrr, xcm | res_high_po 4 segments of l 50 (0.19 MOhm), MIM 10 x 10 (0.21 pF) |
| filter, second section | xrr2, xcenv | res_high_po 6 segments of l 50 (0.28 MOhm), MIM 6 x 6 (0.08 pF), beside the comparator's gate |
| hold on envr | xce | MIM 17 x 17 (0.59 pF) |
| low-knee resistor | xrs1 | res_high_po l 110 |
| high-knee diodes | xdp2, xdp3, xdn2, xdn3 | nfet_01v8_lvt w 8, l 0.15 |

xca was 25 x 25 (1.27 pF) until the blocks were drawn. With the drawn comparator ask100 at slow,
0.7 V then lagged 1.089 us, and xca at 20.5 x 20.5 brought it to 0.934 us, at a swing of 25.6 mV
at fast, 0.7 V (whole-chip runs with every drawn block extracted, doc/design_failures.rst).

The figures below predate the drawn blocks. They come from one `signoff sim signoff/circlet.toml ask100 ask10 fieldon quiescent
demod_mm -j 8` run at every corner and drive on the whole chip, with the extracted rectifier core
and the schematics of the other blocks, the open-loop comparator included. The ripple (half the
peak-to-peak of ENV less its trend, over settled stretches before each edge) and AVG's time
constant (fitted to its decay 3 to 8 us after the frame's last falling edge) were read from the
same ask10 waveforms with the functions of sweeps/envelope_block.py.

| Corner | Drive | swing_mv | env_step_mv | ripple (mV) | AVG time constant (us) | ask10 lag (us) | ask100 lag (us) |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 29.8 | 54.9 | 1.60 | not fitted | 0.288 | 0.741 |
| tt | 1.4 V | 38.9 | 62.8 | 2.03 | 2.86 | 0.251 | 0.607 |
| tt | 3.0 V | 31.8 | 50.5 | 2.54 | 2.90 | 0.304 | 0.456 |
| slow | 0.7 V | 29.1 | 55.1 | 0.88 | not fitted | 0.454 | 0.932 |
| slow | 1.4 V | 48.0 | 76.7 | 1.26 | 3.62 | 0.330 | 0.853 |
| slow | 3.0 V | 33.5 | 52.1 | 2.27 | 3.54 | 0.466 | 0.696 |
| fast | 0.7 V | 28.4 | 51.0 | 3.13 | not fitted | 0.202 | 0.697 |
| fast | 1.4 V | 29.7 | 48.1 | 3.70 | 2.26 | 0.223 | 0.385 |
| fast | 3.0 V | 31.2 | 48.9 | 4.32 | 2.54 | 0.218 | 0.269 |

Every ask10 and ask100 run is free of missed and extra edges, ask10_swing holds with 28.4 mV at
fast, 0.7 V, and ask100's worst lag is 0.932 us at slow, 0.7 V, after the first pause of the
REQA, which follows a long idle. The rails (ask10 0.974 V, ask100 1.127 V at their lowest) and the
clock rows hold in the same runs. fieldon gives demod_ready = 1 at every corner, with DEMOD first
high at 29.6, 33.0 and 38.1 us at fast, tt and slow, and quiescent gives 2.36 uA at tt, 1.0 V.
demod_mm holds all 30 samples with lags of 0.545 to 0.609 us. Note the gaps:

- AVG's time constant is 2.26 us at fast and 2.86 us at tt, under the plan's 3 to 5 us
  (`signoff/pending`, envelope_average_budget). A longer average gives fast more swing, but
  ask100 at slow then passes 1 us (doc/design_failures.rst, 'Average moved to the follower's
  output' and 'DEMOD late after a 100% pause with the open-loop comparator').
- ENV's ripple at fast is 3.1 to 4.3 mV, over the plan's 3 mV (`signoff/pending`,
  envelope_ripple_budget). 0.13 pF on ENV brings it to 3.3 mV at 3 V drive, but ask100 at slow,
  0.7 V then lags 0.987 us.
- At 0.7 V drive the rail still falls through the frame and ENV with it, so no time constant is
  fitted there.

`make envelope-block` runs the envelope, comparator and reference alone on the antenna model at
every corner and drive, outside CI, with rows on the swing, step, ripple, time constant and
pause lag in sweeps/envelope_block.toml. The block decks supply the rail that the drive gives the
chip, and LA is not loaded by the pump, so at 3 V drive it peaks near 3 V where the chip's LA
reaches about 2.3 V, and ENV there reads about 0.15 V higher than on the chip. It was last run
with the average at l=2200 and the comparator of that time, and not since the average moved to
l=1800.

## Comparator

The comparator is open loop. A pfet_01v8_lvt pair (w=48 l=1.5, body on its tail, 0.8 uA) drives
an lvt mirror (w=10 l=6), a common-source second stage and two inverters, which give OUT and its
complement OB. ENV drives the pair's gate directly. The hysteresis is applied at the other input:
one current I_h of about 34 nA passes through R_s (four res_high_po segments, about 0.34 MOhm)
between INN and the pair's other gate G, one way or the other as OUT steers it, so the trip
points sit at AVG plus or minus I_h R_s.

- I_h is a VGS-over-R current (R_v, 3.8 MOhm of the same poly as R_s, so the poly's spread
  cancels) mixed with a small PTAT share, which keeps the hysteresis flat over the corners. The
  source and the sink copy one diode current through large units, so they differ only by their
  mismatch.
- A replica R_h carries I_h the other way into H, which holds a 0.1 pF MIM capacitor. INN then
  takes only what the source and sink do not share, and the charge that G's step draws on a
  toggle comes back from H.
- R_s sits on AVG's side because on ENV's side its delay with the pair's gate made DEMOD late
  after a 100% pause (ask100 at slow, 0.7 V lagged 1.195 us, design failure 'DEMOD late after
  a 100% pause with the open-loop comparator'). AVG moves slowly, so the delay costs nothing
  there.
- The steering switches are minimum devices, because the output's swing couples into G through
  them against the toggle, which made 3 of 30 samples chatter with w=1 l=0.5 switches.
- Two clamps keep A near the second stage's threshold in either held state (xca in the low
  state, xcf in the high state), which took about 0.3 us off the step delay at tt.

The figures below come from one `signoff sim signoff/circlet.toml cmp_offset cmp_step -j 8` run
on the schematic at every corner, cmp_offset over 30 samples and without mismatch, and cmp_step
at both ends of its input range. The kicks and shifts are read on cmp_offset's unloaded copies
of ENV's and AVG's networks without mismatch.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| cmp_hyst (hyst_mv without mismatch) | 21.89 mV | 22.43 mV | 21.80 mV | 21 to 25 mV |
| cmp_hold (hold_mv, worst of 30) | 6.81 mV | 7.06 mV | 4.53 mV | at least 3 mV |
| cmp_reach (reach_mv, worst of 30) | 15.82 mV | 15.35 mV | 17.97 mV | at most 20.4 mV |
| cmp_hyst_sigma | 0.59 mV | 0.66 mV | 0.52 mV | at most 1.5 mV |
| cmp_offset (offset sigma) | 2.08 mV | 2.18 mV | 1.97 mV | at most 4 mV |
| offset without mismatch | 0.62 mV | -0.60 mV | 3.17 mV | |
| cmp_current (icmp_ua, OUT low) | 1.16 uA | | | at most 1.4 uA at tt |
| bias_spread | 4.1% | | | at most 6% at tt |
| ENV kick, rising and falling trip | 6.70, 6.68 mV | 5.37, 5.71 mV | 7.04, 6.32 mV | plan: under 1 mV |
| AVG kick, rising trip | 0.89 mV | 0.87 mV | 0.70 mV | plan: under 1 mV |
| AVG shift (avg_shift_mv) | 0.53 mV | -0.32 mV | 2.33 mV | plan: under 1 mV |
| cmp_step, ENV at 0.26 V on 1.0 V | 0.49 us | 0.63 us | 0.37 us | at most 0.3 us |
| cmp_step, ENV at 1.31 V on 1.81 V | 0.53 us | 0.73 us | 0.43 us | at most 0.3 us |

Note the gaps:

- ENV's kick is the swing of A through the pair's gate-drain capacitance, against the toggle,
  and 1.5 to 2.1 mV of it is left 0.2 us after the trip. It does not make the slow ramp of
  cmp_offset toggle more than twice in any of the 90 samples.
- At fast the difference between source and sink shifts AVG by 2.3 mV, which moves the offset
  to 3.2 mV without mismatch and leaves the worst hold at 4.5 mV.
- cmp_step misses. The unloaded ENV alone takes 0.14 to 0.25 us to reach the trip point, and
  the pair needs about 0.27 us at a few mV of overdrive (doc/design_failures.rst, 'Comparator
  step delay (open)').

## Clock

The clock extractor couples LA through a MIM divider (about 0.28) onto one gate of an
nfet_01v8_lvt pair whose other gate is the same bias held by a large MIM, and a single pfet mirror
turns the pair into one output node, out, which two inverters buffer onto CLK. A bleed of three
unit sinks holds out low without a carrier and speeds its fall at large drive. The pair's and
the mirror's offsets move the switching point on the sine at the pair's gate, about 0.19 V peak
at 0.7 V drive, so they are sized for a few millivolts (pair w=4 l=1 and mirror w=2 l=1, each as
two fingers).

out moves on less than a microampere at 13.56 MHz, so its wiring sets the duty. The first drawn
clock had about 15 fF of wiring on out and did not switch at tt, 0.7 V (doc/design_failures.rst).
In the drawn clock the pair, the mirror, the first inverter and the bleed sit in one short stack,
the drains of the pair and the mirror join on met1 risers, and the tail is two w=4.2 l=4 devices
on one short source strip, so Magic finds about 9 fF on out and 7 fF on d1. The first inverter is
a regular-vt nfet (w=0.42 l=1) against a pfet_01v8 (w=1.5 l=0.15), so its threshold rises with
the rail. The clock draws 1.39 uA at tt on a 1.2 V rail without a carrier (extracted clock and
reference, operating point).

The duty bench (benches/duty.spice) runs the clock alone on the antenna model, with the
reference's schematic for NB and the rest of the chip as its nominal 3 pF. It is supplied at
the rail that the drive gives the chip, 0.9 V at 0.7 V drive and 1.9 V above 1 V of drive, and
sends two 10% dips from 15 us. A row may set the rail itself (vrail), and the mismatch rows run at 0.9 V and at 1.25 V, the rail that 0.7 V drive gives the chip at tt. duty_min_pct, duty_max_pct and clk_missing are measured from
12 us, once the reference has settled from the supply ramp.

| Run | duty_min_pct | duty_max_pct |
|---|---|---|
| before the rework, 30 samples at tt, 0.7 V | 36.3 | 61.4 |
| after the rework, 30 samples at tt, 0.7 V on a 0.9 V rail | 41.6 | 55.5 |
| arrayed reference, 30 samples at tt, 0.7 V on a 0.9 V rail (rows clk_duty_mm_min, clk_duty_mm_max) | 40.7 | 53.4 |
| arrayed reference, 30 samples at tt, 0.7 V on a 1.25 V rail (same rows) | 40.8 | 53.5 |
| drawn clock, 30 samples at tt, 0.7 V on a 0.9 V rail (extracted clock and reference) | 42.3 | 56.3 |
| drawn clock, 30 samples at tt, 0.7 V on a 1.25 V rail (extracted clock and reference) | 40.6 | 54.8 |

All are `signoff sim signoff/circlet.toml duty --corner tt`, the first four on the schematic. The ask10 rows
judge the clock inside the whole chip at every corner and drive, where the pump loads LA to
about 2.3 V at 3 V drive.

CLK overshoots the rail briefly after each edge in the ask10 runs. Runs of the duty deck with a
tenth of the time step show most of it to be the 2 ns step of the whole-chip benches, and the rest
the output stage's gate-drain charge (doc/design_failures.rst).

## Reference

The beta multiplier's seven core devices are 3 x 3 arrays of the bias unit, three strings of
three w=1 l=4 devices in series. An array keeps the unit's W/L and threshold, so the single
units that copy NB and PB in the other blocks carry the core's current, and it has nine units
of area, which brings the mirror's mismatch against the ln 4 drop to a third. Single w=3 l=12
devices have the same W/L, but their copies carried about 40% more. A string of 16 units beside
the NB feed evens out the NB and PB copies, and the ten res_high_po segments are l=58.5 (about
590 kOhm). The core draws 0.198 uA at a 1.0 V rail, tt.

| Figure (schematic) | Single-unit core | Arrays |
|---|---|---|
| NB unit at the rail (refstart's load), tt, slow, fast | 108.8, 84.7, 161.3 nA | 108.9, 87.4, 154.7 nA |
| PB unit with its drain 0.3 V under the rail, tt, slow, fast | 101.5, 81.3, 139.6 nA | 101.7, 83.1, 135.6 nA |
| cmp_offset.icmp_ua, sigma over mean of 30 samples at tt (row bias_spread) | 14.9% | 4.4% |
| cmp_offset.icmp_ua without mismatch, tt, slow, fast | 2.11, 1.50, 3.26 uA | 2.17, 1.58, 3.21 uA |
| refstart.settle_us, every corner | 0 us | 0 us |
| refrestart.settle_us, tt, slow, fast | 3.9, 9.9, 2.9 us | 8.3, 19.3, 7.3 us |
| quiescent.iq_ua, tt, 1.0 V | 3.99 uA | 4.04 uA |

The runs are `signoff sim` runs of refstart, refrestart, cmp_offset and quiescent, and the PB
figure comes from a deck that loads both cores with single units. The arrays put 45 unit gates
on NB and 34 on PB, so the core settles more slowly after a supply ramp. refstart also settles
within 12 us at ramps of 1 us, 10 us and 1 ms at every corner, and at 10 ms at slow.

## Load modulation

LM switches graded legs of equal res_high_po units (w=1, l=5, about 2 kOhm with its heads) from
RFX to VSS, and the static pins LMT1 LMT0 choose which legs LM switches. Every leg sits behind
C1, whose reactance (about 580 Ohm at slow, 730 Ohm at fast) bounds the conductance that any leg
adds at LA, so the legs are graded rather than equal.

| Code (LMT1 LMT0) | Legs switched by LM | Total at tt |
|---|---|---|
| 00 | A: one unit | about 2.0 kOhm |
| 01 | A and B: B is three units in series | about 1.5 kOhm |
| 10 | A and C: C is three parallel chains of four units | about 1.15 kOhm |
| 11 | A, B, C and D: D is four units in series, through both trim switches | about 0.86 kOhm |

The backscatter bench toggles LM every 16 carrier periods (847.5 kHz, period 16/f_carrier from
benches/field.spice) from 10 us, from a rail preset at 0.9 V, and every figure is taken from
20 us to the end of the 100 us run. depth_trim is a command bench that runs the same deck at the
four codes at once, each from a rail preset near its own toggling rail, and prints each code's
figures with the code as a suffix, depth_step_min_pct (the smallest rise of depth_pct from one code
to the next) and deepest_code (the deepest code whose rail holds 0.9 V). A code whose rail still
drifts by more than 2 mV over the run prints no vdd_min. The rows backscatter_rail,
backscatter_depth and backscatter_sideband take code 0 of depth_trim.

| Figure | Measurement |
|---|---|
| depth_pct | drop of the LA peak from LM off to LM on, in percent of the LM-off peak, with each state read at the last carrier peak before LM leaves it and averaged over the run |
| upper_dbc, lower_dbc | reader coil current, v(src) - v(rdr), at fc + 847.5 kHz and fc - 847.5 kHz against the carrier, from a Hann-windowed Fourier integral over whole subcarrier periods |
| sideband_dbc | the larger of upper_dbc and lower_dbc |

Because the subcarrier period is exactly 16 carrier periods, the carrier and both sidebands fall
on bins of the window and do not leak into each other. A sideband below -110 dBc counts as
absent, and the measurement then fails with no figure printed, so a load modulator that has no
effect cannot pass as a weak one.

The tag loop is slow compared with the subcarrier, so the LA peak rises through every LM-off
state and falls through every LM-on state without settling. This is why depth_pct reads each
state at its end.

The depth of each code from `make depth-trim` (doc/figures/depth_trim.csv, with each code's
rail and sideband), whole chip on the extracted core:

| Corner | Drive | Code 0 | Code 1 | Code 2 | Code 3 | Smallest step | Lowest rail |
|---|---|---|---|---|---|---|---|
| tt | 0.7 V | 3.31% | 3.91% | 4.48% | 4.99% | 0.51 | 0.949 V |
| tt | 1.4 V | 1.95% | 2.18% | 2.32% | 2.37% | 0.05 | 1.722 V |
| slow | 0.7 V | 3.30% | 3.95% | 4.59% | 5.22% | 0.63 | 0.977 V |
| slow | 1.4 V | 2.03% | 2.32% | 2.54% | 2.69% | 0.15 | 1.809 V |
| fast | 0.7 V | 3.20% | 3.69% | 4.10% | 4.41% | 0.31 | 0.934 V |
| fast | 1.4 V | 1.88% | 2.04% | 2.11% | 2.07% | -0.03 | 1.599 V |

Each code step adds 0.31 to 0.65 point at 0.7 V drive (the least at fast), under the 1 point that the row
depth_step asks at slow (listed in `signoff/pending`). The legs sit behind C1, so the conductance
that any leg adds at LA is bounded by C1's reactance, and single-leg runs put the largest equal
step from code 0 near 0.85 point at slow (doc/design_failures.rst). At 1.4 V drive the clamp
holds the rail and the depth changes little with the code; at fast, code 3 is no deeper than
code 2 there. Every code keeps the rail at 0.93 V or more at 0.7 V drive, so the deepest code
that holds 0.9 V is 3 at every corner.

## Crossings

`make crossings` runs each block's shortest benches once, outside CI, at the crossings of the
corners; crossings/results.md holds every run, generated by crossings/run.py. The runs of
2026-12-23 started on commit 79097e1, with the reworked clamp, clock and loadmod, and went on
while commits that change no circuit landed: the comparator's new rows and rectify's 2 ns step,
so the later cases judge those rows and use that step. Cases on
signoff/circlet.toml simulate the extracted core; ss_rclow and ff_rchigh run on
crossings/crossings.toml, whose netlists are all schematics.

| Case | Result |
|---|---|
| slow at 70 C | rectify 1.248 V and 31.7%, overdrive 1.676 V, clamp margin 57.9 deg, ask10 without a missed or extra edge (lag 0.679 us, duty 46.5 to 57.8%); cmp_offset misses the tightened cmp_hyst band and cmp_current (below) |
| fast at 0 C | rectify 1.276 V, overdrive 1.801 V, clamp margin 57.5 deg, ask10 passes (duty 45.1 to 57.1%); cmp_offset misses cmp_hyst (20.3 mV) and cmp_current |
| fast at 70 C, 1.0 V rail | the reference runs pass; cmp_offset misses cmp_current (2.78 uA); whole-chip benches not run, since the pump makes their rail |
| ss, 0 C, low poly and MIM | overdrive 1.897 V (schematic), clamp margin 73.7 deg, every run passes; held as rows in signoff/crossings.toml on the extracted core |
| ff, 70 C, high poly and MIM | every run passes; rectify 1.435 V, clamp margin 72.1 deg |

These crossings ran the cross-coupled comparator that the open-loop cell has since replaced,
with the envelope and reference of that time, and `make crossings` was not rerun after those
reworks.

## Model

models/circlet.va holds a behavioural model of the rectifier core and the comparator in
Verilog-A. `make model` compiles it with OpenVAF into build/models/circlet.osdi, which ngspice
loads with `pre_osdi`; .ci/run builds it before the sign-off.

| Module | Ports | Gives |
|---|---|---|
| circlet_pump | amp out gnd | rail current against the carrier's peak amplitude at LA (the voltage on amp) and the rail; amp draws the RF power into LA divided by the amplitude, so PCE comes out of a DC operating point |
| circlet_clamp | vdd gnd | sense path and shunt current against the rail |
| circlet_comparator | inp inn out vdd vss | a latch whose offset and hysteresis are straight lines in the input common mode, the hysteresis counted in thermal voltages |

The pump's equations, with A the amplitude, V the rail and four stages:

    V_open = 4 (A - drop - drop_slope (A - 0.7 V))
    R      = share_res + device_res exp(-(A - 0.7 V) / device_scale)
    I_fwd  = (1 + rail_slope (V - 1.2 V)) / R * w ln(1 + exp((V_open - V) / w)),  w = 4 softness
    I_out  = I_fwd - V / bias_res
    P_in   = transfer 4 A I_fwd - conduction_res I_fwd^2 + idle_conductance A^2 / 2

share_res is the part of the output resistance that the pump capacitors set, device_res the
part of the devices, which falls as the drive grows, and bias_res the gate-bias ladders on the
rail. The clamp is a softened sense-diode current through sense_res plus a shunt that turns on
over knee_width about knee.

The model bench (benches/model.py, a command bench of signoff/circlet.toml) fits the model at
the corner it runs at and then checks it against the transistors:

- 32 pump runs on the extracted core, at eight drives from 0.5 to 1.8 V and rails held at 0.4,
  0.8, 1.2 and 1.8 V, with SENSE on VSS so that the shunt stays off. Each run is 40 us below
  0.8 V of drive and 20 us above, with a 2 ns step, and is read over its last 2 us.
- A DC sweep of the rail current with and without the shunt, no carrier, for the clamp.
- Triangle runs of the comparator schematic at common modes of 0.25, 0.33 and 0.42 of the
  supply, for its offset and hysteresis lines.
- Six check runs into load resistors, with the clamp in the loop and the rail preset where the
  model puts it, at drives between the fit drives (0.54, 0.61, 0.7, 0.7, 1.0 and 1.6 V into 120,
  120, 120, 60, 30 and 20 kOhm). A check whose rail still moves by more than 0.3% over its last
  8 us fails the bench. The compiled model then gives its rail at the same amplitudes and loads.

It prints vout_err_pct (the worst relative error of the rail, row model_vout), pin_err_pct (the
same for the RF power into LA), rout_kohm (the model's output resistance at 1.2 V amplitude and
a 1.2 V rail, row pump_rout) and the comparator's offset and hysteresis errors at 0.375 of the
supply, a common mode that was not fitted. Figures of the model bench at each corner, extracted
core, in the clean-clone CI run above (the runs of `make pce-sweep` gave the same figures):

| Figure | tt | slow | fast |
|---|---|---|---|
| vout_err_pct (row: at most 5%) | 1.24 | 4.20 | 1.68 |
| rout_kohm (row: at most 24 kOhm) | 20.8 | 20.6 | 20.4 |
| pin_err_pct | 5.7 | 1.3 | 11.8 |
| offset_err_mv | 0.01 | 0.00 | 0.00 |
| hyst_err_mv | 0.12 | 2.14 | 2.73 |

The worst rail error is at the lowest check, 0.54 V into 120 kOhm at slow, where the model
gives 0.671 V against 0.700 V. Below 0.5 V of drive the pump's internal nodes take longer than
the runs to settle (a 0.45 V check still fell by 2.8% over its last 8 us at slow), so the model
is fitted and used from 0.5 V only. The pump_rout row bounds the capacitor arrays: the drawn
design gives 20 to 21 kOhm, the plan's budget of 15 kOhm is missed (listed in
`signoff/pending`), and the planted fault tests/faults/flying_arrays_halved.patch, with C1 and
C3 at five units each, must fail it.

## PCE against input power

`make pce-sweep` runs the model bench at tt, slow and fast, then sweeps the compiled model of
each corner from 0.5 to 1.8 V of amplitude into 120 kOhm and the other blocks' load (a 223 kOhm
resistor, 6.5 uA at 1.45 V), and records the rail and PCE at each input power from -25 to 0 dBm
in doc/figures/pce_input_power.csv and .png (sweeps/pce_sweep.py). Input powers outside the
fitted amplitudes, and corners whose model run failed, are recorded as such.

## Sizing

The sizes in circuits/ start from gm/ID tables that sizing/gmid.py sweeps in ngspice (`make
tables`). Each table gives |ID| per um of width and gm/ID against |VGS| at |VDS| = 0.1 V, with
source and body at 0 V, at tt, ss and ff. `make sizing` runs one script per block
(sizing/pump.py, comparator.py, reference.py and envelope.py). Each reads the tables through
sizing/lookup.py, works from the block's budget and prints the figures behind every size, then a
list of the sizes with what set each one. tests/test_sizing.py checks that every listed size is
the one in the netlist, instance for instance, and that a missing or garbled table stops the
scripts with an error.

We size these from the tables and the budgets:

- Pump stages. L 0.5 is the shortest length whose forward to reverse current ratio at ff is
  within 90% of the best. W comes from 25 uA a stage at a forward drive of 0.5 V and is rounded
  down to four 15 um fingers, because the reverse charge bounds it from above. The drive is a
  chosen value between the bias plus the forward drop (0.475 V at tt) and that sum plus the
  largest forward body bias that the slope factor allows.
- Comparator input pair. The lvt mirror's 60 um2 a side puts 1.0 mV at the input by the
  kit's matching constants, which leaves 1.96 mV of the 2.2 mV offset target to the pair, or
  62 um2 a side. The pair has 72 um2 (w=48 l=1.5, 2.07 mV with the mirror), W/L 32 for its
  source-gate voltage at slow. R_s sets I_h from the middle of the hysteresis band.
- Reference. The PB unit is a pfet_01v8_lvt, since a pfet_01v8 unit needs more than the 0.9 V
  rail for 100 nA. The core devices are 3 x 3 arrays of units, and the degeneration is ten
  res_high_po segments, counted from n UT ln 4.25 at 100 nA and lengthened to l=58.5 by
  simulation so that the unit copies carry what they did with single-unit core devices.
- Pump capacitors. An output resistance of 15 kOhm would need 10.8 units a capacitor, but the
  drawn array holds ten, which gives 16.2 kOhm by 4 / (f C). The rail rows hold with them.

These sizes were set by simulation. The scripts print the figure of each run with its bench,
corner and netlist.

| Block | Sizes | Runs that set them |
|---|---|---|
| clamp | shunt W 28 L 0.25, gain stage W 6 L 0.5, sense diode W 8 L 2 | clamp_loop and overdrive at slow and at ss, 0 C with low passives, extracted core (design failure 'Clamp knee over 1.91 V at ss, 0 C with low poly') |
| comparator | tail of 4 double units (0.8 uA), R_s and R_h of 4 segments L 92, replica capacitor W 7 L 7, minimum steering switches, clamps on A | cmp_offset over 30 samples at tt, slow and fast and cmp_step at both ends, schematic (design failures 'Open-loop comparator chattered on the slow ramp', 'Toggle kick on ENV' and 'Comparator step delay (open)') |
| envelope | follower W 4 L 1, six sinks, hold and ripple filter capacitors | ask100 at slow, 0.7 V, extracted core (design failures 'DEMOD late after a short 100% pause' and, for the 0.08 pF on ENV, 'Average moved to the follower's output'), and for the first capacitor on ENV a block run on the schematic (design failure 'Carrier ripple on ENV at slow, 3 V drive') |
| reference | core arrays, trim string of 16 units, segments L 58.5, start-up release W 0.42 L 8 | refstart, cmp_offset over 30 samples and a deck of unit copies at tt, refrestart at slow, schematic (design failure 'Bias spread over mismatch') |

Note the gaps:

- The comparator's offset estimate (pair and mirror) is 2.07 mV, and the 30-sample runs give
  1.97 to 2.18 mV.
- The pump capacitors are over the 15 kOhm budget by the formula above.
- The envelope's sinks draw 0.6 uA against the envelope's 0.3 uA line in the quiescent budget.
  The iq row holds.
- No script covers the gate-bias ladders and capacitors, the clamp's resistors, the comparator's
  second stage, inverters, I_h branch, steering and clamps, the envelope's attenuator, clamp
  and average, or the clock and loadmod blocks.

## Plots

The datasheet plots in doc/figures/ are drawn by the plots package from bench runs kept in
build/plots/. `make plot-runs` runs rectify at tt, slow and fast at eight drives from 0.5 to 3.0 V
peak, and one ask10 and one ask100 run at tt, 0.7 V, all on the extracted rectifier core (about
35 min on 3 cores). `make plots` then draws each PNG and writes beside it a CSV of the plotted
figures, whose first line names the generator and the runs, so the plots can be redrawn without
simulating again. A missing run, column or figure stops `make plots` with an error.

| Plot | Contents | Runs |
|---|---|---|
| rectify | rail and PCE against drive | rectify, tt, slow and fast, 0.5 to 3.0 V |
| clamp | mean and peak rail over the last 20 us, 1.4 to 3.0 V drive | the same rectify runs |
| ask10, ask100 | LA envelope (peak per carrier cycle) with its mid-level edges, VDD and DEMOD with its half-rail edges | ask10 and ask100, tt, 0.7 V |
| clock | LA and CLK over eight carrier cycles in idle and into the first 10% dip, with the duty of each period | the ask10 run |

The 1.0 V and 25% lines are the specification's limits at 0.7 V drive. At 0.5 and 0.6 V the rail
is still falling when the 150 us run ends (drift_mv in rectify.csv, the change of the mean rail
between the two halves of the measured window), so vout there is above its settled value and
pce_pct includes charge drawn from the storage capacitor.
