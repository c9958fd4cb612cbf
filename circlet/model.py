import numpy as np

from circlet.cycles import MeasurementError, carrier_cycles, crossings, mean, tail
from circlet.cycles import amplitude as swing_amplitude
from circlet.waveform import read

STAGES = 4
AMP_REF = 0.7
RAIL_REF = 1.2
CURRENT_FLOOR = 2e-6

# Drives the pump is fitted at (V at the source), so the model holds from the first to the last.
# Steps are finer at low drive, where the current rises tenfold per 0.1 V. Below 0.5 V the pump
# does not settle within a run (a 0.45 V check still fell 2.8% over its last 8 us at slow).
FIT_AMPLITUDES = [0.5, 0.575, 0.65, 0.75, 0.9, 1.1, 1.4, 1.8]

# FITTED PARAMETERS
# Names are those of models/circlet.va. Positive ones are fitted as logarithms.
PUMP = ("drop", "drop_slope", "softness", "share_res", "device_res", "device_scale", "rail_slope", "bias_res")
PUMP_POSITIVE = {"softness", "share_res", "device_res", "device_scale", "bias_res"}
PUMP_START = {"drop": 0.2, "drop_slope": -0.3, "softness": 0.05, "share_res": 15e3, "device_res": 5e3,
              "device_scale": 0.12, "rail_slope": 0.05, "bias_res": 4e6}
POWER = ("transfer", "conduction_res", "idle_conductance")
CLAMP = ("sense_threshold", "sense_res", "sense_softness", "knee", "knee_width", "knee_current", "on_conductance")
CLAMP_POSITIVE = {"sense_res", "sense_softness", "knee_width", "knee_current", "on_conductance"}


def softplus(x):
    """ln(1 + exp(x)) without overflow."""
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


# PUMP EQUATIONS
def pump_forward(params, amplitude, rail):
    """Current the pump pushes into the rail, before the gate-bias ladders take theirs."""
    open_circuit = STAGES * (amplitude - params["drop"] - params["drop_slope"] * (amplitude - AMP_REF))
    width = STAGES * params["softness"]
    resistance = params["share_res"] + params["device_res"] * np.exp(-(amplitude - AMP_REF) / params["device_scale"])
    conductance = (1 + params["rail_slope"] * (rail - RAIL_REF)) / resistance
    return conductance * width * softplus((open_circuit - rail) / width)


def pump_current(params, amplitude, rail):
    """Net current into the rail."""
    return pump_forward(params, amplitude, rail) - rail / params["bias_res"]


def output_resistance(params, amplitude, rail, step=1e-3):
    """Small-signal output resistance of the pump, -dV/dI, at amplitude and rail."""
    slope = (pump_current(params, amplitude, rail + step) - pump_current(params, amplitude, rail - step)) / (2 * step)
    if slope >= 0:
        raise MeasurementError(f"pump current does not fall with the rail at {amplitude:g} V, {rail:g} V")
    return -1 / slope


def input_power(params, amplitude, rail):
    """RF power into LA."""
    forward = pump_forward(params, amplitude, rail)
    return (params["transfer"] * STAGES * amplitude * forward - params["conduction_res"] * forward**2
            + 0.5 * params["idle_conductance"] * amplitude**2)


def clamp_current(params, rail):
    """Current of the sense path and the shunt out of the rail."""
    width = params["sense_softness"]
    sense = width * softplus((rail - params["sense_threshold"]) / width) / params["sense_res"]
    knee = params["knee"]
    turn_on = 1 / (1 + np.exp(-np.clip((rail - knee) / params["knee_width"], -200, 200)))
    return sense + (params["knee_current"] + params["on_conductance"] * (rail - knee)) * turn_on


