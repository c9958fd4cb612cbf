// Behavioural model of the circlet-front rectifier core and comparator.
`include "constants.vams"
`include "disciplines.vams"

// ln(1 + exp(x)), written so that exp never overflows
`define softplus(x) (max((x), 0.0) + ln(1.0 + exp(-abs(x))))

// PUMP
// amp carries the carrier's peak amplitude at LA as a voltage; the current it draws times
// that voltage is the RF power into LA, so PCE follows from a DC operating point.
module circlet_pump(amp, out, gnd);
    inout amp, out, gnd;
    electrical amp, out, gnd;

    parameter real stages = 4 from (0:inf);
    parameter real amp_ref = 0.7 from (0:inf);             // V, amplitude the drop and device terms refer to
    parameter real drop = 0.2;                             // V, forward drop per stage at amp_ref
    parameter real drop_slope = 0.0;                       // change of that drop per volt of amplitude
    parameter real softness = 0.04 from (0:inf);           // V per stage, width of the conduction onset
    parameter real share_res = 15e3 from (0:inf);          // ohm, charge sharing between pump capacitors
    parameter real device_res = 5e3 from [0:inf);          // ohm, pump devices at amp_ref
    parameter real device_scale = 0.1 from (0:inf);        // V of amplitude for device_res to fall by e
    parameter real rail_slope = 0.0;                       // relative rise of output conductance per volt of rail
    parameter real rail_ref = 1.2;                         // V
    parameter real bias_res = 4e6 from (0:inf);            // ohm, gate-bias ladders on the rail
    parameter real transfer = 1.0 from (0:inf);            // input energy per unit of output charge, over stages x amplitude
    parameter real conduction_res = 0.0;                   // ohm, charge that flows before the peak lowers that energy
    parameter real idle_conductance = 0.0 from [0:inf);    // S, input loss with no output current
    parameter real amp_floor = 1e-3 from (0:inf);          // V, below this the input current is held finite

    real amplitude, rail, open, width, resistance, conductance, forward, power;

    analog begin
        amplitude = V(amp, gnd);
        rail = V(out, gnd);

        open = stages * (amplitude - drop - drop_slope * (amplitude - amp_ref));
        width = stages * softness;
        resistance = share_res + device_res * exp(-(amplitude - amp_ref) / device_scale);
        conductance = (1.0 + rail_slope * (rail - rail_ref)) / resistance;
        forward = conductance * width * `softplus((open - rail) / width);

        I(gnd, out) <+ forward;
        I(out, gnd) <+ rail / bias_res;

        power = transfer * stages * amplitude * forward - conduction_res * forward * forward
                + 0.5 * idle_conductance * amplitude * amplitude;
        I(amp, gnd) <+ power / max(amplitude, amp_floor);
    end
endmodule

// CLAMP
// Sense diode and resistor below the knee; the shunt turns on over knee_width about knee.
module circlet_clamp(vdd, gnd);
    inout vdd, gnd;
    electrical vdd, gnd;

    parameter real sense_threshold = 0.6;                  // V, sense diode turn-on
    parameter real sense_res = 0.5e6 from (0:inf);         // ohm, sense resistor
    parameter real sense_softness = 0.05 from (0:inf);     // V
    parameter real knee = 1.85;                            // V, shunt at half of knee_current
    parameter real knee_width = 0.01 from (0:inf);         // V
    parameter real knee_current = 2e-3 from [0:inf);       // A
    parameter real on_conductance = 0.0 from [0:inf);      // S, shunt current rise above the knee

    real rail, sense, shunt;

    analog begin
        rail = V(vdd, gnd);
        sense = sense_softness * `softplus((rail - sense_threshold) / sense_softness) / sense_res;
        shunt = (knee_current + on_conductance * (rail - knee)) / (1.0 + exp(-(rail - knee) / knee_width));
        I(vdd, gnd) <+ sense + shunt;
    end
endmodule

// COMPARATOR
// The state node relaxes towards tanh of the differential input with positive feedback of
// half the hysteresis; the weak-inversion latch makes the hysteresis follow absolute temperature.
module circlet_comparator(inp, inn, out, vdd, vss);
    input inp, inn;
    inout out, vdd, vss;
    electrical inp, inn, out, vdd, vss, state;

    parameter real offset = 0.0;                           // V, input-referred, at cm_ref
    parameter real offset_cm = 0.0;                        // change of offset per volt of common mode
    parameter real hysteresis_vt = 0.8 from (0:inf);       // total hysteresis in thermal voltages, at cm_ref
    parameter real hysteresis_cm = 0.0;                    // relative change of hysteresis per volt of common mode
    parameter real cm_ref = 0.4;                           // V
    parameter real sharpness = 0.5e-3 from (0:inf);        // V, input width of a switching event
    parameter real delay = 0.1e-6 from (0:inf);            // s, response time constant

    real common, threshold, hysteresis, drive;

    analog begin
        common = 0.5 * (V(inp, vss) + V(inn, vss));
        threshold = offset + offset_cm * (common - cm_ref);
        hysteresis = hysteresis_vt * $vt * (1.0 + hysteresis_cm * (common - cm_ref));
        drive = tanh((V(inp, inn) - threshold + 0.5 * hysteresis * V(state)) / sharpness);

        I(state) <+ V(state) - drive;
        I(state) <+ delay * ddt(V(state));
        V(out, vss) <+ 0.5 * V(vdd, vss) * (1.0 + V(state));
    end
endmodule
