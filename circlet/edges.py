from dataclasses import dataclass

import numpy as np

from circlet.cycles import PERIOD, centres, crossings, extremes, windows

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
