circlet-front datasheet
=======================

circlet-front is the analog front end of a 13.56 MHz contactless tag in SKY130. It makes a
1.0 V or higher rail from 0.7 V peak across a single-loop antenna, recovers the reader's 10% and
100% ASK data on DEMOD and the carrier on CLK, and load-modulates the antenna from LM, with a
depth trimmed in four steps by LMT0 and LMT1. The rail is made by a four-stage charge pump of nfet_01v8_lvt devices with static threshold compensation:
each rectifying gate is biased just below conduction from a neighbouring stage node, and each
device sits in its own deep n-well pocket with its p-well on the anode. A shunt clamp holds the
rail at or below 1.95 V, and a beta-multiplier reference biases the other blocks. The IP has no
logic.

Block diagram
-------------

::

     reader 50 ohm --- Lr ~~k~~ Lt(Q) --+-- Ct --+------------ LA
                         (bench only)    |        |             |
                                        LB ------ +--- VSS      +--> rectifier (4-stage pump, clamp) --> VDD
                                                                |      | RFX                              storage
                                                                |   loadmod <-- LM, LMT0, LMT1 (LM to the envelope too)
                                                                +--> envelope --ENV/AVG--> comparator --> DEMOD
                                                                +--> clock ---------------------------> CLK
                                                                     reference --> PB/NB to every block

