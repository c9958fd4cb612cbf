import numpy as np
import pytest

from circlet import benches, edges
from circlet.cycles import MeasurementError
from waves import OMEGA, PERIOD, figures, grid, run, square, write

START = 5e-6
RAIL = 1.2
FALL, RISE = 10e-6, 18e-6
STOP = 26e-6


def rail_edges_after(lag):
    return [FALL + lag, RISE + lag]


def clock_edges(duty, skip=()):
    """Clock rising 10 ns after each rising zero crossing of the antenna, high for duty of a period."""
    rises = START + PERIOD / 4 + 10e-9 + PERIOD * np.arange(-int(START / PERIOD), int((STOP - START) / PERIOD))
    rises = rises[rises + PERIOD < STOP]
    duty = np.broadcast_to(duty, rises.shape)
    return [time for cycle, (rise, share) in enumerate(zip(rises, duty)) if cycle not in skip
            for time in (rise, rise + share * PERIOD)]


def ask(path, demod, low=0.0, demod_initial=1.0, rail=None, clock=None, env_gain=0.5, lm=None):
    """Antenna stepping FALL and RISE with 0.5 us ramps, peaks centred in windows from START.

    With a clock the file is an ask10 one and also holds ENV, env_gain times the envelope, and AVG
    midway between ENV's two levels. With lm it holds LM, toggling at those times from low.
    """
    time = grid(STOP)
    envelope = low + (1 - low) * square(time, [FALL, RISE], 1.0, ramp=0.5e-6)
    columns = {
        "v(la)": envelope * np.cos(OMEGA * (time - START - PERIOD / 2)),
        "v(vdd)": np.full(time.size, RAIL) if rail is None else rail(time),
        "v(demod)": RAIL * square(time, demod, demod_initial),
    }
    if clock is not None:
        columns["v(clk)"] = RAIL * square(time, clock)
        columns["v(xdut.env)"] = 0.4 + env_gain * envelope
        columns["v(xdut.avg)"] = np.full(time.size, 0.4 + env_gain * (1 + low) / 2)
    if lm is not None:
        columns["v(lm)"] = RAIL * square(time, lm)
    return write(path, time, columns)


def dip(time, at, depth):
    return depth * np.exp(-(((time - at) / 0.1e-6) ** 2))


def test_envelope_edges_lie_at_ramp_middles():
    time = grid(STOP)
    envelope = square(time, [FALL, RISE], 1.0, ramp=0.5e-6)
    antenna = envelope * np.cos(OMEGA * (time - START - PERIOD / 2))
    times, rising = edges.envelope_edges(time, antenna, START)
    np.testing.assert_allclose(times, [FALL, RISE], atol=5e-9)
    assert list(rising) == [False, True]


