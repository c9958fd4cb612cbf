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

All figures come from the `signoff run signoff/circlet.toml` of `bash .ci/run` on a clean clone (2026-12-23),
simulated on the schematic with estimated wire and well loads; nothing is extracted yet. Each
row holds at every corner (tt 1.2 V 27 C, slow ss 1.0 V 0 C high passives, fast ff 1.95 V 70 C
low passives) unless it says otherwise, and the worst figure is given with where it occurred.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| vout_tt | rectify.vout | at least 1.0 V | 1.409 V | tt, 0.7 V | met |
| vout | rectify.vout | at least 1.0 V | 1.371 V | slow, 0.7 V | met |
| pce | rectify.pce_pct | at least 25% | 39.2% | tt, 0.7 V | met |
| rail_max | overdrive.vdd_max | at most 1.95 V | 1.910 V | slow, 3.0 V | met |
| ask10_missed | ask10.missed | 0 | 10 | fast, 3.0 V | missed, pending |
| ask10_extra | ask10.extra | 0 | 1 | slow, 0.7 V | missed, pending |
| ask10_lag | ask10.lag_us | at most 1 us | 1.94 us | tt, 0.7 V | missed, pending |
| ask100_missed | ask100.missed | 0 | 0 | all | met |
| ask100_extra | ask100.extra | 0 | 0 | all | met |
| ask100_lag | ask100.lag_us | at most 1 us | 0.91 us | slow, 3.0 V | met |
| cmp_offset | cmp_offset.offset_mv | sigma at most 4 mV | 2.92 mV | tt, 30 samples | met |
| clk_duty_min | ask10.duty_min_pct | at least 40% | 42.2% | fast, 0.7 V | met |
| clk_duty_max | ask10.duty_max_pct | at most 60% | 51.2% | slow, 3.0 V | met |
| clk_missing | ask10.clk_missing | 0 | 0 | all | met |
| iq | quiescent.iq_ua | at most 6.4 uA | 2.59 uA | tt, 1.0 V | met |
| clamp_pm | clamp_loop.pm_deg | at least 45 deg | 49.3 deg | slow, heavy shunt current | met |
| ref_start | refstart.settle_us | at most 50 us | 0 us | all | met |
| model_vout | model.vout_err_pct | at most 5% | | | no model yet, pending |
| pce_slow (stretch) | rectify.pce_pct | at least 30% | 39.9% | slow, 0.7 V | met |
| vout_0p5 (stretch) | rectify.vout | at least 1.0 V | 0.565 V | slow, 0.5 V | missed |
| pump_reverse | pump_leak.reverse_pct | at most 5% | 3.07% | fast, 0.7 V | met |
| backscatter_rail | backscatter.vdd_min | at least 0.9 V | 1.125 V | slow, 0.7 V | met |
| backscatter_depth (reported) | backscatter.depth_pct | none | 0.0031% | slow, 0.7 V | recorded |
| demod_mm_missed | demod_mm.missed | 0 | 2 | tt, 30 samples | missed, pending |
| demod_mm_extra | demod_mm.extra | 0 | 1 | tt, 30 samples | missed, pending |
| ask10_rail | ask10.vdd_min | at least 0.9 V | 1.069 V | slow, 0.7 V | met |
| ask100_rail | ask100.vdd_min | at least 0.9 V | 1.209 V | fast, 0.7 V | met |

Every row that fails in that run stands in `signoff/pending`, so the verdict of `bash .ci/run`
on a clean clone is SIGNOFF OPEN: nothing is signed off yet. The 10% ASK recovery is the open design
problem (see doc/design_failures.rst). The modulation depth at the reader is small because the
reader's 50 Ohm source dominates its loop at k = 0.02; it is recorded, not bounded.

### Run times

Wall time of each run at tt in the same sign-off run, with eight runs sharing eight cores, against
the CPU plan of the architecture. The whole spec check took 592 s and about 80 core-minutes,
against 140 planned.

| Bench | Runs | tt run time | Plan per run |
|---|---|---|---|
| rectify | 6 | 145 s (0.7 V), 134 s (0.5 V) | under 2 min |
| overdrive | 3 | 58 s | under 2 min |
| backscatter | 1 | 181 s (slow, 200 us) | under 2 min |
| ask10 | 9 | 182 s, 198 s, 217 s (0.7, 1.4, 3.0 V) | under 3 min |
| ask100 | 9 | 55 s, 60 s, 67 s | under 2 min |
| demod_mm | 30 | about 31 s a sample | under 1 min |
| cmp_offset | 30 | 2 s a sample | under 20 s |
| quiescent | 1 | 3 s | |
| pump_leak | 1 | 6 s (fast) | |
| clamp_loop, refstart | 3 each | under 1 s | |

rectify, backscatter and ask10 run over their plan by up to a minute under full load.


## Setting up

The project needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3.11 with numpy and pytest,
and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means every failure is on the list in `signoff/pending`.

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
| doc/ | design review table and design failure notes |