The rectifier core (pump, gate-bias ladders and clamp), the reference, the envelope detector,
the comparator and the clock extractor are drawn and extracted, and every chip bench simulates
their extracted netlists. The storage capacitor and the load modulator are schematics.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
     - Drawn
   * - rectifier
     - four-stage pump with static threshold compensation, shunt clamp
     - yes
   * - reference
     - beta multiplier, PB and NB bias lines for 100 nA units
     - yes
   * - envelope
     - attenuator and limiters, clamp, peak follower, ripple filter (ENV) and RC average (AVG),
       which LM pulls under ENV while the tag answers
     - yes
   * - comparator
     - open-loop comparator with hysteresis from a current through a resistor (DEMOD), held high
       while its bias starts
     - yes
   * - clock
     - AC-coupled differential pair and buffer (CLK)
     - yes
   * - loadmod
     - pin-driven switch and trim legs onto RFX
     - no
   * - storage
     - 1 nF rail capacitor
     - no

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Range
     - Function
   * - LA
     - analog
     - input
     - -3 to 3 V about LB
     - antenna terminal; only MIM plates, poly and gates connect to it
   * - LB
     - ground
     - \-
     - 0 V
     - antenna return and chip ground (VSS, the substrate)
   * - VDD
     - supply
     - output
     - 1.0 to 1.95 V
     - rail made by the pump, clamped; the storage cell is on chip
   * - LM
     - digital
     - input
     - 0 to VDD
     - high switches the loadmod legs of the trim code onto RFX
   * - LMT0, LMT1
     - digital, static
     - input
     - VSS or VDD
     - backscatter-depth trim code LMT1 LMT0; tied by the product, never switched while the field
       is on
   * - DEMOD
     - digital
     - output
     - 0 to VDD
     - recovered ASK data, high while the carrier is high, and held high while LM toggles. After
       field-on it may be low or toggle while the rail is under 0.9 V; it is high 2.7 to 39.6 us
       after field-on, at most 2.3 us after the rail reaches 0.9 V (section Field-on and the
       tag's answer)
   * - CLK
     - digital
     - output
     - 0 to VDD
     - recovered carrier, one rising edge per carrier cycle

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Carrier
     - 13.56 MHz, 10% ASK (a to 0.9 a) and 100% ASK, 0.3 us edges at the reader
   * - Drive
     - 0.7 to 3 V peak across the unloaded antenna
   * - Antenna
     - single loop of 100 nH, Q of 30, tuned with an off-chip capacitor for 3 pF of chip input
   * - Reader
     - 50 Ohm source, 1 uH coil with 2 Ohm loss, coupling k of 0.02
   * - Load
     - 120 kOhm on VDD; DEMOD and CLK each drive a sky130_fd_sc_hd__inv_1 and 20 fF
   * - Rail
     - 1.0 to 1.95 V; every block works down to 0.9 V through pauses
   * - Temperature
     - 0 to 70 C
   * - Corners
     - tt (1.2 V, 27 C); slow (ss, 1.0 V, 0 C, high poly and MIM); fast (ff, 1.95 V, 70 C, low poly and MIM)

Characteristics
---------------

Every row below holds at each corner it names. Min and max are taken over the corners, drives and
samples of the row, typ is the tt figure (at the first drive listed). The netlist column says
what was simulated: the extracted blocks are the drawn rectifier, reference, envelope,
comparator and clock, extracted with capacitance only, with the storage capacitor and the load
modulator as schematics. The tables after the chip's are the drawn blocks' own configurations, each
block extracted alone with its next stage as load. The limits are the specification's, except the rows
pump_rout, core_rout, pump_reverse, backscatter_*, depth_step, demod_mm_*, demod_ready, answer_*,
ask10_rail, ask10_swing, ask100_rail, cmp_hyst, cmp_hold, cmp_reach, cmp_hyst_sigma, cmp_step,
cmp_current, bias_spread, iq_budget, ref_restart, rail_knee, clamp_leak and clk_duty_mm_*,
which the project adds.

.. rows begin (generated by doc/rows.py; do not edit by hand)

Figures from the signoff run of bash .ci/run on a clean clone of commit 647b8d9 (2026-12-25), with every drawn block extracted; the tables after the first are the rectifier's, reference's, envelope's, comparator's and clock's own configurations.

.. list-table::
   :header-rows: 1
   :widths: 14 30 20 12 8 8 8 12 10

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Min
     - Typ
     - Max
     - Netlist
     - Status
   * - vout_tt
     - Rail into 120 kOhm and the front end's own blocks, 0.7 V peak drive, typical
     - 0.7 V peak drive; tt
     - at least 1 V
     - 1.266
     - 1.266
     - 1.266
     - extracted blocks
     - met
   * - vout
     - Rail into 120 kOhm and the front end's own blocks, 0.7 V peak drive
     - 0.7 V peak drive; tt, slow, fast
     - at least 1 V
     - 1.233
     - 1.266
     - 1.266
     - extracted blocks
     - met
   * - pce
     - Power into the 120 kOhm load over RF power into the front end, 0.7 V peak drive
     - 0.7 V peak drive; tt
     - at least 25 %
     - 33.22
     - 33.22
     - 33.22
     - extracted blocks
     - met
   * - rail_max
     - Highest rail with a drive of 3 V peak across the unloaded antenna
     - 3 V peak drive; tt, slow, fast
     - at most 1.95 V
     - 1.637
     - 1.756
     - 1.841
     - extracted blocks
     - met
   * - ask10_missed
     - Envelope edges with no recovered edge, 10% ASK
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - ask10_extra
     - Recovered edges with no envelope edge, 10% ASK
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - ask10_lag
     - Worst distance of a recovered edge from its envelope edge, 10% ASK
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at most 1 us
     - 0.2824
     - 0.4022
     - 0.6195
     - extracted blocks
     - met
   * - ask100_missed
     - Envelope edges with no recovered edge, 100% ASK
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - ask100_extra
     - Recovered edges with no envelope edge, 100% ASK
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - ask100_lag
     - Worst distance of a recovered edge from its envelope edge, 100% ASK
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at most 1 us
     - 0.313
     - 0.7364
     - 0.9377
     - extracted blocks
     - met
   * - cmp_offset
     - Comparator input offset, one sigma, untrimmed
     - 30 mismatch samples (sigma); tt
     - at most 4 mV
     - 2.523
     - 2.523
     - 2.523
     - extracted comparator and reference
     - met
   * - clk_duty_min
     - Lowest clock duty cycle through 10% ASK dips
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at least 40 %
     - 43.42
     - 46.73
     - 53.51
     - extracted blocks
     - met
   * - clk_duty_max
     - Highest clock duty cycle through 10% ASK dips
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at most 60 %
     - 46.17
     - 49.19
     - 57.14
     - extracted blocks
     - met
   * - clk_missing
     - Carrier cycles with no clock cycle through 10% ASK dips
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - iq
     - Front end current with the rail held at 1.0 V and no carrier
     - rail held at 1 V; tt
     - at most 6.4 uA
     - 3.092
     - 3.092
     - 3.092
     - extracted blocks
     - met
   * - clamp_pm
     - Phase margin of the over-voltage clamp loop
     - tt, slow, fast
     - at least 45 deg
     - 52.8
     - 90.22
     - 92.33
     - extracted blocks
     - met
   * - ref_start
     - Reference settling after a 100 us ramp of the rail from 0 V to vdd
     - tt, slow, fast
     - at most 50 us
     - 0
     - 0
     - 0
     - extracted reference
     - met
   * - model_vout
     - Worst error of the pump model's rectified output against the transistors
     - tt, slow, fast
     - at most 5 %
     - 1.539
     - 1.572
     - 4.2
     - model against extracted core
     - met
   * - pce_slow
     - Conversion efficiency at the slow corner
     - 0.7 V peak drive; slow
     - at least 30 %
     - 33.7
     - n/a
     - 33.7
     - extracted blocks
     - met (stretch)
   * - vout_0p5
     - Rail into 120 kOhm and the front end's own blocks, 0.5 V peak drive
     - 0.5 V peak drive; tt, slow, fast
     - at least 1 V
     - 0.4928
     - 0.5336
     - 0.5501
     - extracted blocks
     - missed (stretch), pending
   * - pump_rout
     - Output resistance of the fitted pump model at 1.2 V amplitude and a 1.2 V rail; the drawn ten-unit arrays give 20 to 21 kOhm, and 24 kOhm bounds them against a lost part of an array
     - tt, slow, fast
     - at most 24 kOhm
     - 20.44
     - 20.82
     - 20.82
     - model against extracted core
     - met
   * - core_rout
     - Output resistance of the drawn core from two held rails, 1.1 and 1.3 V, at 1.2 V amplitude, shunt off; the transistor figure beside the model's pump_rout
     - tt, slow, fast
     - at most 24 kOhm
     - 17.57
     - 18.77
     - 18.9
     - extracted core alone
     - met
   * - pump_reverse
     - Worst reverse charge of a pump stage per cycle over its forward charge, 0.7 V peak drive
     - 0.7 V peak drive; fast
     - at most 5 %
     - 3.127
     - n/a
     - 3.127
     - schematic core
     - met
   * - backscatter_rail
     - Lowest rail while LM toggles at 847.5 kHz, trim code 0, 0.7 V peak drive
     - 0.7 V peak drive; slow
     - at least 0.9 V
     - 1.018
     - n/a
     - 1.018
     - extracted blocks
     - met
   * - backscatter_depth
     - Drop of the LA peak from LM off to LM on, in percent of the LM-off peak, LM toggling at 847.5 kHz, 0.7 V peak drive; reported, with no limit
     - 0.7 V peak drive; slow
     - none (reported) %
     - 3.209
     - n/a
     - 3.209
     - extracted blocks
     - reported
   * - backscatter_sideband
     - Larger 847.5 kHz sideband of the reader coil current against its carrier, LM toggling at fc/16, 0.7 V peak drive; reported, with no limit
     - 0.7 V peak drive; slow
     - none (reported) dBc
     - -75.37
     - n/a
     - -75.37
     - extracted blocks
     - reported
   * - depth_step
     - Smallest rise of depth_pct from one trim code to the next, LM toggling at 847.5 kHz, 0.7 V peak drive
     - 0.7 V peak drive; slow
     - at least 1 %
     - 0.5998
     - n/a
     - 0.5998
     - extracted blocks
     - missed, pending
   * - demod_mm_missed
     - Envelope edges with no recovered edge, short frame at 0.7 V, mismatch samples
     - 0.7 V peak drive; 30 mismatch samples (each); tt
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - demod_mm_extra
     - Recovered edges with no envelope edge, short frame at 0.7 V, mismatch samples
     - 0.7 V peak drive; 30 mismatch samples (each); tt
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - demod_ready
     - DEMOD high before the first data edge after field-on from an empty rail, and held once the rail has reached 0.9 V
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at least 1
     - 1
     - 1
     - 1
     - extracted blocks
     - met
   * - answer_missed
     - Edges of a 10% dip 15 us after the tag's answer (LM toggling at 847.5 kHz for 20 us, trim code 0) with no recovered edge
     - 0.7, 3 V peak drive; tt, slow, fast
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - answer_extra
     - Recovered edges with no envelope edge from 2 us after the tag's answer to the end of the dip that follows it
     - 0.7, 3 V peak drive; tt, slow, fast
     - at most 0
     - 0
     - 0
     - 0
     - extracted blocks
     - met
   * - ask10_rail
     - Lowest rail through a Type B frame, 10% ASK; every block works down to 0.9 V
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at least 0.9 V
     - 0.9416
     - 0.9846
     - 1.813
     - extracted blocks
     - met
   * - ask10_swing
     - Smallest peak of ENV minus AVG, signed with the edge, within 3 us of a 10% edge of a Type B frame; the comparator must trip inside it
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at least 25 mV
     - 25.51
     - 26.38
     - 46.61
     - extracted blocks
     - met
   * - ask100_rail
     - Lowest rail through a REQA, 100% ASK; every block works down to 0.9 V
     - 0.7, 1.4, 3 V peak drive; tt, slow, fast
     - at least 0.9 V
     - 1.085
     - 1.117
     - 1.747
     - extracted blocks
     - met
   * - cmp_hyst
     - Comparator total hysteresis, slow triangle about INN at 0.4 V, without mismatch; the memory between ASK edges (design-review case 14)
     - tt, slow, fast
     - 21 to 25 mV
     - 21.86
     - 22.06
     - 22.82
     - extracted comparator and reference
     - met
   * - cmp_hold
     - Half the hysteresis less the magnitude of the offset, every mismatch sample: the part's own margin against a long run of one level, above 3 mV of ENV ripple (design-review case 21)
     - 30 mismatch samples (each); tt, slow, fast
     - at least 3 mV
     - 3.826
     - 7.838
     - 11.48
     - extracted comparator and reference
     - met
   * - cmp_reach
     - Half the hysteresis plus the magnitude of the offset, every mismatch sample: the farther trip point from INN, within 0.52 of the 45 mV ENV step less 3 mV
     - 30 mismatch samples (each); tt, slow, fast
     - at most 20.4 mV
     - 10.72
     - 14.13
     - 17.78
     - extracted comparator and reference
     - met
   * - cmp_hyst_sigma
     - Sample-to-sample sigma of the comparator's total hysteresis
     - 30 mismatch samples (sigma); tt
     - at most 1.5 mV
     - 0.3713
     - 0.3713
     - 0.3713
     - extracted comparator and reference
     - met
   * - cmp_step
     - Comparator alone: INP through ENV's network from the held state (INP at INN) to 5 mV past the far trip point, either way; the later of the two delays to OUT at half the rail
     - top 0, 1; tt, slow, fast
     - at most 0.3 us
     - 0.4731
     - 0.6692
     - 0.9516
     - extracted comparator and reference
     - missed, pending
   * - cmp_current
     - Comparator supply current with OUT settled low, reference running
     - tt
     - at most 1.4 uA
     - 1.172
     - 1.172
     - 1.172
     - extracted comparator and reference
     - met
   * - bias_spread
     - Sample sigma of the comparator's current over its mean, as a fraction: the spread of the reference's unit current, which every PB and NB copy inherits (design-review case 31)
     - 30 mismatch samples (sigma/mean); tt
     - at most 0.06
     - 0.04017
     - 0.04017
     - 0.04017
     - extracted comparator and reference
     - met
   * - iq_budget
     - Front end current with the rail held at 1.0 V and no carrier, against the plan's budget (design-review case 27)
     - rail held at 1 V; tt
     - at most 3.2 uA
     - 3.092
     - 3.092
     - 3.092
     - extracted blocks
     - met
   * - ref_restart
     - Reference settling after the rail sags from vdd to 0.4 V for 20 us and returns, 3 us edges
     - tt, slow, fast
     - at most 50 us
     - 8.3
     - 9.1
     - 22.9
     - extracted reference
     - met
   * - rail_knee
     - Highest rail at 3 V peak drive, 40 mV under the specification's 1.95 V, room for the clamp knee's spread
     - 3 V peak drive; tt, slow, fast
     - at most 1.91 V
     - 1.637
     - 1.756
     - 1.841
     - extracted blocks
     - met
   * - clamp_leak
     - Current of the clamp's sense path, gain stage and shunt at a rail held at 1.6 V, no carrier
     - fast
     - at most 0.2 uA
     - 20.91
     - n/a
     - 20.91
     - extracted core alone
     - missed, pending
   * - clk_duty_mm_min
     - Lowest duty of the clock extractor alone on the antenna model through 10% dips, 0.7 V peak drive, mismatch samples, on a 0.9 V rail (the floor through a pause) and on 1.25 V (the rail that 0.7 V drive gives the chip at tt)
     - 0.7 V peak drive; vrail 0.9, 1.25; 30 mismatch samples (each); tt
     - at least 40 %
     - 40.56
     - 54.59
     - 54.59
     - extracted clock and reference
     - met
   * - clk_duty_mm_max
     - Highest duty of the clock extractor alone on the antenna model through 10% dips, 0.7 V peak drive, mismatch samples, on a 0.9 V rail (the floor through a pause) and on 1.25 V (the rail that 0.7 V drive gives the chip at tt)
     - 0.7 V peak drive; vrail 0.9, 1.25; 30 mismatch samples (each); tt
     - at most 60 %
     - 43.33
     - 56.31
     - 56.31
     - extracted clock and reference
     - met

.. list-table::
   :header-rows: 1
   :widths: 14 30 20 12 8 8 8 12 10

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Min
     - Typ
     - Max
     - Netlist
     - Status
   * - core_vout
     - Rail of the drawn core with the storage cell, into 120 kOhm and the other blocks' 6.5 uA, 0.7 V peak drive
     - 0.7 V peak drive; tt, slow, fast
     - at least 1 V
     - 1.255
     - 1.266
     - 1.266
     - extracted core alone
     - met

.. list-table::
   :header-rows: 1
   :widths: 14 30 20 12 8 8 8 12 10

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Min
     - Typ
     - Max
     - Netlist
     - Status
   * - ref_start_drawn
     - Settling of the drawn reference's unit current after a 100 us ramp of the rail from 0 V to vdd
     - tt, slow, fast
     - at most 50 us
     - 0
     - 0
     - 0
     - extracted reference
     - met

.. list-table::
   :header-rows: 1
   :widths: 14 30 20 12 8 8 8 12 10

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Min
     - Typ
     - Max
     - Netlist
     - Status
   * - env_step
     - Smallest move of ENV for a 10% dip of the reader amplitude, drawn envelope alone on the antenna model
     - 0.7, 3 V peak drive; tt, slow, fast
     - at least 45 mV
     - 54.89
     - 69.01
     - 69.29
     - extracted envelope, schematic reference and comparator
     - met

.. list-table::
   :header-rows: 1
   :widths: 14 30 20 12 8 8 8 12 10

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Min
     - Typ
     - Max
     - Netlist
     - Status
   * - cmp_offset_drawn
     - Input offset of the drawn comparator, one sigma, untrimmed, slow triangle through a source resistance
     - 30 mismatch samples (sigma); tt
     - at most 4 mV
     - 2.048
     - 2.048
     - 2.048
     - extracted comparator, schematic reference
     - met

.. list-table::
   :header-rows: 1
   :widths: 14 30 20 12 8 8 8 12 10

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Min
     - Typ
     - Max
     - Netlist
     - Status
   * - clk_duty_min
     - Lowest duty cycle of the drawn clock extractor alone on the antenna model, through 10% dips
     - 0.7, 3 V peak drive; tt, slow, fast
     - at least 40 %
     - 44.33
     - 48.15
     - 55.23
     - extracted clock, schematic reference
     - met
   * - clk_duty_max
     - Highest duty cycle of the drawn clock extractor alone on the antenna model, through 10% dips
     - 0.7, 3 V peak drive; tt, slow, fast
     - at most 60 %
     - 45.45
     - 49.5
     - 56.65
     - extracted clock, schematic reference
     - met

.. rows end

Backscatter-depth trim
----------------------

LM switches graded legs of equal res_high_po units from RFX to VSS, and the static pins LMT1
LMT0 choose the legs: code 00 switches one unit (about 2.0 kOhm), 01 adds three units in series
(1.5 kOhm in all), 10 adds three parallel chains of four (1.15 kOhm), and 11 switches every leg
(0.86 kOhm). The pins are tied to VSS or VDD by the product and are never switched while the
field is on. The depth of the LA peak for each code, with LM toggling at 847.5 kHz
(``make depth-trim``, whole chip on the extracted core, doc/figures/depth_trim.csv):

.. list-table::
   :header-rows: 1

   * - Corner
     - Drive
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Smallest step
     - Lowest rail
   * - tt
     - 0.7 V
     - 3.31%
     - 3.91%
     - 4.48%
     - 4.99%
     - 0.51
     - 0.949 V
   * - tt
     - 1.4 V
     - 1.95%
     - 2.18%
     - 2.32%
     - 2.37%
     - 0.05
     - 1.722 V
   * - slow
     - 0.7 V
     - 3.30%
     - 3.95%
     - 4.59%
     - 5.22%
     - 0.63
     - 0.977 V
   * - slow
     - 1.4 V
     - 2.03%
     - 2.32%
     - 2.54%
     - 2.69%
     - 0.15
     - 1.809 V
   * - fast
     - 0.7 V
     - 3.20%
     - 3.69%
     - 4.10%
     - 4.41%
     - 0.31
     - 0.934 V
   * - fast
     - 1.4 V
     - 1.88%
     - 2.04%
     - 2.11%
     - 2.07%
     - -0.03
     - 1.599 V

Each step is under the 1 point that the project asks at slow (listed in ``signoff/pending``),
because C1's reactance bounds the conductance that a leg adds at LA. The rail holds 0.93 V or
more at every code at 0.7 V drive. The table predates the envelope's answer hold, and ``make
depth-trim`` has not been rerun since. With the hold the comparator draws about 0.4 uA more while
LM toggles, and the clean-clone CI run of 647b8d9 gives 3.21, 3.81, 4.44 and 5.04% at slow,
0.7 V, a smallest step of 0.60 point and a lowest rail of 0.963 V (depth_trim, extracted blocks).

Field-on and the tag's answer
-----------------------------

On an unmodulated carrier only the comparator's hysteresis holds DEMOD, so the state that
field-on or the tag's own answer leaves must be high. The comparator holds its first stage's
output while its bias starts and holds its AVG-side input at VSS until a timer, run from the
bias, has expired; the envelope pulls AVG under ENV while LM toggles. The figures below are from
the clean-clone CI run of 647b8d9, whole chip with every drawn block extracted, at tt, slow and
fast.

- Field-on from an empty rail with nothing preset (fieldon, 0.7, 1.4 and 3 V drive): while the
  rail comes up DEMOD may be low or toggle. Its last rise came with the rail under 0.2 V at
  fast, 0.7 V and at 0.70 to 1.60 V elsewhere (tt, 0.7 V falls at a 0.48 V rail and rises at
  0.70 V; slow, 3 V is low until 1.60 V). It is high from 2.7 us (fast, 3 V) to 39.6 us (slow,
  0.7 V) after field-on, at most 2.3 us after the rail reaches 0.9 V, and stays high up to the
  first data edge at 80 us. Logic that reads DEMOD should ignore it until 2.3 us after the rail
  reaches 0.9 V. From its rise to 1 us before that edge ENV less AVG is -2.2 mV or more (fast,
  1.4 V the lowest). AVG is within 3 mV of ENV (1 us mean) 31 to 72 us after field-on (slow,
  0.7 V the latest). Data edges earlier than 80 us after field-on were not run.
- The tag's answer (answer, 0.7 and 3 V drive, rail settled, LM from the rail at 847.5 kHz for
  17 subcarrier periods at code 00): DEMOD stays high while LM toggles, with ENV 33 to 143 mV
  over AVG from 2 us into the answer. ENV less AVG peaks at 122 to 143 mV 1.2 to 1.7 us after
  LM's last fall, and 14.5 us after it AVG is within 6.6 mV of ENV. A 10% dip of 1 ETU 15 us
  after the answer is recovered with no missed or extra edge (rows answer_missed and
  answer_extra), 0.29 to 0.58 us after the envelope's edges.