def test_clean_ask100(tmp_path):
    path = ask(tmp_path / "ask100.dat", rail_edges_after(0.3e-6))
    result = run("ask100", path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["missed", "extra", "lag_us", "vdd_min"]
    assert printed["missed"] == 0 and printed["extra"] == 0
    assert printed["lag_us"] == pytest.approx(0.3, abs=0.02)
    assert printed["vdd_min"] == pytest.approx(RAIL)


def test_known_lag(tmp_path):
    result = run("demod_mm", ask(tmp_path / "demod_mm.dat", rail_edges_after(0.5e-6)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"missed": 0, "extra": 0, "lag_us": pytest.approx(0.5, abs=0.02)}


def test_known_lag_at_10_percent(tmp_path):
    found = benches.ask10(ask(tmp_path / "ask10.dat", rail_edges_after(0.5e-6), low=0.9, clock=clock_edges(0.5)))
    assert (found["missed"], found["extra"]) == (0, 0)
    assert found["lag_us"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("lags", [(0.2e-6, 0.7e-6), (0.7e-6, 0.2e-6)])
def test_lag_is_the_worst_pair(tmp_path, lags):
    found = benches.demod_mm(ask(tmp_path / "demod_mm.dat", [FALL + lags[0], RISE + lags[1]]))
    assert found["lag_us"] == pytest.approx(0.7, abs=0.02)


def test_swapped_demod_is_missed_and_extra(tmp_path):
    path = ask(tmp_path / "demod_mm.dat", rail_edges_after(0.3e-6), demod_initial=0.0)
    result = run("demod_mm", path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"missed": 2, "extra": 2}


def test_late_demod_edge_is_missed_and_extra(tmp_path):
    found = benches.demod_mm(ask(tmp_path / "demod_mm.dat", [FALL + 0.3e-6, RISE + 4.5e-6]))
    assert (found["missed"], found["extra"]) == (1, 1)
    assert found["lag_us"] == pytest.approx(0.3, abs=0.02)
    assert benches.demod_mm(tmp_path / "demod_mm.dat", match=5e-6)["missed"] == 0


def test_absent_demod_edge_is_missed(tmp_path):
    found = benches.demod_mm(ask(tmp_path / "demod_mm.dat", [FALL + 0.3e-6]))
    assert (found["missed"], found["extra"]) == (1, 0)


def test_flat_envelope_has_no_edges(tmp_path):
    found = benches.demod_mm(ask(tmp_path / "demod_mm.dat", rail_edges_after(0.3e-6), low=0.99))
    assert dict(found) == {"missed": 0, "extra": 2}


def test_edges_before_start_are_ignored(tmp_path):
    found = benches.demod_mm(ask(tmp_path / "demod_mm.dat", [2e-6, 2.5e-6] + rail_edges_after(0.3e-6)))
    assert (found["missed"], found["extra"]) == (0, 0)
    assert benches.demod_mm(tmp_path / "demod_mm.dat", start=1e-6)["extra"] == 2


@pytest.mark.parametrize("first, second", [(0.4, 0.3), (0.3, 0.4)])
def test_vdd_min_is_lowest_after_start(tmp_path, first, second):
    def rail(time):
        return RAIL - dip(time, 2e-6, 0.9) - dip(time, 8e-6, first) - dip(time, 20e-6, second)

    found = benches.ask100(ask(tmp_path / "ask100.dat", rail_edges_after(0.3e-6), rail=rail))
    assert found["vdd_min"] == pytest.approx(RAIL - 0.4, abs=1e-3)
    found = benches.ask10(ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, rail=rail, clock=clock_edges(0.5)))
    assert found["vdd_min"] == pytest.approx(RAIL - 0.4, abs=1e-3)


def test_45_percent_clock(tmp_path):
    result = run("ask10", ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, clock=clock_edges(0.45)))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["missed", "extra", "lag_us", "vdd_min", "duty_min_pct", "duty_max_pct", "clk_missing", "env_step_mv",
                             "swing_mv"]
    assert printed["duty_min_pct"] == pytest.approx(45, abs=0.1)
    assert printed["duty_max_pct"] == pytest.approx(45, abs=0.1)
    assert printed["clk_missing"] == 0


@pytest.mark.parametrize("early, late", [(0.40, 0.58), (0.58, 0.40)])
def test_duty_extremes_in_either_order(tmp_path, early, late):
    duty = np.full(len(clock_edges(0.5)) // 2, 0.5)
    duty[150], duty[300] = early, late
    found = benches.ask10(ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, clock=clock_edges(duty)))
    assert found["duty_min_pct"] == pytest.approx(40, abs=0.1)
    assert found["duty_max_pct"] == pytest.approx(58, abs=0.1)


def test_dropped_clock_cycle(tmp_path):
    clock = clock_edges(0.45, skip={200})
    found = benches.ask10(ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, clock=clock))
    assert found["clk_missing"] == 1
    assert found["duty_min_pct"] == pytest.approx(22.5, abs=0.1)


def test_stopped_clock_fails_duty(tmp_path):
    path = ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, clock=[1e-6])
    result = run("ask10", path)
    assert result.returncode == 1
    printed = figures(result.stdout)
    cycles = int((STOP - START - PERIOD / 4) / PERIOD)
    assert "duty_min_pct" not in printed and printed["clk_missing"] == cycles
    assert "fewer than two rising clock edges" in result.stderr


def test_dip_and_pause_in_one_frame_each_find_their_edges():
    time = grid(40e-6)
    dip_edges, pause_edges = [10e-6, 18e-6], [26e-6, 29e-6]
    envelope = 1 - 0.1 * square(time, dip_edges, 0.0, ramp=0.5e-6) - square(time, pause_edges, 0.0, ramp=0.5e-6)
    antenna = envelope * np.cos(OMEGA * (time - START - PERIOD / 2))
    times, rising = edges.envelope_edges(time, antenna, START)
    np.testing.assert_allclose(times, dip_edges + pause_edges, atol=20e-9)
    assert list(rising) == [False, True, False, True]


def test_slow_drift_is_no_edge():
    time = grid(STOP)
    envelope = 1 - 0.03 * (time / STOP)
    antenna = envelope * np.cos(OMEGA * (time - START - PERIOD / 2))
    times, _ = edges.envelope_edges(time, antenna, START)
    assert times.size == 0


