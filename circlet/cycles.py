import numpy as np

CARRIER = 13.56e6
PERIOD = 1 / CARRIER


class MeasurementError(Exception):
    """A figure that cannot be measured from a valid waveform."""


def crossings(time, values, level=0.0):
    """Interpolated times where values cross level, and whether each rises.

    level may be a number or an array sampled with values.
    """
    offset = values - level
    above = offset > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = offset[index], offset[index + 1]
    times = time[index] + before / (before - after) * (time[index + 1] - time[index])
    return times, above[index + 1]


def carrier_cycles(time, antenna, start, stop=np.inf):
    """Rising zero crossings of the antenna voltage in [start, stop], bounding whole cycles."""
    times, rising = crossings(time, antenna)
    bounds = times[rising & (times >= start) & (times <= stop)]
    if bounds.size < 2:
        raise MeasurementError(f"no whole carrier cycle between {start:.4g} s and {min(stop, time[-1]):.4g} s")
    return bounds


def tail(time, length):
    """Start and stop of the last length seconds of the run."""
    if time[-1] - length < time[0]:
        raise MeasurementError(f"run of {time[-1] - time[0]:.4g} s is shorter than the window of {length:.4g} s")
    return time[-1] - length, time[-1]


def windows(time, start, period=PERIOD):
    """Bounds of consecutive windows of one period from start to the end of the run."""
    if start < time[0]:
        raise MeasurementError(f"start {start:.4g} s is before the run begins at {time[0]:.4g} s")
    count = int((time[-1] - start) // period)
    if count < 1:
        raise MeasurementError(f"no whole carrier period after {start:.4g} s")
    return start + period * np.arange(count + 1)


def centres(bounds):
    """Middle of each window between consecutive bounds."""
    return (bounds[:-1] + bounds[1:]) / 2


def extremes(time, values, bounds):
    """Maximum and minimum of values in each window between consecutive bounds."""
    ends = np.interp(bounds, time, values)
    highest = np.maximum(ends[:-1], ends[1:])
    lowest = np.minimum(ends[:-1], ends[1:])
    index = np.searchsorted(time, bounds)
    for window, (first, last) in enumerate(zip(index[:-1], index[1:])):
        if last > first:
            highest[window] = max(highest[window], values[first:last].max())
            lowest[window] = min(lowest[window], values[first:last].min())
    return highest, lowest


def amplitude(time, values, bounds):
    """Mean of half the peak-to-peak swing over the windows between consecutive bounds."""
    highest, lowest = extremes(time, values, bounds)
    return float(np.mean((highest - lowest) / 2))


def peaks(time, values, bounds):
    """Time and value of the highest point in each window between consecutive bounds.

    The highest sample and its two neighbours are fitted with a parabola, so
    the peak does not depend on where the time steps fall.
    """
    index = np.searchsorted(time, bounds)
    if np.any(index[1:] - index[:-1] < 1) or index[-1] >= time.size:
        raise MeasurementError("a carrier cycle holds no sample")
    top = np.array([first + np.argmax(values[first:last]) for first, last in zip(index[:-1], index[1:])])
    top = np.clip(top, 1, time.size - 2)
    before, after = time[top - 1] - time[top], time[top + 1] - time[top]
    rise, fall = values[top - 1] - values[top], values[top + 1] - values[top]
    with np.errstate(divide="ignore", invalid="ignore"):
        left, right = rise / before, fall / after
        curve = (right - left) / (after - before)
        slope = left - curve * before
        shift = -slope / (2 * curve)
    fitted = (curve < 0) & np.isfinite(shift) & (shift >= before) & (shift <= after)
    shift = np.where(fitted, shift, 0.0)
    height = np.where(fitted, values[top] + slope * shift + curve * shift**2, values[top])
    return time[top] + shift, height


def clip(time, values, start, stop):
    """Samples in [start, stop], with values interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"{start:.4g} s to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def area(time, values):
    """Trapezoid integral over the samples."""
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def integral(time, values, start, stop):
    """Trapezoid integral of values from start to stop."""
    return area(*clip(time, values, start, stop))


def mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop."""
    return integral(time, values, start, stop) / float(stop - start)


def positive_integral(time, values, start, stop):
    """Integral of max(values, 0) from start to stop.

    Zero crossings are inserted first, so a sample pair of opposite
    sign does not smear charge across the sign change.
    """
    time, values = clip(time, values, start, stop)
    zeros, _ = crossings(time, values)
    time = np.concatenate((time, zeros))
    values = np.concatenate((values, np.zeros(zeros.size)))
    order = np.argsort(time, kind="stable")
    return area(time[order], np.maximum(values[order], 0))