Main curves
-----------

The curves were drawn from runs made before the clamp's sense diode, the clock and the load
modulator were reworked (commit eca8513), and have not been redrawn since. The clamp curve and
the clock plot therefore show the former circuits.

Rail and PCE against drive (rectify on the extracted core at each corner, ``make plot-runs`` and
``make plots``). Above about 0.85 V the clamp holds the rail and PCE falls. At 0.5 and 0.6 V the
rail was still falling when the 150 us runs ended, so those points read high in both rail and
PCE (drift_mv in doc/figures/rectify.csv).

.. image:: figures/rectify.png

PCE against the RF power into LA, from the compiled model of each corner (``make pce-sweep``),
with the settled rectify runs above marked as points. The model is fitted from 0.5 V of drive,
which is -18 dBm at tt, so the lowest powers are not covered.

.. image:: figures/pce_input_power.png

The clamp's rail from 1.4 to 3 V of drive, mean and peak over the last 20 us of the same
rectify runs. The highest rail in the overdrive bench, with a 100% pause and an LM burst, is the
rail_max row.

.. image:: figures/clamp.png

A 10% ASK frame (a Type B start of frame, one character and the end of frame) and a 100% ASK
frame (a REQA with pauses of 2.06 and 2.99 us), at tt and 0.7 V drive: the LA envelope with its
mid-level edges above, VDD and DEMOD below.

