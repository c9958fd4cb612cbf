# circlet-front

circlet-front is the analog front end of a 13.56 MHz contactless tag in SKY130. It turns the
voltage of a single-loop antenna into a 1.0 V or higher rail at 0.7 V peak drive, recovers the
reader's 10% and 100% ASK data and its carrier clock, and load-modulates the antenna for the
answer. The pump is a four-stage charge pump of nfet_01v8_lvt devices with static threshold
compensation: each rectifying gate is biased just below conduction from a neighbouring stage
node, and each device sits in its own deep n-well pocket with its p-well on the anode.

```
 reader 50 ohm --- Lr ~~k~~ Lt(Q) --+-- Ct --+------------ LA
                     (bench only)    |        |             |
                                    LB ------ +--- VSS      +--> rectifier (4-stage pump, clamp) --> VDD
                                                            |      | RFX                              storage
                                                            |   loadmod <-- LM
                                                            +--> envelope --ENV/AVG--> comparator --> DEMOD
                                                            +--> clock ---------------------------> CLK
                                                                 reference --> PB/NB to every block
```

| Port | Direction | Function |
|---|---|---|
| LA | analog | antenna terminal, swings about LB |
| LB | ground | antenna return, chip ground (VSS) |
| VDD | supply out | rail made by the pump, 1.0 V to 1.95 V, clamped |
| LM | input | load modulation, high switches the loadmod resistor onto RFX |
| DEMOD | output | recovered ASK data, high while the carrier is high |
| CLK | output | recovered carrier clock |

## Results

Figures come from the `signoff run signoff/circlet.toml` of `bash .ci/run` on a clean clone
(2026-12-23, 19 min wall, 136 core-minutes on 8 cores). Every whole-chip bench (rectify,
overdrive, ask10, ask100, demod_mm, fieldon, backscatter, quiescent, clamp_loop) simulates the
rectifier core's extracted netlist (Magic, capacitance only, 669 coupling capacitors) with the
other blocks as schematics; signoff's own table calls these "on the schematic" because the
configuration is of kind models. cmp_offset, refstart and refrestart run on the comparator's
and the reference's schematics, and pump_leak on the rectifier's schematic, because it reads
device currents that extraction renumbers. Each row holds at every corner (tt 1.2 V 27 C, slow
ss 1.0 V 0 C high passives, fast ff 1.95 V 70 C low passives) unless it says otherwise; the
worst figure is given with where it occurred.

| Row | Figure | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| vout_tt | rectify.vout | at least 1.0 V | 1.260 V | tt, 0.7 V | extracted core | met |
| vout | rectify.vout | at least 1.0 V | 1.237 V | slow, 0.7 V | extracted core | met |
| pce | rectify.pce_pct | at least 25% | 31.0% | tt, 0.7 V | extracted core | met |
| rail_max | overdrive.vdd_max | at most 1.95 V | 1.920 V | slow, 3.0 V | extracted core | met |
| ask10_missed | ask10.missed | 0 | 0 | all 9 runs | extracted core | met |
| ask10_extra | ask10.extra | 0 | 0 | all 9 runs | extracted core | met |
| ask10_lag | ask10.lag_us | at most 1 us | 0.646 us | slow, 0.7 V | extracted core | met |
| ask100_missed | ask100.missed | 0 | 0 | all 9 runs | extracted core | met |
| ask100_extra | ask100.extra | 0 | 0 | all 9 runs | extracted core | met |
| ask100_lag | ask100.lag_us | at most 1 us | 0.967 us | slow, 0.7 V | extracted core | met, 33 ns to spare |
| cmp_offset | cmp_offset.offset_mv | sigma at most 4 mV | 2.10 mV | tt, 30 samples | schematic | met |
| cmp_hyst | cmp_offset.hyst_mv | 18 to 26 mV | 19.9 to 21.3 mV | slow to fast | schematic | met |
| clk_duty_min | ask10.duty_min_pct | at least 40% | 42.7% | fast, 0.7 V | extracted core | met |
| clk_duty_max | ask10.duty_max_pct | at most 60% | 51.6% | slow, 0.7 V | extracted core | met |
| clk_missing | ask10.clk_missing | 0 | 0 | all | extracted core | met |
| iq | quiescent.iq_ua | at most 6.4 uA | 4.41 uA | tt, 1.0 V | extracted core | met |
| clamp_pm | clamp_loop.pm_deg | at least 45 deg | 49.4 deg | slow, heavy shunt current | extracted core | met |
| ref_start | refstart.settle_us | at most 50 us | 0 us | all | schematic | met |
| ref_restart | refrestart.settle_us | at most 50 us | 9.9 us | slow | schematic | met |
| demod_mm_missed | demod_mm.missed | 0 | 0 | tt, 30 samples | extracted core | met |
| demod_mm_extra | demod_mm.extra | 0 | 0 | tt, 30 samples | extracted core | met |
| demod_ready | fieldon.demod_ready | 1 | 1 | every corner | extracted core | met |
| ask10_rail | ask10.vdd_min | at least 0.9 V | 0.949 V | slow, 0.7 V | extracted core | met |
| ask100_rail | ask100.vdd_min | at least 0.9 V | 1.065 V | fast, 0.7 V | extracted core | met |
| pump_reverse | pump_leak.reverse_pct | at most 5% | 3.28% | fast, 0.7 V | schematic | met |
| backscatter_rail | backscatter.vdd_min | at least 0.9 V | 1.006 V | slow, 0.7 V | extracted core | met |
| backscatter_depth (reported) | backscatter.depth_pct | none | 0.0068% | slow, 0.7 V | extracted core | recorded |
| pce_slow (stretch) | rectify.pce_pct | at least 30% | 32.2% | slow, 0.7 V | extracted core | met |
| vout_0p5 (stretch) | rectify.vout | at least 1.0 V | 0.503 V | slow, 0.5 V | extracted core | missed |
| model_vout | model.vout_err_pct | at most 5% | | | | no model yet, pending |

