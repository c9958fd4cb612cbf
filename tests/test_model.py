import itertools

import numpy as np
import pytest

from circlet import model
from circlet.cycles import MeasurementError
from circlet.waveform import WaveformError
from waves import OMEGA, grid, write

PUMP = {"drop": 0.25, "drop_slope": -0.3, "softness": 0.05, "share_res": 17e3, "device_res": 3e3,
        "device_scale": 0.12, "rail_slope": 0.03, "bias_res": 4.5e6}
POWER = {"transfer": 0.95, "conduction_res": 8e3, "idle_conductance": 3e-6}
CLAMP = {"sense_threshold": 0.65, "sense_res": 0.45e6, "sense_softness": 0.06, "knee": 1.84,
         "knee_width": 0.012, "knee_current": 2.5e-3, "on_conductance": 8e-3}
AMPLITUDES = [0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.4, 1.8]
RAILS = [0.6, 1.2, 1.8]


def pump_grid():
    amplitude, rail = np.array(list(itertools.product(AMPLITUDES, RAILS))).T
    return amplitude, rail


# PUMP
def test_pump_fit_returns_known_parameters():
    amplitude, rail = pump_grid()
    found = model.fit_pump(amplitude, rail, model.pump_current(PUMP, amplitude, rail))
    for name, value in PUMP.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name


def test_halved_capacitors_double_the_sharing_resistance():
    amplitude, rail = pump_grid()
    halved = PUMP | {"share_res": 2 * PUMP["share_res"]}
    found = model.fit_pump(amplitude, rail, model.pump_current(halved, amplitude, rail))
    assert found["share_res"] == pytest.approx(34e3, rel=1e-3)


def test_power_fit_returns_known_parameters():
    amplitude, rail = pump_grid()
    power = model.input_power(PUMP | POWER, amplitude, rail)
    found = model.fit_power(PUMP, amplitude, rail, power)
    for name, value in POWER.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_too_few_pump_points_fail():
    amplitude, rail = pump_grid()
    with pytest.raises(MeasurementError, match="too few"):
        model.fit_pump(amplitude[:6], rail[:6], model.pump_current(PUMP, amplitude[:6], rail[:6]))


def test_pump_current_falls_with_rail_and_rises_with_amplitude():
    assert model.pump_current(PUMP, 0.7, 1.0) > model.pump_current(PUMP, 0.7, 1.4)
    assert model.pump_current(PUMP, 0.8, 1.2) > model.pump_current(PUMP, 0.7, 1.2)


# CLAMP
def test_clamp_fit_returns_known_parameters():
    rail = np.arange(0.5, 2.1, 0.005)
    found = model.fit_clamp(rail, model.clamp_current(CLAMP, rail))
    for name, value in CLAMP.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_clamp_sweep_without_knee_fails():
    rail = np.arange(0.5, 1.5, 0.005)
    with pytest.raises(MeasurementError, match="knee"):
        model.fit_clamp(rail, model.clamp_current(CLAMP, rail))


# COMPARATOR
def triangle(rise, fall, supply=1.2, common=0.4):
    """INP sweeping up then down about INN, OUT switching at rise and fall."""
    time = np.linspace(0, 200e-6, 20001)
    difference = np.where(time < 100e-6, -0.04 + 0.8e3 * time, 0.04 - 0.8e3 * (time - 100e-6))
    high = np.where(time < 100e-6, difference > rise, difference > fall)
    return time, common + difference, np.full(time.size, common), supply * high, np.full(time.size, supply)


def test_trip_points_of_a_known_triangle():
    rise, fall = model.trip_points(*triangle(0.011, -0.009))
    assert rise == pytest.approx(0.011, abs=1e-4)
    assert fall == pytest.approx(-0.009, abs=1e-4)


def test_trip_points_need_both_edges():
    time, inp, inn, out, supply = triangle(0.011, -0.009)
    with pytest.raises(MeasurementError, match="rise and fall"):
        model.trip_points(time, inp, inn, np.zeros(time.size), supply)


def test_folded_hysteresis_is_inverted():
    hysteresis = model.hysteresis_for(0.020, 0.1e-3)
    assert 2 * model.folded_trip(hysteresis, 0.1e-3) == pytest.approx(0.020, rel=1e-6)
    assert hysteresis > 0.020


