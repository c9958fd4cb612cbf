import numpy as np

from circlet.cycles import MeasurementError, carrier_cycles, crossings, mean, peaks, positive_integral


def efficiency_pct(time, antenna, current, rail, load, start, stop):
    """Power into the load resistor over power into the chip, in percent, from start to stop.

    current flows into the chip, so input power must come out positive.
    """
    supplied = mean(time, antenna * current, start, stop)
    if supplied <= 0:
        raise MeasurementError(f"input power {supplied:.4g} W is not positive; is i(vla) the current into the chip?")
    delivered = mean(time, rail**2, start, stop) / load
    return 100 * delivered / supplied


def reverse_pct(time, current, start, stop):
    """Reverse charge over forward charge of a stage current, in percent, from start to stop."""
    forward = positive_integral(time, current, start, stop)
    if forward <= 0:
        raise MeasurementError("no forward charge")
    return 100 * positive_integral(time, -current, start, stop) / forward


def depth_pct(time, antenna, switch, rail, start):
    """Drop of the antenna peak from switch off to switch on, in percent of the off peak.

    Each state is read at the last carrier peak before the switch crosses half
    the rail to leave it, where the antenna has settled furthest. The result
    is negative if the peak rises with the switch on.
    """
    bounds = carrier_cycles(time, antenna, start)
    times, heights = peaks(time, antenna, bounds)
    edges, rising = crossings(time, switch, rail / 2)
    keep = (edges > times[0]) & (edges <= bounds[-1])
    edges, rising = edges[keep], rising[keep]

    # A tank of high Q lags the switch by about a quarter of the subcarrier, so the
    # mean over each state would hide most of the swing.
    last = np.searchsorted(times, edges) - 1
    held = times[last] > np.concatenate(([times[0] - 1], edges[:-1]))
    off = heights[last[held & rising]]
    on = heights[last[held & ~rising]]
    if not off.size or not on.size:
        raise MeasurementError(f"v(lm) never leaves the {'off' if not off.size else 'on'} state after {start:.4g} s")
    if off.mean() <= 0:
        raise MeasurementError("antenna peak is not positive with v(lm) off")
    return float(100 * (off.mean() - on.mean()) / off.mean())