The same run gives SIGNOFF OPEN for circlet (model_vout is the one open row, in
`signoff/pending`) and SIGNOFF PASS for the drawn rectifier (`signoff/rectifier.toml`: DRC
clean in Magic and KLayout, LVS match, core_vout 1.258 V worst on the extracted core, the
layout fault caught). Nothing of the front end as a whole is signed off yet.

The rail at 0.7 V drive is lower than in earlier runs: 1.409 V and 39.2% on the first schematic,
1.321 V and 36.4% on the first extracted core, 1.275 V and 31.7% (tt, a `signoff sim` run of
rectify) after the demodulator rework, and 1.260 V after the clamp's rework. The blocks draw more
from the rail than at first: iq was 2.59 uA in the first clean-clone run and is 4.41 uA now,
mostly the comparator's 2.4 uA tail. The rows still hold, with 49 mV to spare in ask10_rail at slow.

### Demodulator design figures

These are read off the waveforms, not judged by signoff:

- ENV step of a 10% dip (ask10.env_step_mv, printed beside the ask10 figures of the same
  run): 46.3 mV at fast, 0.7 V, the smallest, to 66.9 mV at slow, 1.4 V; 48.8 and 48.9 mV at tt
  and slow, 0.7 V.
- DEMOD first high after field-on (fieldon.ready_us, same run): 30.6, 33.3 and 38.1 us at
  fast, tt and slow, before the first data edge at 80 us.
- ENV ripple at the carrier, in idle: at most 2.3 mV peak (fast, 3 V drive), from the same ask10
  runs, as ENV less its one-period moving average; the script that read it is not part of the
  project.
- AVG time constant: 3.2 us at tt, 2.6 us at fast and 3.9 us at slow, from block runs of the
  envelope alone (a 10% step, the exponential fitted between two points), not committed. The
  plan's 3 to 5 us holds at tt and slow; at fast it is 2.6 us, and a longer average made DEMOD
  rise late after a short pause (doc/design_failures.rst).
- The comparator's hysteresis spreads from 12.4 to 30.6 mV over the 30 mismatch samples of
  cmp_offset (listed in `signoff/pending`). demod_mm prints its lag beside the judged counts:
  0.60 to 1.20 us over the 30 samples (`signoff sim` of demod_mm at tt, extracted core). The
  1.20 us is sample 15's rise after the 10% dip, where AVG has caught up with the dipped ENV
  and the sample's offset takes most of the half hysteresis; no row bounds demod_mm's lag, but
  ask10_lag's 1 us would not hold for that sample.
- Field-on over mismatch: `make fieldon-mm` (fieldon at tt over 10 mismatch samples, outside
  CI, 2026-12-23) gave demod_ready = 1 in all 10, with DEMOD first high 32.8 to 33.8 us after
  field-on. demod_ready judges DEMOD only once the rail has reached 0.9 V, where the blocks are
  specified to work. Below that, the waveforms show DEMOD low for 3 to 4 us while the
  reference starts (rail 0.53 to 0.72 V; tt, fast and the mismatch samples), and at slow it
  toggles twice between 0.77 and 0.81 V; logic that reads DEMOD must hold it in reset until the
  rail is up (fieldon runs of the CI-equivalent `signoff sim` at each corner and of `make
  fieldon-mm`, extracted core, read by their half-rail crossings).

