import numpy as np
import pytest

from circlet import benches, spectrum
from circlet.cycles import MeasurementError, carrier_cycles, peaks
from waves import CARRIER, OMEGA, PERIOD, figures, grid, run, square, write

START = 20e-6
STOP = 32e-6
FIRST = 160 * PERIOD
RAIL = 1.2
SUBCARRIER_OMEGA = 2 * np.pi * CARRIER / 16


def backscatter(path, off=1.0, on=0.9, sidebands=(0.03, 0.02), rail=None, half=8, toggles=True, lag=False):
    """LA switching between off and on peaks as LM toggles, and a reader current with two sidebands.

    LM changes state every half carrier periods. LM and the LA peak switch at the trough of a carrier cycle. With lag the
    peak ramps linearly between the two over each state, as a tank far slower
    than the subcarrier would. The reader current carries plain tones at the
    sideband frequencies because a square-wave AM at exactly fc/16 also puts
    its 31st and 33rd harmonics, folded from the negative carrier, on the
    sideband bins.
    """
    time = grid(STOP)
    flips = FIRST + PERIOD * (half * np.arange(int((STOP - FIRST) / (half * PERIOD))) + 0.75) if toggles else []
    switched = square(time, flips, ramp=1e-12)
    if lag:
        since = flips[np.maximum(np.searchsorted(flips, time, side="right") - 1, 0)]
        ramp = np.clip((time - since) / (half * PERIOD), 0, 1)
        peak = np.where(switched > 0.5, off - (off - on) * ramp, on + (off - on) * ramp)
    else:
        peak = np.where(switched > 0.5, on, off)
    upper, lower = sidebands
    current = 0.02 * (np.sin(OMEGA * time)
                      + upper * np.cos((OMEGA + SUBCARRIER_OMEGA) * time + 1.1)
                      + lower * np.cos((OMEGA - SUBCARRIER_OMEGA) * time - 0.7))
    source = 0.3 * np.cos(OMEGA * time)
    return write(path, time, {
        "v(vdd)": np.full(time.size, RAIL) if rail is None else rail(time),
        "v(lm)": RAIL * switched,
        "v(la)": peak * np.sin(OMEGA * time),
        "v(src)": source,
        "v(rdr)": source - 50 * current,
    })


def dbc(level):
    return pytest.approx(20 * np.log10(level), abs=0.02)


def dip(time, at, depth):
    return depth * np.exp(-(((time - at) / 0.1e-6) ** 2))


# DEPTH AT LA
def test_peaks_between_samples():
    time = grid(2e-6, points=32)
    wave = 0.7 * np.sin(OMEGA * time + 0.4)
    times, heights = peaks(time, wave, carrier_cycles(time, wave, 0))
    assert heights == pytest.approx(np.full(heights.size, 0.7), rel=2e-4)
    offset = (times - (np.pi / 2 - 0.4) / OMEGA + PERIOD / 2) % PERIOD - PERIOD / 2
    assert offset == pytest.approx(np.zeros(times.size), abs=1e-3 * PERIOD)