def test_env_step_of_a_10_percent_dip(tmp_path):
    found = benches.ask10(ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, clock=clock_edges(0.5)))
    assert found["env_step_mv"] == pytest.approx(50, abs=0.5)


def test_env_rising_in_a_dip_gives_a_negative_step(tmp_path):
    path = ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, clock=clock_edges(0.5), env_gain=-0.5)
    assert benches.ask10(path)["env_step_mv"] == pytest.approx(-50, abs=0.5)


@pytest.mark.parametrize("depths", [(0.06, 0.04), (0.04, 0.06)])
def test_env_step_is_the_smallest_dip(depths):
    time = grid(40e-6)
    dips = [(8e-6, 16e-6), (24e-6, 32e-6)]
    envelope = 1 - sum(depth * square(time, dip, 0.0, ramp=0.5e-6) for depth, dip in zip(depths, dips))
    antenna = envelope * np.cos(OMEGA * (time - START - PERIOD / 2))
    env = 0.4 + envelope
    steps = edges.dip_steps(time, env, edges.envelope_edges(time, antenna, START))
    np.testing.assert_allclose(steps, depths, atol=5e-4)
    assert steps.min() == pytest.approx(0.04, abs=5e-4)


def test_ask10_without_env_fails(tmp_path):
    time = grid(STOP)
    path = write(tmp_path / "ask10.dat", time, {name: np.zeros(time.size) for name in ["v(la)", "v(vdd)", "v(demod)", "v(clk)"]})
    result = run("ask10", path)
    assert result.returncode == 2
    assert "missing column 'v(xdut.env)'" in result.stderr


def test_ask10_without_avg_fails(tmp_path):
    path = ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, clock=clock_edges(0.5))
    wave = np.loadtxt(path, skiprows=1)
    write(path, wave[:, 0], {name: wave[:, column] for column, name in enumerate(
        ["v(la)", "v(vdd)", "v(demod)", "v(clk)", "v(xdut.env)"], 1)})
    result = run("ask10", path)
    assert result.returncode == 2
    assert "missing column 'v(xdut.avg)'" in result.stderr
    assert result.stdout == ""


def test_swing_of_a_10_percent_dip_against_a_midway_average(tmp_path):
    found = benches.ask10(ask(tmp_path / "ask10.dat", rail_edges_after(0.3e-6), low=0.9, clock=clock_edges(0.5)))
    assert found["swing_mv"] == pytest.approx(25, abs=0.5)


# ENV settles with the tank's time constant and AVG is its RC average, so after each edge the
# signed ENV minus AVG is step * AVERAGE / (AVERAGE - TANK) * (exp(-t / AVERAGE) - exp(-t / TANK)).
AVERAGE, TANK = 3e-6, 0.5e-6
LONG_FALL, LONG_RISE, LONG_STOP = 10e-6, 40e-6, 50e-6


def lagged(time, steps, offset):
    """ENV stepping down by steps[0] at LONG_FALL and up by steps[1] at LONG_RISE, and AVG offset above its RC average."""
    env = np.full(time.size, 0.6)
    avg = np.full(time.size, 0.6 + offset)
    for edge, step in zip([LONG_FALL, LONG_RISE], [-steps[0], steps[1]]):
        after = np.clip(time - edge, 0, None)
        env += step * (1 - np.exp(-after / TANK))
        avg += step * (1 - (AVERAGE * np.exp(-after / AVERAGE) - TANK * np.exp(-after / TANK)) / (AVERAGE - TANK))
    return env, avg


def long_dip(time):
    envelope = 1 - 0.1 * square(time, [LONG_FALL, LONG_RISE], 0.0, ramp=0.3e-6)
    antenna = envelope * np.cos(OMEGA * (time - START - PERIOD / 2))
    return edges.envelope_edges(time, antenna, START)


def test_swings_of_an_rc_average():
    time = grid(LONG_STOP)
    env, avg = lagged(time, (0.05, 0.04), 0.005)
    ratio = TANK / AVERAGE
    peak = ratio ** (ratio / (1 - ratio))
    found = edges.swings(time, env, avg, long_dip(time))
    np.testing.assert_allclose(found, [0.05 * peak + 0.005, 0.04 * peak - 0.005], atol=2e-4)
    assert found.min() == pytest.approx(0.02295, abs=2e-4)


def test_swings_with_env_and_avg_swapped_are_negative():
    time = grid(LONG_STOP)
    env, avg = lagged(time, (0.05, 0.04), 0.005)
    found = edges.swings(time, avg, env, long_dip(time))
    assert found.min() == pytest.approx(-0.005, abs=2e-4)