.. image:: figures/ask10.png

.. image:: figures/ask100.png

The recovered clock in idle and into the first 10% dip, from the same ask10 run. CLK shows a
decaying ring of about 0.1 V above the rail after each edge in this run. Runs of the clock's duty
deck with a tenth of the step put most of it down to the 2 ns step of the whole-chip benches.

.. image:: figures/clock.png

Layout
------

Each drawn block is a short gdstk script in layout/ (``make layout``) on the primitives of
layout/primitives.py: a vertical met3 trunk for each net, running only as far as its wires, rows
of matched units with met2 tracks to the trunks, MIM units and res_high_po segments of one drawn
length. DRC is clean in Magic and KLayout and LVS matches for every block (its own configuration
in signoff/). Sizes are the GDS outlines written by ``make layout``.

.. list-table:: Drawn blocks
   :header-rows: 1

   * - Block
     - Size
     - Matching
   * - rectifier
     - 296 x 336 um (0.0995 mm2)
     - C1 to C3 as one 7 x 8 array of 30 um MIM units with a ring of dummies; pump devices in their pockets; ladders of 50 um segments
   * - reference
     - 250 x 94 um (0.0234 mm2)
     - NB core as K K U K K strings in one row, three times, with dummies; PB diode, mirror and trim strings in one pfet row; degeneration as ten 58.5 um segments
   * - envelope
     - 94 x 310 um (0.0291 mm2)
     - follower in its own pocket; every NB unit in one row; long resistors as 50 and 60 um segments; MIM bottom plates on the quiet side
   * - comparator
     - 241 x 199 um (0.0481 mm2)
     - input pair A B B A with dummies in its own n-well; mirror and second stage interdigitated; source and sink units in rows; R_s, R_h and R_v as equal segments; A and B routed alike, the trunks of the fast nets beside the devices
   * - clock
     - 52 x 147 um (0.0077 mm2)
     - pair and mirror A B B A with poly dummies, stacked so that their drains join on met1 risers; tail on one short source strip; bias resistors as 45 um segments

