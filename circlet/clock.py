import numpy as np

from circlet.cycles import MeasurementError


def duty_pct(rising, falling):
    """High time over period in percent for each period from rising edge to rising edge."""
    if rising.size < 2:
        raise MeasurementError("fewer than two rising clock edges")
    # Crossings alternate, so the first fall after a rise comes before the next rise.
    fall = falling[np.searchsorted(falling, rising[:-1], side="right")]
    return 100 * (fall - rising[:-1]) / np.diff(rising)


def missing(cycles, rising):
    """Number of carrier cycles between consecutive bounds without exactly one rising clock edge."""
    counts = np.diff(np.searchsorted(rising, cycles))
    return int(np.count_nonzero(counts != 1))