### Crossings

`make crossings` runs each block's shortest benches once, outside CI, at the crossings of the
corners; crossings/results.md holds every run, generated by crossings/run.py. The runs of
2026-12-23: the clamp and pump benches (clamp_loop, overdrive, rectify) on the present core; the
reference, loadmod, clock, comparator and envelope benches on the core before the clamp's rework
(commit efc8bac), whose whole-chip figures differ from the present ones only through that block.

| Case | Result |
|---|---|
| slow at 70 C | every run passes; rectify 1.254 V and 31.1%, ask10 and demod_mm without a missed or extra edge |
| fast at 0 C | every run passes; overdrive 1.883 V |
| fast at 70 C, 1.0 V rail | the reference and comparator runs pass; whole-chip benches not run, since the pump makes their rail |
| ss, 0 C, low poly and MIM (crossings/crossings.toml) | overdrive 1.984 V, over 1.95 V; clamp_loop's light-current point has no unity-gain crossing, so no margin; every other run passes. Listed in `signoff/pending` |
| ff, 70 C, high poly and MIM | every run passes; clamp margin 70 deg |

Before the clamp's rework, clamp_loop failed at slow, 70 C (33.2 deg) and fast, 0 C (32.3 deg);
the rework (doc/design_failures.rst) came out of those runs and the same figure at the corners.

### Run times

Wall time of each run in the same sign-off run, with eight runs sharing eight cores. The spec
check took 1027 s; the rectifier configuration 89 s.

| Bench | Runs | Run time | Plan per run |
|---|---|---|---|
| rectify | 6 | 175 to 211 s | under 2 min |
| overdrive | 3 | 73 to 81 s | under 2 min |
| backscatter | 1 | 259 s (slow, 200 us) | under 2 min |
| ask10 | 9 | 282 to 362 s | under 3 min |
| ask100 | 9 | 98 to 128 s | under 2 min |
| demod_mm | 30 | 61 to 72 s a sample | under 1 min |
| fieldon | 3 | 75 to 77 s | |
| cmp_offset | 33 | 2 to 3 s | under 20 s |
| quiescent | 1 | 5 s | |
| pump_leak | 1 | a few seconds (fast; a command bench) | |
| clamp_loop, refstart, refrestart | 3 each | about 1 s | |
| pump (rectifier configuration) | 3 | within the 89 s spec check | |

ask10, rectify and backscatter run over their plan by one to three minutes under full load, and
demod_mm by up to 12 s; the whole CI stays under its 30-minute aim.

## Layout

The rectifier core is drawn by layout/rectifier.py (gdstk) into build/gds/rectifier.gds by
`make layout`, which .ci/run calls before the sign-off: C1 to C3 as one 7 x 8 array of 30 um MIM
units with a ring of dummies, the pump devices in their p-well pockets, the resistor ladders as
one row of equal 50 um poly segments, the clamp, and vertical met3 trunks with every port
labelled. 296 x 336 um, 0.0995 mm2. `make layout-png` draws doc/rectifier_layout.png with
KLayout's Python module.

![rectifier core](doc/rectifier_layout.png)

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

## Setting up

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 kit under `PDK_ROOT`,
Python 3.11 with numpy, pytest, gdstk and matplotlib, and `signoff`, the project's sign-off
tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure
is on the list in `signoff/pending`, which .ci/run prints at its end.

Main job, the rail and PCE at 0.7 V drive at the typical corner (prints vout and pce_pct):

    make rectify

Tests, then the whole sign-off on every configuration in `signoff/`, as CI runs them:

    bash .ci/run

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block; frontend.spice wires them |
| benches/ | ngspice testbenches, the reader and antenna model (field.spice) and the ASK frame generator (frames.py) |
| circlet/ | Python package that turns bench waveforms into figures, run as each bench's post script |
| tests/ | pytest tests of circlet |
| sizing/ | gm/ID sweep script and its generated tables (`make tables`) |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| layout/ | the gdstk script of the rectifier core and the script of its picture |
| crossings/ | crossing runs outside CI (`make crossings`) and their generated results |
| sweeps/ | the field-on mismatch sweep outside CI (`make fieldon-mm`) |
| plots/ | scripts of the datasheet plots (`make plots`) and their tests in tests/test_plots.py |
| doc/ | design review table, design failure notes, the layout picture and the datasheet plots (figures/) |
