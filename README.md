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

RESULTS_TABLE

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
