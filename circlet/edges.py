from dataclasses import dataclass

import numpy as np

from circlet.cycles import PERIOD, centres, crossings, extremes, windows

FLAT = 0.02


@dataclass
class Match:
    """Envelope edges against recovered edges."""

    missed: int
    extra: int
    lag: float | None


def envelope_edges(time, antenna, start, period=PERIOD):
    """Times and rising flags of the carrier envelope's edges after start.

    The envelope is the peak of the antenna voltage in each window of one
    period, placed at the window centre; an edge is its crossing of the
    level midway between its highest and lowest peak. An envelope that
    varies by less than FLAT of its highest peak has no edges.
    """
    bounds = windows(time, start, period)
    peaks, _ = extremes(time, antenna, bounds)
    high, low = peaks.max(), peaks.min()
    if high - low < FLAT * high:
        return np.empty(0), np.empty(0, dtype=bool)
    return crossings(centres(bounds), peaks, (high + low) / 2)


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
