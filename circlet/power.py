import numpy as np

from circlet.cycles import MeasurementError, centres, extremes, mean, positive_integral, windows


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


def depth_pct(time, current, switch, rail, start):
    """Modulation depth of the reader coil current in percent, per carrier window after start.

    A window is on when the switch is above half the rail at its centre;
    depth compares the mean current amplitude of on and off windows.
    """
    bounds = windows(time, start)
    highest, lowest = extremes(time, current, bounds)
    amplitude = (highest - lowest) / 2
    middle = centres(bounds)
    on = np.interp(middle, time, switch) > np.interp(middle, time, rail) / 2
    if on.all() or not on.any():
        raise MeasurementError(f"v(lm) stays {'on' if on.all() else 'off'} after {start:.4g} s")
    on_amplitude, off_amplitude = amplitude[on].mean(), amplitude[~on].mean()
    if off_amplitude <= 0:
        raise MeasurementError("no reader current with v(lm) off")
    return float(100 * abs(off_amplitude - on_amplitude) / off_amplitude)
