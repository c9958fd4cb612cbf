import numpy as np
import pytest

from circlet import benches, trim
from circlet.cycles import MeasurementError
from test_backscatter import START, backscatter


def codes(folder, ons, rails, slopes=(0, 0, 0, 0)):
    """One backscatter waveform per code, each with its own LM-on peak and a rail that ends at rails with slopes in V/s."""
    return [backscatter(folder / f"code_{code}.dat", on=on,
                        rail=lambda time, rail=rail, slope=slope: rail + slope * (time - time[-1]))
            for code, (on, rail, slope) in enumerate(zip(ons, rails, slopes))]


# DEPTH STEPS
@pytest.mark.parametrize("depths", [[3.0, 4.0, 6.0, 8.0], [3.0, 5.0, 7.0, 8.0]])
def test_smallest_step_in_either_place(depths):
    assert trim.step_min(depths) == pytest.approx(1.0)


def test_shallower_code_gives_a_negative_step():
    assert trim.step_min([3.0, 2.5, 4.0, 6.0]) == pytest.approx(-0.5)


@pytest.mark.parametrize("depths", [[3.0], [3.0, float("nan"), 5.0]])
def test_step_needs_two_finite_depths(depths):
    with pytest.raises(MeasurementError):
        trim.step_min(depths)


# DEEPEST CODE
@pytest.mark.parametrize("rails, code", [([1.0, 0.95, 0.91, 0.88], 2), ([1.0, 0.88, 0.91, 0.95], 3), ([1.0, 0.9, 0.89, 0.8], 1)])
def test_deepest_code_holding_the_rail(rails, code):
    assert trim.deepest(rails) == code


def test_no_code_holding_the_rail_fails():
    with pytest.raises(MeasurementError, match="no trim code"):
        trim.deepest([0.89, 0.85])


# RAIL DRIFT
@pytest.mark.parametrize("slope", [-150.0, 150.0])
def test_drift_of_a_ramp(slope):
    time = np.linspace(0, 40e-6, 4001)
    assert trim.drift(time, 1.0 + slope * time) == pytest.approx(slope * trim.WINDOW)


def test_drift_needs_two_windows():
    time = np.linspace(0, 1.5 * trim.WINDOW, 100)
    with pytest.raises(MeasurementError, match="shorter than two windows"):
        trim.drift(time, np.ones(time.size))


# FOUR CODES FROM WAVEFORMS
def test_known_depths_rails_and_sidebands(tmp_path):
    found = benches.depth_trim(codes(tmp_path, [0.97, 0.95, 0.93, 0.905], [1.0, 0.95, 0.92, 0.85]), START)
    assert not found.failures
    for code, (depth, rail) in enumerate(zip([3, 5, 7, 9.5], [1.0, 0.95, 0.92, 0.85])):
        assert found[f"depth_pct_{code}"] == pytest.approx(depth, abs=0.01)
        assert found[f"vdd_min_{code}"] == pytest.approx(rail)
        assert found[f"sideband_dbc_{code}"] == pytest.approx(20 * np.log10(0.03), abs=0.02)
    assert found["depth_step_min_pct"] == pytest.approx(2, abs=0.02)
    assert found["deepest_code"] == 2


@pytest.mark.parametrize("slope, settled", [(-200.0, True), (-300.0, False), (300.0, False)])
def test_unsettled_rail_prints_no_lowest_rail(tmp_path, slope, settled):
    found = benches.depth_trim(codes(tmp_path, [0.97, 0.95, 0.93, 0.91], [1.0] * 4, (0, 0, slope, 0)), START)
    assert found["vdd_drift_mv_2"] == pytest.approx(slope * trim.WINDOW * 1e3, rel=1e-3)
    assert ("vdd_min_2" in found) == settled and ("deepest_code" in found) == settled
    assert found["depth_step_min_pct"] == pytest.approx(2, abs=0.02)
    assert any("vdd_min is not the settled rail" in failure for failure in found.failures) != settled


def test_failed_simulation_prints_no_step(tmp_path):
    paths = codes(tmp_path, [0.97, 0.95, 0.93, 0.91], [1.0, 1.0, 1.0, 1.0])
    paths[1] = None
    found = benches.depth_trim(paths, START)
    assert "depth_pct_1" not in found and "depth_step_min_pct" not in found and "deepest_code" not in found
    assert found["depth_pct_2"] == pytest.approx(7, abs=0.01)
    assert any("simulation of code 1 failed" in failure for failure in found.failures)


def test_garbled_code_prints_no_step(tmp_path):
    paths = codes(tmp_path, [0.97, 0.95, 0.93, 0.91], [1.0, 1.0, 1.0, 1.0])
    paths[3].write_text("time v(vdd)\n0 x\n")
    found = benches.depth_trim(paths, START)
    assert "depth_pct_3" not in found and "depth_step_min_pct" not in found and "deepest_code" not in found
    assert any("code_3.dat" in failure for failure in found.failures)