def test_known_depth_and_sidebands(tmp_path):
    result = run("backscatter", backscatter(tmp_path / "backscatter.dat"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "vdd_min": pytest.approx(RAIL),
        "depth_pct": pytest.approx(10, abs=0.01),
        "sideband_dbc": dbc(0.03),
        "upper_dbc": dbc(0.03),
        "lower_dbc": dbc(0.02),
    }


def test_lm_raising_the_peak_gives_negative_depth(tmp_path):
    found = benches.backscatter(backscatter(tmp_path / "backscatter.dat", off=0.9, on=1.0))
    assert found["depth_pct"] == pytest.approx(-100 / 9, abs=0.01)


def test_lagging_peak_is_read_at_the_end_of_each_state(tmp_path):
    found = benches.backscatter(backscatter(tmp_path / "backscatter.dat", lag=True))
    assert found["depth_pct"] == pytest.approx(100 * 0.1 * (1 - 1 / 8) / (1 - 0.1 / 16), abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_vdd_min_in_either_order(tmp_path, first, second):
    def rail(time):
        return RAIL - dip(time, 10e-6, 0.8) - dip(time, 22e-6, first) - dip(time, 30e-6, second)

    found = benches.backscatter(backscatter(tmp_path / "backscatter.dat", rail=rail))
    assert found["vdd_min"] == pytest.approx(RAIL - 0.3, abs=1e-3)


def test_lm_never_on_gives_no_depth_and_no_sideband(tmp_path):
    result = run("backscatter", backscatter(tmp_path / "backscatter.dat", toggles=False))
    assert result.returncode == 1
    assert list(figures(result.stdout)) == ["vdd_min"]
    assert "depth_pct: v(lm) never leaves the off state" in result.stderr
    assert "sideband_dbc, upper_dbc, lower_dbc: v(lm) does not toggle" in result.stderr


# SIDEBAND OF THE READER CURRENT
@pytest.mark.parametrize("upper, lower", [(0.01, 0.02), (0.02, 0.01)])
def test_larger_sideband_in_either_order(tmp_path, upper, lower):
    found = benches.backscatter(backscatter(tmp_path / "backscatter.dat", sidebands=(upper, lower)))
    assert found["sideband_dbc"] == dbc(0.02)
    assert found["upper_dbc"] == dbc(upper)
    assert found["lower_dbc"] == dbc(lower)


def test_sidebands_off_the_window_start():
    time = grid(40e-6)
    wave = np.sin(OMEGA * time + 0.3) + 0.05 * np.cos((OMEGA + SUBCARRIER_OMEGA) * time) + 0.1 * np.cos((OMEGA - SUBCARRIER_OMEGA) * time)
    carrier, upper, lower = spectrum.sidebands(time, 2.5 * wave, 21.3e-6)
    assert carrier == pytest.approx(2.5, rel=1e-3)
    assert upper / carrier == pytest.approx(0.05, rel=1e-3)
    assert lower / carrier == pytest.approx(0.1, rel=1e-3)


def test_unmodulated_carrier_has_no_sideband():
    time = grid(40e-6)
    carrier, upper, lower = spectrum.sidebands(time, np.sin(OMEGA * time + 0.3), START)
    assert max(upper, lower) < carrier * 10 ** (spectrum.FLOOR_DBC / 20)
    with pytest.raises(MeasurementError, match="no sideband above the floor"):
        spectrum.dbc(max(upper, lower), carrier, "sideband")


def test_lm_without_effect_prints_no_sideband(tmp_path):
    result = run("backscatter", backscatter(tmp_path / "backscatter.dat", on=1.0, sidebands=(0, 0)))
    assert result.returncode == 1
    assert figures(result.stdout) == {"vdd_min": pytest.approx(RAIL), "depth_pct": pytest.approx(0, abs=0.01)}
    assert "sideband_dbc, upper_dbc, lower_dbc: no sideband above the floor" in result.stderr


def test_subcarrier_off_the_bins_is_refused(tmp_path):
    found = benches.backscatter(backscatter(tmp_path / "backscatter.dat", half=9))
    assert "sideband_dbc" not in found
    assert any("not every 16 carrier periods" in failure for failure in found.failures)


def test_too_few_subcarrier_periods(tmp_path):
    found = benches.backscatter(backscatter(tmp_path / "backscatter.dat"), start=28e-6)
    assert "depth_pct" in found and "sideband_dbc" not in found
    assert any("3 subcarrier periods" in failure for failure in found.failures)


# BAD INPUT
def test_missing_la_column_fails(tmp_path):
    time = np.linspace(0, STOP, 1000)
    path = write(tmp_path / "backscatter.dat", time, {name: np.zeros(time.size) for name in ["v(vdd)", "v(lm)", "v(src)", "v(rdr)"]})
    result = run("backscatter", path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "missing column 'v(la)'" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = backscatter(tmp_path / "backscatter.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("backscatter", path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "line 501" in result.stderr and "is not a number" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run("backscatter", tmp_path / "absent.dat")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "no such file" in result.stderr
