import numpy as np
import pytest

from circlet import benches
from circlet.cycles import mean
from waves import OMEGA, figures, grid, run, write

AMPLITUDE = 0.7
SOURCE = 1e3
RAIL = 1.2
LOAD = 120e3


def resistor(path, stop=25e-6, sign=1, rail=None):
    """Sine drive into a resistor, with a given rail."""
    time = grid(stop)
    antenna = AMPLITUDE * np.sin(OMEGA * time)
    rail = np.full(time.size, RAIL) if rail is None else rail(time)
    return write(path, time, {"v(la)": antenna, "i(vla)": sign * antenna / SOURCE, "v(vdd)": rail})


def test_sine_into_resistor_gives_known_efficiency(tmp_path):
    found = benches.rectify(resistor(tmp_path / "rectify.dat"))
    exact = 100 * (RAIL**2 / LOAD) / (AMPLITUDE**2 / (2 * SOURCE))
    assert found["pce_pct"] == pytest.approx(exact, rel=0.01)
    assert found["pce_pct"] == pytest.approx(exact, rel=0.001)
    assert found["vout"] == pytest.approx(RAIL, rel=0.005)
    assert found["vin_peak"] == pytest.approx(AMPLITUDE, rel=0.005)
    assert found.failures == []


def test_load_power_uses_mean_square_of_rail(tmp_path):
    ripple = 0.2
    path = resistor(tmp_path / "rectify.dat", rail=lambda time: RAIL + ripple * np.sin(OMEGA * time))
    found = benches.rectify(path, load=60e3, window=5e-6)
    exact = 100 * ((RAIL**2 + ripple**2 / 2) / 60e3) / (AMPLITUDE**2 / (2 * SOURCE))
    assert found["pce_pct"] == pytest.approx(exact, rel=0.002)


def test_vout_is_time_weighted(tmp_path):
    # Dense samples at 1 V, sparse at 2 V: a sample mean would give about 1.1 V.
    time = np.concatenate((np.linspace(0, 10e-6, 1001), np.linspace(10e-6, 20e-6, 101)[1:]))
    rail = np.where(time <= 10e-6, 1.0, 2.0)
    path = write(tmp_path / "rectify.dat", time, {"v(la)": np.sin(OMEGA * time), "i(vla)": np.sin(OMEGA * time), "v(vdd)": rail})
    assert benches.rectify(path, window=20e-6)["vout"] == pytest.approx(1.5, rel=0.005)
    assert mean(time, rail, 0, 20e-6) == pytest.approx(1.5, rel=0.005)


def test_vout_uses_only_last_window(tmp_path):
    path = resistor(tmp_path / "rectify.dat", rail=lambda time: np.where(time < 10e-6, 0.6, 1.2))
    assert benches.rectify(path, window=10e-6)["vout"] == pytest.approx(1.2, rel=0.005)
    assert benches.rectify(path, window=20e-6)["vout"] == pytest.approx(1.05, rel=0.005)


def test_swapped_current_fails_the_efficiency(tmp_path):
    path = resistor(tmp_path / "rectify.dat", sign=-1)
    found = benches.rectify(path)
    assert "pce_pct" not in found
    assert found.failures and "not positive" in found.failures[0]
    result = run("rectify", path)
    assert result.returncode == 1
    printed = figures(result.stdout)
    assert "pce_pct" not in printed
    assert printed["vout"] == pytest.approx(RAIL, rel=0.005)
    assert "pce_pct" in result.stderr and str(path) in result.stderr


def test_command_line_prints_only_figures(tmp_path):
    path = resistor(tmp_path / "rectify.dat", stop=8e-6)
    result = run("rectify", path, "--window", "5e-6", "--load", "60e3")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["vout", "pce_pct", "vin_peak"]
    exact = 100 * (RAIL**2 / 60e3) / (AMPLITUDE**2 / (2 * SOURCE))
    assert printed["pce_pct"] == pytest.approx(exact, rel=0.002)


def test_window_longer_than_run_fails(tmp_path):
    result = run("rectify", resistor(tmp_path / "rectify.dat", stop=8e-6))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "shorter than the window" in result.stderr


def test_bad_option_is_refused(tmp_path):
    result = run("rectify", resistor(tmp_path / "rectify.dat", stop=2e-6), "--load", "-5")
    assert result.returncode == 2
    assert result.stdout == ""


@pytest.mark.parametrize("peak_time", [2e-6, 7e-6])
def test_overdrive_takes_highest_rail(tmp_path, peak_time):
    time = grid(9e-6, points=16)
    rail = 1.5 + 0.4 * np.exp(-(((time - peak_time) / 0.2e-6) ** 2)) + 0.2 * np.exp(-(((time - 9e-6 + peak_time) / 0.2e-6) ** 2))
    path = write(tmp_path / "overdrive.dat", time, {"v(vdd)": rail})
    result = run("overdrive", path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"vdd_max": pytest.approx(1.9, abs=1e-3)}
