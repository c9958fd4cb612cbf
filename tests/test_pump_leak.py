import numpy as np
import pytest

from circlet import benches
from circlet.cycles import positive_integral
from waves import OMEGA, PERIOD, figures, grid, run, write

FORWARD = 20e-6


def pump(path, ratios, signs=(1, 1, 1, 1)):
    """Stage currents with half sines forward and ratio-scaled half sines reverse."""
    time = grid(8e-6)
    wave = np.sin(OMEGA * time)
    columns = {"v(la)": wave}
    for stage, (ratio, sign) in enumerate(zip(ratios, signs), 1):
        columns[f"i{stage}"] = sign * FORWARD * np.where(wave > 0, wave, ratio * wave)
    return write(path, time, columns)


def test_positive_integral_of_whole_sine_cycles():
    time = grid(2e-6, points=64)
    wave = np.sin(OMEGA * time)
    assert positive_integral(time, wave, 0, 20 * PERIOD) == pytest.approx(20 * PERIOD / np.pi, rel=0.005)
    assert positive_integral(time, -wave, 0, 20 * PERIOD) == pytest.approx(20 * PERIOD / np.pi, rel=0.005)


@pytest.mark.parametrize("ratios", [(0.01, 0.02, 0.03, 0.04), (0.04, 0.03, 0.02, 0.01)])
def test_reverse_charge_per_stage_and_worst(tmp_path, ratios):
    result = run("pump_leak", pump(tmp_path / "pump_leak.dat", ratios))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["reverse1_pct", "reverse2_pct", "reverse3_pct", "reverse4_pct", "reverse_pct"]
    for stage, ratio in enumerate(ratios, 1):
        assert printed[f"reverse{stage}_pct"] == pytest.approx(100 * ratio, abs=0.01)
    assert printed["reverse_pct"] == pytest.approx(4, abs=0.01)


def test_swapped_stage_current_is_above_100(tmp_path):
    found = benches.pump_leak(pump(tmp_path / "pump_leak.dat", (0.01, 0.02, 0.03, 0.04), signs=(1, 1, -1, 1)))
    assert found["reverse3_pct"] > 100
    assert found["reverse_pct"] == found["reverse3_pct"]


def test_window_option(tmp_path):
    found = benches.pump_leak(pump(tmp_path / "pump_leak.dat", (0.01, 0.02, 0.03, 0.04)), window=1e-6)
    assert found["reverse_pct"] == pytest.approx(4, abs=0.01)
