import numpy as np

from circlet.cycles import CARRIER, MeasurementError, clip, crossings

SUBCARRIER = CARRIER / 16
FLOOR_DBC = -110.0  # weaker sidebands count as absent
SHORTEST = 4  # subcarrier periods, to keep the Hann main lobes apart


def coefficient(time, values, frequency, start, stop):
    """Fourier integral of the piecewise-linear waveform from start to stop, phase taken at start.

    Each step is integrated exactly as a straight line, so a variable time
    step adds no error of its own.
    """
    time, values = clip(time, values, start, stop)
    step = np.diff(time)
    middle = (time[1:] + time[:-1]) / 2 - start
    level = (values[1:] + values[:-1]) / 2
    slope = np.divide(np.diff(values), step, out=np.zeros_like(step), where=step > 0)
    half = np.pi * frequency * step

    # The odd part (sin z - z cos z) / z^2 cancels badly for a short step, so its series is used there.
    short = half < 1e-2
    safe = np.where(short, 1.0, half)
    odd = np.where(short, half / 3 - half**3 / 30, (np.sin(safe) - safe * np.cos(safe)) / safe**2)
    even = step * np.sinc(half / np.pi)
    pieces = level * even - 0.5j * slope * step**2 * odd
    return complex(np.sum(pieces * np.exp(-2j * np.pi * frequency * middle)))


def tone(time, values, frequency, start, stop):
    """Amplitude of the tone at frequency under a Hann window from start to stop.

    frequency must be a whole number of cycles in the window, as must every
    other tone present, so none leaks into the bin.
    """
    length = stop - start
    bin_width = 1 / length
    hann = (0.5 * coefficient(time, values, frequency, start, stop)
            - 0.25 * coefficient(time, values, frequency - bin_width, start, stop)
            - 0.25 * coefficient(time, values, frequency + bin_width, start, stop))
    return float(4 * abs(hann) / length)


def sidebands(time, values, start, carrier=CARRIER, subcarrier=SUBCARRIER):
    """Carrier, upper and lower sideband amplitudes over whole subcarrier periods after start."""
    ratio = carrier / subcarrier
    if abs(ratio - round(ratio)) > 1e-9:
        raise MeasurementError(f"subcarrier {subcarrier:.6g} Hz does not divide the carrier {carrier:.6g} Hz")
    periods = int(np.floor((time[-1] - start) * subcarrier * (1 + 1e-12)))
    if periods < SHORTEST:
        raise MeasurementError(f"{periods} subcarrier periods after {start:.4g} s, fewer than {SHORTEST}")
    stop = start + periods / subcarrier
    found = [tone(time, values, frequency, start, stop) for frequency in (carrier, carrier + subcarrier, carrier - subcarrier)]
    if found[0] <= 0:
        raise MeasurementError("no carrier")
    return found


def dbc(level, carrier, name):
    """Level against the carrier in dB; below FLOOR_DBC it counts as absent, not as a figure."""
    if level <= carrier * 10 ** (FLOOR_DBC / 20):
        raise MeasurementError(f"no {name} above the floor of {FLOOR_DBC:g} dBc")
    return float(20 * np.log10(level / carrier))


def switch_period(time, switch, rail, start):
    """Mean period of the rising half-rail crossings of the switch after start."""
    times, rising = crossings(time, switch, rail / 2)
    rises = times[rising & (times >= start)]
    if rises.size < 2:
        raise MeasurementError(f"v(lm) does not toggle after {start:.4g} s")
    return float((rises[-1] - rises[0]) / (rises.size - 1))