# FITTING
def levenberg_marquardt(residual, start, iterations=300, tolerance=1e-10):
    """Least-squares minimum of residual(p) from start; raises MeasurementError if it never gets finite."""
    params = np.array(start, dtype=float)
    errors = residual(params)
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("residual is not finite at the starting point")
    cost = errors @ errors
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((errors.size, params.size))
        for column in range(params.size):
            step = 1e-7 * max(abs(params[column]), 1e-3)
            shifted = params.copy()
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while True:
            trial = params - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial_errors = residual(trial)
            trial_cost = trial_errors @ trial_errors if np.all(np.isfinite(trial_errors)) else np.inf
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return params
        done = cost - trial_cost < tolerance * cost
        params, errors, cost = trial, trial_errors, trial_cost
        damping = max(damping / 3, 1e-12)
        if done:
            break
    return params


def packed(names, positive, values):
    """Fit vector of a parameter dict, logarithms for positive ones."""
    return [np.log(values[name]) if name in positive else values[name] for name in names]


def unpacked(names, positive, vector):
    """Parameter dict of a fit vector."""
    return {name: float(np.exp(value) if name in positive else value) for name, value in zip(names, vector)}


def fit_pump(amplitude, rail, current):
    """Pump parameters from net rail currents at held rails, weighted by relative error."""
    amplitude, rail, current = (np.asarray(values, dtype=float) for values in (amplitude, rail, current))
    if amplitude.size < len(PUMP) + 4:
        raise MeasurementError(f"{amplitude.size} pump points, too few for {len(PUMP)} parameters")
    weight = 1 / (np.abs(current) + CURRENT_FLOOR)

    def residual(vector):
        return (pump_current(unpacked(PUMP, PUMP_POSITIVE, vector), amplitude, rail) - current) * weight

    return unpacked(PUMP, PUMP_POSITIVE, levenberg_marquardt(residual, packed(PUMP, PUMP_POSITIVE, PUMP_START)))


def fit_power(pump, amplitude, rail, power):
    """Input power parameters, linear in the power once the pump current is known."""
    amplitude, rail, power = (np.asarray(values, dtype=float) for values in (amplitude, rail, power))
    forward = pump_forward(pump, amplitude, rail)
    weight = 1 / np.maximum(np.abs(power), 1e-9)
    terms = np.column_stack([STAGES * amplitude * forward, -forward**2, 0.5 * amplitude**2])
    solution, *_ = np.linalg.lstsq(terms * weight[:, None], power * weight, rcond=None)
    return dict(zip(POWER, (float(value) for value in solution)))


def fit_clamp(rail, current):
    """Clamp parameters from the rail current of a DC sweep, in logarithm below the knee."""
    rail, current = np.asarray(rail, dtype=float), np.asarray(current, dtype=float)
    if rail.size < 20 or current.max() < 1e-4:
        raise MeasurementError("clamp sweep never reaches the shunt's knee")
    knee = float(np.interp(0.5 * current.max(), current, rail))
    start = {"sense_threshold": 0.6, "sense_res": 0.5e6, "sense_softness": 0.05, "knee": knee,
             "knee_width": 0.01, "knee_current": 0.5 * current.max(), "on_conductance": 1e-3}
    floor = 1e-9

    def residual(vector):
        model = clamp_current(unpacked(CLAMP, CLAMP_POSITIVE, vector), rail)
        return np.log(np.maximum(model, floor) + floor) - np.log(np.maximum(current, floor) + floor)

    return unpacked(CLAMP, CLAMP_POSITIVE, levenberg_marquardt(residual, packed(CLAMP, CLAMP_POSITIVE, start)))


# COMPARATOR
def trip_points(time, inp, inn, out, supply):
    """INP minus INN where OUT first rises and then first falls through half the supply."""
    times, rises = crossings(time, out, 0.5 * supply)
    rising, falling = times[rises], times[~rises]
    if rising.size == 0 or falling.size == 0:
        raise MeasurementError("OUT does not both rise and fall through half the supply")
    rise = rising[0]
    later = falling[falling > rise]
    if later.size == 0:
        raise MeasurementError("OUT does not fall after it rises")
    difference = inp - inn
    return float(np.interp(rise, time, difference)), float(np.interp(later[0], time, difference))