def test_swing_peak_after_the_window_is_not_seen():
    time = grid(LONG_STOP)
    env, avg = lagged(time, (0.05, 0.04), 0.005)
    late = 0.1 * np.exp(-(((time - LONG_FALL - 4e-6) / 0.2e-6) ** 2))
    found = edges.swings(time, env - late, avg, long_dip(time))
    assert found[0] == pytest.approx(0.05 * (1 / 6) ** 0.2 + 0.005, abs=2e-4)


def test_swing_window_past_the_run_fails():
    time = grid(LONG_STOP)
    env, avg = lagged(time, (0.05, 0.04), 0.005)
    with pytest.raises(MeasurementError, match="run ends"):
        edges.swings(time, env, avg, long_dip(time), window=12e-6)


def fieldon(path, demod, demod_initial=0.0, rail_up=2e-6, dips=()):
    """Rail ramping from 0 to RAIL by rail_up, carrier on, one 10% dip at FALL.

    ENV follows the envelope and AVG sits 2 mV over it, plus each (time, depth) of dips.
    """
    time = grid(STOP)
    envelope = 1 - 0.1 * square(time, [FALL, RISE], 0.0, ramp=0.5e-6)
    env = 0.4 + 0.5 * envelope
    columns = {
        "v(la)": envelope * np.cos(OMEGA * (time - START - PERIOD / 2)),
        "v(vdd)": RAIL * np.clip(time / rail_up, 0, 1),
        "v(demod)": RAIL * np.clip(time / rail_up, 0, 1) * square(time, demod, demod_initial),
        "v(xdut.env)": env,
        "v(xdut.avg)": env + 2e-3 + sum(dip(time, at, depth) for at, depth in dips),
    }
    return write(path, time, columns)


def test_demod_high_before_the_first_edge_is_ready(tmp_path):
    result = run("fieldon", fieldon(tmp_path / "fieldon.dat", [4e-6, FALL + 0.3e-6]))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["demod_ready"] == 1
    assert found["ready_us"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(5e-3, 8e-3), (8e-3, 5e-3)])
def test_env_avg_min_is_the_lowest_after_demod_is_high(tmp_path, first, second):
    path = fieldon(tmp_path / "fieldon.dat", [4e-6, FALL + 0.3e-6], dips=[(3e-6, 0.02), (6e-6, first), (8e-6, second)])
    found = benches.fieldon(path)
    assert found["env_avg_min_mv"] == pytest.approx(-2 - 8, abs=0.05)


def test_env_avg_min_stops_before_the_edge(tmp_path):
    path = fieldon(tmp_path / "fieldon.dat", [4e-6, FALL + 0.3e-6], dips=[(FALL - 0.5e-6, 0.02)])
    assert benches.fieldon(path)["env_avg_min_mv"] == pytest.approx(-2, abs=0.05)


def test_fieldon_without_avg_fails(tmp_path):
    path = fieldon(tmp_path / "fieldon.dat", [4e-6, FALL + 0.3e-6])
    text = path.read_text().splitlines()
    header = text[0].split()
    keep = [k for k, name in enumerate(header) if name != "v(xdut.avg)"]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in text) + "\n")
    result = run("fieldon", path)
    assert result.returncode == 2
    assert "v(xdut.avg)" in result.stderr


def test_demod_already_high_is_ready_when_the_rail_comes_up(tmp_path):
    found = benches.fieldon(fieldon(tmp_path / "fieldon.dat", [FALL + 0.3e-6], demod_initial=1.0, rail_up=4e-6))
    assert found["demod_ready"] == 1
    assert found["ready_us"] == pytest.approx(4.0 * 0.9 / RAIL, abs=0.01)


def test_demod_never_high_has_no_ready_time(tmp_path):
    result = run("fieldon", fieldon(tmp_path / "fieldon.dat", []))
    assert result.returncode == 1
    found = figures(result.stdout)
    assert found["demod_ready"] == 0
    assert "ready_us" not in found
    assert "never high" in result.stderr


def test_demod_glitch_before_the_first_edge_is_not_ready(tmp_path):
    found = benches.fieldon(fieldon(tmp_path / "fieldon.dat", [4e-6, 7e-6, 7.5e-6, FALL + 0.3e-6]))
    assert found["demod_ready"] == 0


def test_demod_low_at_the_first_edge_is_not_ready(tmp_path):
    found = benches.fieldon(fieldon(tmp_path / "fieldon.dat", [4e-6, 8e-6]))
    assert found["demod_ready"] == 0


