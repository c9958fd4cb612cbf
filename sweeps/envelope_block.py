"""Figures of the envelope block decks (benches/envelope_block.spice, envelope_pause.spice)."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from circlet import edges  # noqa: E402
from circlet.benches import demodulation  # noqa: E402
from circlet.cycles import PERIOD, MeasurementError, clip, crossings, mean  # noqa: E402
from circlet.waveform import WaveformError, read  # noqa: E402

COLUMNS = ["v(la)", "v(vdd)", "v(demod)", "v(env)", "v(avg)", "v(xenv.envr)"]


def ripple(time, env, envelope, span=2e-6, guard=1e-6, settle=4e-6):
    """Largest half peak to peak of ENV, less its linear trend, over settled windows before each edge."""
    times = np.concatenate((envelope[0], [time[-1] + guard]))
    worst = []
    for before, edge in zip(times[:-1], times[1:]):
        if edge - before < settle + span + guard:
            continue
        part, values = clip(time, env, edge - guard - span, edge - guard)
        values = values - np.polyval(np.polyfit(part, values, 1), part)
        worst.append((values.max() - values.min()) / 2)
    if not worst:
        raise MeasurementError("no settled window")
    return max(worst)


def time_constant(time, avg, edge, following, start=3e-6, stop=8e-6, span=20e-6):
    """AVG's time constant from its decay between start and stop after edge, against its settled
    level over span before the following edge."""
    final = mean(time, avg, following - 0.3e-6 - span, following - 0.3e-6)
    part, gap = clip(time, avg - final, edge + start, edge + stop)
    if np.any(gap <= 0):
        raise MeasurementError("AVG is not above its settled level after the falling edge")
    slope = np.polyfit(part, np.log(gap), 1)[0]
    return -1 / slope


def smooth(time, values):
    """Mean of values over the carrier period ending at each sample."""
    running = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    earlier = np.interp(time - PERIOD, time, running)
    return np.where(time - PERIOD >= time[0], (running - earlier) / PERIOD, values)


def half_time(time, values, edge, span=3e-6):
    """Time after edge at which values has made half its move over span."""
    part, values = clip(time, values, edge - 0.2e-6, edge + span)
    middle = (values[0] + values[-1]) / 2
    found, _ = crossings(part, values, middle)
    if not found.size:
        raise MeasurementError("no half-way crossing")
    return found[0] - edge


def measure(path, pause=False, start=5e-6):
    wave = read(path, COLUMNS)
    time, env, avg, envr = wave["time"], wave["v(env)"], wave["v(avg)"], wave["v(xenv.envr)"]
    figures, envelope = demodulation(wave, start, 4e-6)
    if envelope is None:
        return figures
    if not pause:
        with figures.measuring("env_step_mv"):
            figures["env_step_mv"] = float(edges.dip_steps(time, env, envelope).min() * 1e3)
        with figures.measuring("swing_mv"):
            figures["swing_mv"] = float(edges.swings(time, env, avg, envelope).min() * 1e3)
        with figures.measuring("ripple_mv"):
            figures["ripple_mv"] = ripple(time, env, envelope) * 1e3
        with figures.measuring("tau_us"):
            figures["tau_us"] = time_constant(time, avg, envelope[0][-2], envelope[0][-1]) * 1e6
    with figures.measuring("follow_us"):
        first = envelope[0][0]
        figures["follow_us"] = (half_time(time, env, first) - half_time(time, smooth(time, envr), first)) * 1e6
    settled = time > 25e-6
    figures["env_low"] = float(env[settled].min())
    figures["env_high"] = float(env[settled].max())
    return figures


if __name__ == "__main__":
    try:
        found = measure(sys.argv[1], pause="--pause" in sys.argv[2:])
    except WaveformError as error:
        print(error, file=sys.stderr)
        sys.exit(2)
    for line in found.lines():
        print(line)
    for failure in found.failures:
        print(failure, file=sys.stderr)
    sys.exit(1 if found.failures else 0)