.. image:: rectifier_layout.png

.. image:: reference_layout.png

.. image:: envelope_layout.png

.. image:: comparator_layout.png

.. image:: clock_layout.png

Model
-----

models/circlet.va gives the pump's rail current and input power against drive amplitude and
rail, the clamp's current against the rail, and the comparator's offset and hysteresis against
common mode, as smooth functions. The model bench fits it at each corner from runs of the
extracted core and the comparator schematic, and checks the rail at six drives and loads that
were not fitted (README, section Model). It is meant for system runs and for the PCE record, from
0.5 to 1.8 V of drive.

What is not met
---------------

- The stretch row vout_0p5 (1.0 V from 0.5 V drive) is missed at every corner.
- The comparator's step delay (cmp_step) is 0.47 to 0.95 us on the drawn comparator against 0.3 us, from a step at
  the source of ENV's network to 5 mV past the far trip point. ENV's network alone takes 0.14 to
  0.25 us of it.
- The toggle kicks ENV by 6.0 to 10.4 mV against the toggle (3.0 to 3.8 mV left 0.2 us later)
  and AVG by 1.8 to 2.8 mV, and the source and sink of the hysteresis current shift AVG by -1.9
  to +1.0 mV, against a 1 mV budget (extracted comparator). The hold margin stays at 3.83 mV or
  more over 90 mismatch samples.