def test_rail_that_never_comes_up_is_not_ready(tmp_path):
    found = benches.fieldon(fieldon(tmp_path / "fieldon.dat", [4e-6], rail_up=STOP / 0.7))
    assert found["demod_ready"] == 0


def test_fieldon_without_a_falling_edge_fails(tmp_path):
    time = grid(STOP)
    columns = {"v(la)": np.cos(OMEGA * time), "v(vdd)": np.full(time.size, RAIL), "v(demod)": np.full(time.size, RAIL),
               "v(xdut.env)": np.full(time.size, 0.9), "v(xdut.avg)": np.full(time.size, 0.9)}
    result = run("fieldon", write(tmp_path / "fieldon.dat", time, columns))
    assert result.returncode == 1
    assert "demod_ready" not in figures(result.stdout)
    assert "no falling edge" in result.stderr


def test_duty_bench_prints_the_clock_figures(tmp_path):
    path = ask(tmp_path / "duty.dat", rail_edges_after(0.3e-6), low=0.9, clock=clock_edges(0.45))
    result = run("duty", path, "--start", START)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["duty_min_pct", "duty_max_pct", "clk_missing"]
    assert printed["duty_min_pct"] == pytest.approx(45, abs=0.1)
    assert printed["duty_max_pct"] == pytest.approx(45, abs=0.1)
    assert printed["clk_missing"] == 0


@pytest.mark.parametrize("early, late", [(0.38, 0.63), (0.63, 0.38)])
def test_duty_bench_extremes_in_either_order(tmp_path, early, late):
    duty = np.full(len(clock_edges(0.5)) // 2, 0.5)
    duty[150], duty[300] = early, late
    found = benches.duty(ask(tmp_path / "duty.dat", rail_edges_after(0.3e-6), clock=clock_edges(duty)), start=START)
    assert found["duty_min_pct"] == pytest.approx(38, abs=0.1)
    assert found["duty_max_pct"] == pytest.approx(63, abs=0.1)


def test_duty_bench_without_clock_column_fails(tmp_path):
    path = ask(tmp_path / "duty.dat", rail_edges_after(0.3e-6))
    result = run("duty", path)
    assert result.returncode == 2
    assert result.stdout == ""


# ANSWER
# The tag answers with LM toggling until LM_END, and the reader's dip follows at FALL.
LM_END = 6e-6
ANSWER = list(np.arange(1e-6, LM_END, 0.59e-6)[:7]) + [LM_END]


def test_dip_after_the_answer_is_recovered(tmp_path):
    demod = [2e-6, 3e-6] + rail_edges_after(0.3e-6)
    result = run("answer", ask(tmp_path / "answer.dat", demod, low=0.9, lm=ANSWER))
    assert result.returncode == 0, result.stderr
    # The envelope's windows start at the guard, not on the carrier's peaks, so its edges may lie
    # up to half a period off.
    assert figures(result.stdout) == {"missed": 0, "extra": 0, "lag_us": pytest.approx(0.3, abs=PERIOD / 2 * 1e6)}


def test_demod_low_through_the_dip_is_missed(tmp_path):
    found = benches.answer(ask(tmp_path / "answer.dat", [3e-6, RISE + 0.3e-6], low=0.9, lm=ANSWER))
    assert (found["missed"], found["extra"]) == (1, 0)


def test_demod_rising_after_the_guard_is_extra(tmp_path):
    path = ask(tmp_path / "answer.dat", [3e-6, 9e-6] + rail_edges_after(0.3e-6), low=0.9, lm=ANSWER)
    assert (benches.answer(path)["missed"], benches.answer(path)["extra"]) == (0, 1)
    assert benches.answer(path, guard=3.5e-6)["extra"] == 0


def test_answer_without_an_end_fails(tmp_path):
    result = run("answer", ask(tmp_path / "answer.dat", rail_edges_after(0.3e-6), low=0.9, lm=[]))
    assert result.returncode == 1
    assert figures(result.stdout) == {}
    assert "LM never falls" in result.stderr


def test_answer_without_a_dip_fails(tmp_path):
    result = run("answer", ask(tmp_path / "answer.dat", [], low=1.0, lm=ANSWER))
    assert result.returncode == 1
    assert figures(result.stdout) == {}
    assert "no falling edge" in result.stderr


def test_answer_without_lm_column_fails(tmp_path):
    result = run("answer", ask(tmp_path / "answer.dat", rail_edges_after(0.3e-6), low=0.9))
    assert result.returncode == 2
    assert "v(lm)" in result.stderr