def test_comparator_fit_offset_and_hysteresis_lines():
    common = np.array([0.3, 0.4, 0.5])
    offset = 1e-3 + 2e-3 * (common - 0.4)
    hysteresis = 0.020 * (1 + 0.5 * (common - 0.4))
    found = model.fit_comparator(common, offset + hysteresis / 2, offset - hysteresis / 2, 0.025, 0.4, 1e-6)
    assert found["offset"] == pytest.approx(1e-3, rel=1e-6)
    assert found["offset_cm"] == pytest.approx(2e-3, rel=1e-6)
    assert found["hysteresis_vt"] * 0.025 == pytest.approx(0.020, rel=1e-3)
    assert found["hysteresis_cm"] == pytest.approx(0.5, rel=1e-2)


def test_comparator_fit_refuses_swapped_trip_points():
    common = np.array([0.3, 0.4, 0.5])
    with pytest.raises(MeasurementError, match="above its rising"):
        model.fit_comparator(common, np.full(3, -0.01), np.full(3, 0.01), 0.025, 0.4, 1e-6)


# ERRORS
@pytest.mark.parametrize("model_values, reference", [([1.05, 0.99], [1.0, 1.0]), ([0.99, 1.05], [1.0, 1.0])])
def test_worst_error_in_either_order(model_values, reference):
    assert model.worst_error_pct(model_values, reference) == pytest.approx(5.0)


def test_worst_error_needs_values():
    with pytest.raises(MeasurementError):
        model.worst_error_pct([], [])


# RUN FILES
def pump_run(path, amplitude=0.7, current=30e-6, rail=1.2):
    time = grid(10e-6)
    antenna = amplitude * np.sin(OMEGA * time)
    return write(path, time, {"v(la)": antenna, "i(vla)": 1e-4 * np.sin(OMEGA * time),
                              "v(vdd)": np.full(time.size, rail), "i(vhold)": np.full(time.size, current)})


def test_pump_point_of_a_known_run(tmp_path):
    point = model.pump_point(pump_run(tmp_path / "fit.dat"))
    assert point["amplitude"] == pytest.approx(0.7, rel=1e-3)
    assert point["current"] == pytest.approx(30e-6, rel=1e-6)
    assert point["rail"] == pytest.approx(1.2)
    assert point["power"] == pytest.approx(0.5 * 0.7 * 1e-4, rel=1e-2)


def test_missing_pump_run_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        model.pump_point(tmp_path / "fit.dat")


def test_garbled_pump_run_fails(tmp_path):
    path = pump_run(tmp_path / "fit.dat")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "garbage")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        model.pump_point(path)


def test_pump_run_without_current_column_fails(tmp_path):
    time = grid(10e-6)
    path = write(tmp_path / "fit.dat", time, {"v(la)": np.sin(OMEGA * time), "i(vla)": time, "v(vdd)": time})
    with pytest.raises(WaveformError, match="i\\(vhold\\)"):
        model.pump_point(path)


def load_run(path, rail):
    time = grid(20e-6)
    return write(path, time, {"v(la)": 0.7 * np.sin(OMEGA * time), "i(vla)": 1e-4 * np.sin(OMEGA * time),
                              "v(vdd)": rail(time)})


def test_settled_load_run_has_no_drift(tmp_path):
    point = model.load_point(load_run(tmp_path / "check.dat", lambda time: np.full(time.size, 1.3)), 120e3)
    assert point["rail"] == pytest.approx(1.3)
    assert point["drift"] == pytest.approx(0, abs=1e-9)


def test_falling_rail_shows_its_drift(tmp_path):
    point = model.load_point(load_run(tmp_path / "check.dat", lambda time: 1.3 - 1e3 * time), 120e3)
    assert point["drift"] == pytest.approx(4e-3 / 1.286, rel=0.02)


def test_output_resistance_of_a_linear_pump():
    linear = PUMP | {"device_res": 0.0, "rail_slope": 0.0, "bias_res": 1e15, "softness": 1e-4}
    assert model.output_resistance(linear, 1.2, 1.2) == pytest.approx(17e3, rel=1e-6)


def test_output_resistance_rises_with_halved_capacitors():
    halved = PUMP | {"share_res": 2 * PUMP["share_res"]}
    assert model.output_resistance(halved, 1.2, 1.2) > 1.5 * model.output_resistance(PUMP, 1.2, 1.2)