- AVG's time constant is under its 3 to 5 us budget (2.3 us at fast and 2.9 us at tt before AVG's
  capacitor was made smaller for the drawn comparator, and shorter now), and
  ENV's carrier ripple at fast is 3.1 to 4.3 mV, over its 3 mV budget. Both are held there so that
  DEMOD rises within 1 us after a 100% pause at slow.
- The clamp leaks 20.9 uA at a rail held at 1.6 V at fast, against a 0.2 uA budget, because its
  knee was lowered so that the rail stays at 1.91 V or less at 3 V drive at every corner and at
  ss, 0 C with low poly and MIM.
- The trim steps are 0.31 to 0.65 point at 0.7 V drive in the table above, under the 1 point
  asked at slow, and 0.60 point at slow, 0.7 V with the envelope's answer hold (CI run).
- The pump's output resistance is 20 to 21 kOhm against the 15 kOhm budget.
- The PCE record starts at -18 dBm (tt), not -25 dBm.

Each has its figure and reason in ``signoff/pending``.

Reproducing
-----------

.. list-table::
   :header-rows: 1

   * - Command
     - Makes
   * - ``bash .ci/run``
     - tests, layout, model and the whole sign-off, as CI runs them
   * - ``make plot-runs`` then ``make plots``
     - the rectify, clamp, ASK and clock plots and their CSVs
   * - ``make pce-sweep``
     - the model runs at each corner and the PCE record
   * - ``make depth-trim``
     - every trim code at tt, slow and fast, 0.7 and 1.4 V drive
   * - ``make ask10-mm``
     - the Type B frame over 10 mismatch samples at tt
   * - ``make layout-png``
     - the layout picture
   * - ``python3 doc/rows.py doc/datasheet.rst --run ... --source ...``
     - the table of rows, from the spec/values.csv of a signoff run
