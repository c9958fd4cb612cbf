import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from circlet import model, spice  # noqa: E402
from circlet.cycles import MeasurementError  # noqa: E402
from circlet.waveform import WaveformError, read  # noqa: E402

OSDI = ROOT / "build" / "models" / "circlet.osdi"
INVERTER = "sky130_fd_sc_hd__inv_1"

# OPERATING POINTS
# Fit drives (model.FIT_AMPLITUDES) against held rails; check drives lie between fit drives,
# into load resistors with the clamp in the loop.
FIT_RAILS = [0.4, 0.8, 1.2, 1.8]
CHECKS = [(0.54, 120e3), (0.61, 120e3), (0.7, 120e3), (0.7, 60e3), (1.0, 30e3), (1.6, 20e3)]

# RUN LENGTHS
# The gate-bias networks and the flying nodes' DC levels settle slowly at low drive: at slow and
# 0.5 V, a held-rail run was within 1.5% of its 100 us current after 40 us. A 2 ns step moved a
# fit current by 0.35% against 1 ns, in half the time.
SETTLED_AMPLITUDE = 0.8
FIT_RUN = {"low": 40e-6, "high": 20e-6}
CHECK_RUN = 80e-6
CHECK_WINDOW = 4e-6
SETTLED = 0.003  # largest change of a check's rail between its last two windows

# Comparator common modes as fractions of the corner's supply, the last one checked only
FIT_COMMONS = [0.25, 0.33, 0.42]
CHECK_COMMON = 0.375
SHARPNESS = 0.1e-3
DELAY = 0.05e-6

# Output resistance figure: small-signal, at this amplitude and rail
ROUT_AMPLITUDE = 1.2
ROUT_RAIL = 1.2


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"model: {' '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def ngspice(folder, name, lines):
    """Write and run one deck; any ngspice error ends the bench."""
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    try:
        return spice.run(deck)
    except spice.SpiceError as error:
        sys.stderr.write(error.tail)
        sys.exit(f"model: ngspice failed on {error.deck}")