def folded_trip(hysteresis, sharpness):
    """Half the width between the trip points of the model's tanh latch with hysteresis h and width w."""
    state = np.sqrt(1 - 2 * sharpness / hysteresis)
    return 0.5 * hysteresis * state - sharpness * np.arctanh(state)


def hysteresis_for(measured, sharpness):
    """Model hysteresis whose folded trip points lie measured apart."""
    if measured <= 4 * sharpness:
        raise MeasurementError(f"hysteresis {measured * 1e3:.3g} mV is within the model's switching width")
    low, high = measured, 4 * measured
    for _ in range(100):
        middle = 0.5 * (low + high)
        if 2 * folded_trip(middle, sharpness) < measured:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_comparator(common, rise, fall, thermal_voltage, reference, sharpness):
    """Offset and hysteresis, each a straight line in common mode about reference."""
    common, rise, fall = (np.asarray(values, dtype=float) for values in (common, rise, fall))
    if common.size < 2:
        raise MeasurementError("need comparator runs at two common modes or more")
    measured = rise - fall
    if (measured <= 0).any():
        raise MeasurementError("a falling trip point lies above its rising one")
    offset_slope, offset = np.polyfit(common - reference, 0.5 * (rise + fall), 1)
    hysteresis = np.array([hysteresis_for(value, sharpness) for value in measured])
    hysteresis_slope, hysteresis_ref = np.polyfit(common - reference, hysteresis, 1)
    return {"offset": float(offset), "offset_cm": float(offset_slope),
            "hysteresis_vt": float(hysteresis_ref / thermal_voltage),
            "hysteresis_cm": float(hysteresis_slope / hysteresis_ref), "cm_ref": reference, "sharpness": sharpness}


# RUNS
def carrier_figures(wave, cycles):
    """Amplitude at LA, mean rail and RF power into LA over whole carrier cycles."""
    time, antenna = wave["time"], wave["v(la)"]
    return {
        "amplitude": swing_amplitude(time, antenna, cycles),
        "rail": mean(time, wave["v(vdd)"], cycles[0], cycles[-1]),
        "power": mean(time, antenna * wave["i(vla)"], cycles[0], cycles[-1]),
    }


def pump_point(path, window=2e-6):
    """Amplitude at LA, rail, current into the held rail and RF power into LA over the last whole cycles."""
    wave = read(path, ["v(la)", "i(vla)", "v(vdd)", "i(vhold)"])
    time = wave["time"]
    cycles = carrier_cycles(time, wave["v(la)"], *tail(time, window))
    return carrier_figures(wave, cycles) | {"current": mean(time, wave["i(vhold)"], cycles[0], cycles[-1])}


def load_point(path, load, window=4e-6):
    """Amplitude at LA, rail and RF power into LA of a run into a resistive load, over the last
    window, and how far the rail moved from the window before (drift, relative)."""
    wave = read(path, ["v(la)", "i(vla)", "v(vdd)"])
    time, antenna = wave["time"], wave["v(la)"]
    cycles = carrier_cycles(time, antenna, *tail(time, window))
    earlier = carrier_cycles(time, antenna, time[-1] - 2 * window, cycles[0])
    figures = carrier_figures(wave, cycles)
    before = mean(time, wave["v(vdd)"], earlier[0], earlier[-1])
    return figures | {"load": load, "drift": abs(figures["rail"] - before) / abs(figures["rail"])}


def model_card(name, module, params):
    """An ngspice .model line for a compiled Verilog-A module."""
    return f".model {name} {module} " + " ".join(f"{key}={value:.9g}" for key, value in params.items())


def worst_error_pct(model, reference):
    """Largest relative error of model against reference, in percent."""
    model, reference = np.asarray(model, dtype=float), np.asarray(reference, dtype=float)
    if model.size == 0 or model.size != reference.size:
        raise MeasurementError("nothing to compare")
    if (reference == 0).any() or not np.all(np.isfinite(model)):
        raise MeasurementError("a reference of zero or a model value that is not finite")
    return float(np.max(np.abs(model - reference) / np.abs(reference)) * 100)
