from dataclasses import dataclass

import numpy as np

from circlet.cycles import PERIOD, MeasurementError, centres, clip, crossings, extremes, mean, windows

FLAT = 0.04


@dataclass
class Match:
    """Envelope edges against recovered edges."""

    missed: int
    extra: int
    lag: float | None


def envelope_edges(time, antenna, start, period=PERIOD):
    """Times and rising flags of the carrier envelope's edges after start.

    The envelope is the peak of the antenna voltage in each window of one
    period, placed at the window centre. A step is found where the envelope
    leaves the level it held by more than FLAT of the highest peak; its edge is
    the crossing of the level midway between the plateaus on either side, so a
    10% dip and a 100% pause in one frame each get their own mid-level.
    """
    bounds = windows(time, start, period)
    peaks, _ = extremes(time, antenna, bounds)
    places = centres(bounds)
    step = FLAT * peaks.max()
    turns, level, falling = [], peaks[0], None
    for index, peak in enumerate(peaks):
        if falling is not True and peak < level - step:
            turns.append(index)
            falling, level = True, peak
        elif falling is not False and peak > level + step:
            turns.append(index)
            falling, level = False, peak
        level = min(level, peak) if falling else max(level, peak)
    times, rising = [], []
    limits = [0, *turns, peaks.size]
    for number, turn in enumerate(turns):
        span = slice(limits[number], limits[number + 2])
        before, after = peaks[limits[number]:turn], peaks[turn:limits[number + 2]]
        up = peaks[turn] > before[-1]
        outer = (before.min(), after.max()) if up else (before.max(), after.min())
        found, _ = crossings(places[span], peaks[span], sum(outer) / 2)
        if found.size:
            times.append(found[np.argmin(np.abs(found - places[turn]))])
            rising.append(up)
    return np.array(times), np.array(rising, dtype=bool)


def rail_edges(time, values, rail, start):
    """Times and rising flags of crossings of values through half the rail after start."""
    times, rising = crossings(time, values, rail / 2)
    after = times >= start
    return times[after], rising[after]


def match(envelope, recovered, tolerance):
    """Pair each envelope edge with the nearest unmatched recovered edge of the same polarity.

    Both edge sets are (times, rising flags). Pairs lie within tolerance
    seconds; lag is the worst distance of a pair, or None with no pair.
    """
    envelope_times, envelope_rising = envelope
    recovered_times, recovered_rising = recovered
    free = np.ones(recovered_times.size, dtype=bool)
    lags = []
    for time, rising in zip(envelope_times, envelope_rising):
        distance = np.abs(recovered_times - time)
        candidates = np.flatnonzero(free & (recovered_rising == rising) & (distance <= tolerance))
        if candidates.size:
            nearest = candidates[np.argmin(distance[candidates])]
            free[nearest] = False
            lags.append(float(distance[nearest]))
    return Match(
        missed=envelope_times.size - len(lags),
        extra=int(free.sum()),
        lag=max(lags, default=None),
    )


def dip_steps(time, values, envelope, span=2e-6, guard=0.2e-6):
    """Drop of values over each dip of the envelope, one per falling edge followed by a rising one.

    envelope is (times, rising flags) of the carrier envelope's edges. The
    level before a dip is the mean of values over span seconds ending guard
    before its falling edge, and the level in the dip the same before its
    rising edge, so each level is settled and the carrier ripple averages out.
    """
    times, rising = envelope
    steps = []
    for fall, rise, fall_rising, rise_rising in zip(times[:-1], times[1:], rising[:-1], rising[1:]):
        if fall_rising or not rise_rising:
            continue
        if rise - fall < span + 2 * guard or fall - span - guard < time[0]:
            raise MeasurementError(f"dip from {fall:.4g} s to {rise:.4g} s is too short to settle")
        before = mean(time, values, fall - guard - span, fall - guard)
        during = mean(time, values, rise - guard - span, rise - guard)
        steps.append(before - during)
    if not steps:
        raise MeasurementError("no dip of the envelope")
    return np.array(steps)


def swings(time, fast, slow, envelope, window=3e-6):
    """Peak of fast minus slow within window after each envelope edge, signed with the edge.

    envelope is (times, rising flags) of the carrier envelope's edges. After a
    rising edge the peak of fast minus slow is taken, after a falling one the
    peak of slow minus fast, so a swing in the wrong direction is negative.
    """
    times, rising = envelope
    if not times.size:
        raise MeasurementError("no envelope edge")
    found = []
    for edge, up in zip(times, rising):
        if edge + window > time[-1]:
            raise MeasurementError(f"the run ends less than {window:.3g} s after the edge at {edge:.4g} s")
        _, difference = clip(time, fast - slow, edge, edge + window)
        found.append(float((difference if up else -difference).max()))
    return np.array(found)


def ready(time, values, rail, edge, floor=0.9):
    """True if values is high at edge and never falls through half the rail once the rail is up.

    The rail is up from the first time it reaches floor; a rise from low is
    allowed, a fall is not, and a rail that never comes up before edge fails.
    """
    up = np.flatnonzero((rail >= floor) & (time <= edge))
    if not up.size:
        return False
    inside = slice(up[0], np.searchsorted(time, edge, side="right"))
    times, rising = crossings(time[inside], values[inside], rail[inside] / 2)
    level = np.interp(edge, time, values) > np.interp(edge, time, rail) / 2
    return bool(level and rising.all())


def first_high(time, values, rail, floor=0.9):
    """First time, once the rail has reached floor, at which values is above half the rail."""
    up = np.flatnonzero(rail >= floor)
    if not up.size:
        raise MeasurementError(f"the rail never reaches {floor} V")
    start = up[0]
    if values[start] > rail[start] / 2:
        return float(time[start])
    times, rising = crossings(time[start:], values[start:], rail[start:] / 2)
    if not rising.any():
        raise MeasurementError("DEMOD is never high once the rail is up")
    return float(times[rising][0])
