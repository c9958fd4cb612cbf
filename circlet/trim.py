import numpy as np

from circlet.cycles import CARRIER, MeasurementError, mean

RAIL_FLOOR = 0.9  # V, every block works down to this rail


def step_min(depths):
    """Smallest rise of the depth from one trim code to the next; negative where a code is shallower."""
    depths = np.asarray(depths, dtype=float)
    if depths.size < 2:
        raise MeasurementError(f"{depths.size} trim code measured, and a step needs two")
    if not np.isfinite(depths).all():
        raise MeasurementError("a depth is not a finite number")
    return float(np.diff(depths).min())


def deepest(rails, floor=RAIL_FLOOR):
    """Highest trim code whose lowest rail is at or above floor."""
    rails = np.asarray(rails, dtype=float)
    if not np.isfinite(rails).all():
        raise MeasurementError("a rail is not a finite number")
    holding = np.flatnonzero(rails >= floor)
    if not holding.size:
        raise MeasurementError(f"no trim code keeps the rail at {floor:g} V or more")
    return int(holding[-1])


# RAIL SETTLING
# Each window holds whole subcarrier periods, so the rail's ripple at the subcarrier averages out. With the rail's
# time constant of about 33 us at slow, a drift of 2 mV leaves it some 7 mV above its settled value.
WINDOW = 8 * 16 / CARRIER
SETTLED_MV = 2.0


def drift(time, rail):
    """Mean rail over the last window less the mean over the window before, in V."""
    stop = time[-1]
    if stop - 2 * WINDOW < time[0]:
        raise MeasurementError(f"run of {stop - time[0]:.4g} s is shorter than two windows of {WINDOW:.4g} s")
    return mean(time, rail, stop - WINDOW, stop) - mean(time, rail, stop - 2 * WINDOW, stop - WINDOW)
