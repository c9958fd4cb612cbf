import numpy as np
import pytest

from circlet import benches
from waves import OMEGA, PERIOD, figures, grid, run, square, write

START = 20e-6
STOP = 32e-6
SOURCE = 50.0
RAIL = 1.2


def backscatter(path, off=10e-3, on=9e-3, rail=None, toggles=True):
    """Reader current stepping between off and on amplitudes as LM toggles every 8 carrier periods."""
    time = grid(STOP)
    flips = START + 8 * PERIOD * np.arange(1, int((STOP - START) / (8 * PERIOD)) + 1) if toggles else []
    switched = square(time, flips, ramp=1e-12) > 0.5
    source = np.sin(OMEGA * time)
    # Steps land on zero crossings of the current, so no window sees both amplitudes.
    current = np.where(switched, on, off) * np.sin(OMEGA * (time - START))
    return write(path, time, {
        "v(vdd)": np.full(time.size, RAIL) if rail is None else rail(time),
        "v(lm)": RAIL * square(time, flips),
        "v(src)": source,
        "v(rdr)": source - SOURCE * current,
    })


def dip(time, at, depth):
    return depth * np.exp(-(((time - at) / 0.1e-6) ** 2))


def test_known_depth(tmp_path):
    result = run("backscatter", backscatter(tmp_path / "backscatter.dat"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vdd_min": pytest.approx(RAIL), "depth_pct": pytest.approx(10, abs=0.1)}


def test_source_resistance_scales_both_states(tmp_path):
    path = backscatter(tmp_path / "backscatter.dat", off=8e-3, on=10e-3)
    assert benches.backscatter(path, source_ohm=25.0)["depth_pct"] == pytest.approx(25, abs=0.2)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_vdd_min_in_either_order(tmp_path, first, second):
    def rail(time):
        return RAIL - dip(time, 10e-6, 0.8) - dip(time, 22e-6, first) - dip(time, 30e-6, second)

    found = benches.backscatter(backscatter(tmp_path / "backscatter.dat", rail=rail))
    assert found["vdd_min"] == pytest.approx(RAIL - 0.3, abs=1e-3)


def test_lm_never_on_gives_no_depth(tmp_path):
    path = backscatter(tmp_path / "backscatter.dat", toggles=False)
    result = run("backscatter", path)
    assert result.returncode == 1
    assert list(figures(result.stdout)) == ["vdd_min"]
    assert "depth_pct" in result.stderr and "stays off" in result.stderr