def inverter_netlist(folder):
    """The kit's inverter, copied out of the cell library into the run folder."""
    library = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    lines, inside = [], False
    for line in library.read_text().splitlines():
        if line.lower().startswith(f".subckt {INVERTER} "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                break
    if not lines:
        sys.exit(f"model: {INVERTER} not found in {library}")
    path = folder / "inverter.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


WAVES = ["set wr_singlescale", "set wr_vecnames"]


def trips_of(path):
    """Trip points of a triangle run's comparator, after the 20 us start."""
    wave = read(path, ["v(inp)", "v(inn)", "v(out)", "v(vdd)"])
    keep = wave["time"] > 20e-6
    return model.trip_points(*(wave[name][keep] for name in ["time", "v(inp)", "v(inn)", "v(out)", "v(vdd)"]))


# TRANSISTOR RUNS
def pump_runs(folder, env):
    lines = ["model: pump at held rails, shunt off",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             ".param amp = 0.7", ".param hold = 1.2",
             "vdrive drive 0 sin(0 {amp} 13.56meg)", "rdrive drive feed 5", "vla feed LA 0",
             "* SENSE on VSS keeps the shunt off, so only the pump feeds the held rail",
             "xdut LA RFX VDD 0 0 rectifier",
             "vhold hold 0 {hold}", "rhold hold VDD 10",
             ".ic v(xdut.N2)={hold/2}", ".control"] + WAVES
    names = []
    for amplitude in model.FIT_AMPLITUDES:
        for rail in FIT_RAILS:
            name = f"fit_{amplitude}_{rail}.dat"
            run = FIT_RUN["low" if amplitude < SETTLED_AMPLITUDE else "high"]
            lines += [f"alterparam amp = {amplitude}", f"alterparam hold = {rail}", "reset",
                      f"tran 2n {run * 1e6:g}u 0 2n", f"wrdata {name} v(la) i(vla) v(vdd) i(vhold)"]
            names.append(name)
    ngspice(folder, "pump_fit", lines + [".endc", ".end"])
    return [model.pump_point(folder / name) for name in names]


def clamp_run(folder, env):
    lines = ["model: rail current with and without the shunt, no carrier",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             "vrail rail 0 1.0", "von rail vddon 0", "voff rail vddoff 0",
             "xon 0 rfxon vddon vddon 0 rectifier", "xoff 0 rfxoff vddoff 0 0 rectifier",
             ".control"] + WAVES + ["dc vrail 0.5 2.1 0.005", "wrdata clamp.dat i(von) i(voff)", ".endc", ".end"]
    ngspice(folder, "clamp", lines)
    wave = read(folder / "clamp.dat", ["i(von)", "i(voff)"], scale="v-sweep")
    return wave["v-sweep"], wave["i(von)"] - wave["i(voff)"]


def check_runs(folder, env, presets):
    """Transistor runs at the check points, the rail preset where the model puts it."""
    lines = ["model: pump and clamp into load resistors",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             ".param amp = 0.7", ".param load = 120k", ".param preset = 1.2",
             "vdrive drive 0 sin(0 {amp} 13.56meg)", "rdrive drive feed 5", "vla feed LA 0",
             "xdut LA RFX VDD VDD 0 rectifier",
             "* a 3 us rail time constant in place of the storage cell, so the rail settles within the run",
             "cout VDD 0 {3u / load}", "rload VDD 0 {load}",
             ".ic v(VDD)={preset} v(xdut.N2)={preset / 2}", ".control"] + WAVES
    for index, ((amplitude, load), preset) in enumerate(zip(CHECKS, presets)):
        lines += [f"alterparam amp = {amplitude}", f"alterparam load = {load:g}", f"alterparam preset = {preset:.4f}",
                  "reset",
                  f"tran 2n {CHECK_RUN * 1e6:g}u 0 2n", f"wrdata check_{index}.dat v(la) i(vla) v(vdd)"]
    ngspice(folder, "pump_check", lines + [".endc", ".end"])
    points = [model.load_point(folder / f"check_{index}.dat", load, CHECK_WINDOW) for index, (_, load) in enumerate(CHECKS)]
    for index, point in enumerate(points):
        if point["drift"] > SETTLED:
            raise MeasurementError(f"check {index} has not settled: its rail moved {100 * point['drift']:.2g}% "
                                   f"between the last two {CHECK_WINDOW * 1e6:g} us windows")
    return points


def comparator_triangle(common, swing=0.04, slope=0.8e3):
    """PWL of INP: a slow triangle of +-swing about common, rate slope V/s."""
    ramp = 2 * swing / slope
    return f"pwl(0 {common - swing:.6g} 20u {common - swing:.6g} {20e-6 + ramp:.6g} {common + swing:.6g} " \
           f"{20e-6 + 2 * ramp:.6g} {common - swing:.6g})", 20e-6 + 2 * ramp


def comparator_runs(folder, env, commons):
    """Rising and falling trip points of the comparator schematic, one deck per common mode."""
    inverter = inverter_netlist(folder)
    supply = float(env["SIGNOFF_VDD"])
    results = []
    for index, common in enumerate(commons):
        triangle, stop = comparator_triangle(common)
        lines = ["model: comparator trip points",
                 f".include {env['SIGNOFF_HEADER']}",
                 f".include {ROOT / 'circuits' / 'reference.spice'}",
                 f".include {ROOT / 'circuits' / 'comparator.spice'}", f".include {inverter}",
                 f"vsup vsrc 0 pwl(0 0 5u {supply})", "rsup vsrc vdd 10",
                 "xref vdd 0 pb nb reference",
                 f"vinn innr 0 {common:.6g}", "rinn innr inn 10k",
                 f"vinp inpr 0 {triangle}", "rinp inpr inp 10k",
                 "xdut inp inn out vdd 0 pb nb comparator",
                 f"xload out 0 0 vdd vdd y {INVERTER}", "cload y 0 20f",
                 ".control"] + WAVES + [
                 f"tran 20n {stop * 1e6:.6g}u 0 20n", f"wrdata cmp_{index}.dat v(inp) v(inn) v(out) v(vdd)",
                 ".endc", ".end"]
        ngspice(folder, f"comparator_{index}", lines)
        results.append(trips_of(folder / f"cmp_{index}.dat"))
    return results


# MODEL RUNS
def model_checks(folder, cards, points):
    """Rail and input power of the model at each check point, one operating point for all."""
    lines = ["model: compiled pump and clamp at the check points", *cards]
    for index, point in enumerate(points):
        lines += [f"vamp{index} amp{index} 0 {point['amplitude']:.9g}",
                  f"npump{index} amp{index} out{index} 0 pump",
                  f"nclamp{index} out{index} 0 clamp",
                  f"rload{index} out{index} 0 {point['load']:g}"]
    lines += [".control", f"pre_osdi {OSDI}", "op"]
    lines += [f"print v(out{index}) i(vamp{index})" for index in range(len(points))]
    text = ngspice(folder, "model_check", lines + [".endc", ".end"])
    rails, powers = [], []
    for index, point in enumerate(points):
        rail = re.search(rf"^v\(out{index}\)\s*=\s*(\S+)", text, re.MULTILINE)
        current = re.search(rf"^i\(vamp{index}\)\s*=\s*(\S+)", text, re.MULTILINE)
        if not rail or not current:
            sys.exit(f"model: no operating point printed for check {index}")
        rails.append(float(rail.group(1)))
        powers.append(-float(current.group(1)) * point["amplitude"])
    return np.array(rails), np.array(powers)


def model_comparator(folder, cards, supply, common):
    triangle, stop = comparator_triangle(common)
    lines = ["model: compiled comparator, slow triangle", *cards,
             f"vsup vdd 0 {supply}", f"vinn inn 0 {common:.6g}", f"vinp inp 0 {triangle}",
             "ncmp inp inn out vdd 0 comparator",
             ".control", f"pre_osdi {OSDI}"] + WAVES + [
             f"tran 20n {stop * 1e6:.6g}u 0 20n", "wrdata model_cmp.dat v(inp) v(inn) v(out) v(vdd)", ".endc", ".end"]
    ngspice(folder, "model_comparator", lines)
    return trips_of(folder / "model_cmp.dat")


def operating_rail(pump, clamp, amplitude, load):
    """Rail where the fitted pump feeds the load and the clamp, by bisection; a preset only."""
    low, high = 0.0, 2.5
    for _ in range(60):
        rail = 0.5 * (low + high)
        surplus = model.pump_current(pump, amplitude, rail) - rail / load - model.clamp_current(clamp, rail)
        low, high = (rail, high) if surplus > 0 else (low, rail)
    return 0.5 * (low + high)


def main():
    env = environment()
    if not OSDI.is_file():
        sys.exit(f"model: {OSDI} is missing; run make model")
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_VDD"])
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
    thermal_voltage = 1.380649e-23 * kelvin / 1.602176634e-19

    # FIT
    fit = pump_runs(folder, env)
    amplitude, rail, current, power = (np.array([point[key] for point in fit])
                                       for key in ("amplitude", "rail", "current", "power"))
    pump = model.fit_pump(amplitude, rail, current)
    pump |= model.fit_power(pump, amplitude, rail, power)
    clamp = model.fit_clamp(*clamp_run(folder, env))
    commons = [fraction * supply for fraction in FIT_COMMONS]
    trips = comparator_runs(folder, env, commons + [CHECK_COMMON * supply])
    rise, fall = np.array(trips[:-1]).T
    comparator = model.fit_comparator(commons, rise, fall, thermal_voltage, commons[1], SHARPNESS)
    comparator["delay"] = DELAY
    cards = [model.model_card("pump", "circlet_pump", pump), model.model_card("clamp", "circlet_clamp", clamp),
             model.model_card("comparator", "circlet_comparator", comparator)]
    (folder / "circlet_models.spice").write_text(
        f"* circlet model cards fitted by benches/model.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}\n"
        + "\n".join(cards) + "\n")

    # CHECK
    checks = check_runs(folder, env, [operating_rail(pump, clamp, amplitude, load) for amplitude, load in CHECKS])
    rails, powers = model_checks(folder, cards, checks)
    figures = {
        "vout_err_pct": model.worst_error_pct(rails, [point["rail"] for point in checks]),
        "pin_err_pct": model.worst_error_pct(powers, [point["power"] for point in checks]),
    }
    figures["rout_kohm"] = model.output_resistance(pump, ROUT_AMPLITUDE, ROUT_RAIL) / 1e3
    model_rise, model_fall = model_comparator(folder, cards, supply, CHECK_COMMON * supply)
    check_rise, check_fall = trips[-1]
    figures["offset_err_mv"] = abs((model_rise + model_fall) - (check_rise + check_fall)) / 2 * 1e3
    figures["hyst_err_mv"] = abs((model_rise - model_fall) - (check_rise - check_fall)) * 1e3

    for index, (point, rail_model) in enumerate(zip(checks, rails)):
        print(f"note: check {index}: {point['amplitude']:.3f} V at LA into {point['load'] / 1e3:g} kOhm, "
              f"rail {point['rail']:.4f} V (transistors) against {rail_model:.4f} V (model)")
    print(f"note: share_res {pump['share_res'] / 1e3:.2f} kOhm, device_res {pump['device_res'] / 1e3:.2f} kOhm, "
          f"clamp knee {clamp['knee']:.3f} V, hysteresis {comparator['hysteresis_vt'] * thermal_voltage * 1e3:.2f} mV "
          f"at {commons[1]:.3f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, WaveformError) as error:
        sys.exit(f"model: {error}")
