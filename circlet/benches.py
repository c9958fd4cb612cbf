from contextlib import contextmanager

import numpy as np

from circlet import clock, edges, power, spectrum, trim
from circlet.cycles import MeasurementError, amplitude, carrier_cycles, clip, mean, tail
from circlet.waveform import WaveformError, read

ASK = ["v(la)", "v(vdd)", "v(demod)"]
ENV = "v(xdut.env)"
AVG = "v(xdut.avg)"
STAGES = ["i1", "i2", "i3", "i4"]


class Figures(dict):
    """Figures in print order, and why any others could not be measured."""

    def __init__(self):
        super().__init__()
        self.failures = []

    @contextmanager
    def measuring(self, *names):
        """Record a MeasurementError inside the block as a failure of names."""
        try:
            yield
        except MeasurementError as error:
            self.failures.append(f"{', '.join(names)}: {error}")

    def lines(self):
        """One 'name = value' line for each figure."""
        return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}" for name, value in self.items()]

    def merge(self, other):
        """Take another set's figures and failures."""
        self.update(other)
        self.failures += other.failures


def minimum_after(time, values, start):
    """Lowest value from start to the end of the run."""
    return float(clip(time, values, start, time[-1])[1].min())


def rectify(path, load=120e3, window=20e-6):
    """Rail, conversion efficiency and drive amplitude over the last window seconds."""
    wave = read(path, ["v(la)", "i(vla)", "v(vdd)"])
    time, antenna, current, rail = wave["time"], wave["v(la)"], wave["i(vla)"], wave["v(vdd)"]
    figures = Figures()
    with figures.measuring("vout"):
        figures["vout"] = mean(time, rail, *tail(time, window))
    with figures.measuring("pce_pct", "vin_peak"):
        cycles = carrier_cycles(time, antenna, *tail(time, window))
        with figures.measuring("pce_pct"):
            figures["pce_pct"] = power.efficiency_pct(time, antenna, current, rail, load, cycles[0], cycles[-1])
        figures["vin_peak"] = amplitude(time, antenna, cycles)
    return figures


def overdrive(path):
    """Highest rail over the whole run."""
    wave = read(path, ["v(vdd)"])
    figures = Figures()
    figures["vdd_max"] = float(wave["v(vdd)"].max())
    return figures


def demodulation(wave, start, match):
    """Missed, extra and lag of DEMOD edges against the carrier envelope, and the envelope's edges."""
    time, rail = wave["time"], wave["v(vdd)"]
    figures = Figures()
    envelope = None
    with figures.measuring("missed", "extra", "lag_us"):
        envelope = edges.envelope_edges(time, wave["v(la)"], start)
        result = edges.match(envelope, edges.rail_edges(time, wave["v(demod)"], rail, start), match)
        figures["missed"] = result.missed
        figures["extra"] = result.extra
        if result.lag is not None:
            figures["lag_us"] = result.lag * 1e6
    return figures, envelope


def demod_mm(path, start=5e-6, match=4e-6):
    """Envelope edges against DEMOD edges."""
    figures, _ = demodulation(read(path, ASK), start, match)
    return figures


def answer(path, guard=2e-6, match=4e-6):
    """Envelope edges against DEMOD edges from guard after LM's last fall, the end of the tag's answer."""
    wave = read(path, ASK + ["v(lm)"])
    time = wave["time"]
    figures = Figures()
    with figures.measuring("missed", "extra", "lag_us"):
        times, rising = edges.rail_edges(time, wave["v(lm)"], wave["v(vdd)"], time[0])
        if rising.all():
            raise MeasurementError("LM never falls, so the answer has no end")
        start = times[~rising][-1] + guard
        found, envelope = demodulation(wave, start, match)
        if envelope is not None and envelope[1].all():
            raise MeasurementError(f"no falling edge of the envelope after {start:.4g} s")
        figures.merge(found)
    return figures


def ask100(path, start=5e-6, match=4e-6):
    """Envelope edges against DEMOD edges, and the lowest rail."""
    wave = read(path, ASK)
    figures, _ = demodulation(wave, start, match)
    with figures.measuring("vdd_min"):
        figures["vdd_min"] = minimum_after(wave["time"], wave["v(vdd)"], start)
    return figures


def ask10(path, start=5e-6, match=4e-6):
    """Envelope edges against DEMOD edges, the lowest rail, the clock's duty and missing cycles, the ENV step of a
    dip and the smallest swing of ENV from AVG after an edge."""
    wave = read(path, ASK + ["v(clk)", ENV, AVG])
    time = wave["time"]
    figures, envelope = demodulation(wave, start, match)
    with figures.measuring("vdd_min"):
        figures["vdd_min"] = minimum_after(time, wave["v(vdd)"], start)
    figures.merge(clock_figures(wave, start))
    with figures.measuring("env_step_mv"):
        if envelope is None:
            raise MeasurementError("no envelope edges")
        figures["env_step_mv"] = float(edges.dip_steps(time, wave[ENV], envelope).min() * 1e3)
    with figures.measuring("swing_mv"):
        if envelope is None:
            raise MeasurementError("no envelope edges")
        figures["swing_mv"] = float(edges.swings(time, wave[ENV], wave[AVG], envelope).min() * 1e3)
    return figures


def clock_figures(wave, start):
    """Lowest and highest CLK duty per period, and carrier cycles without exactly one CLK rise."""
    time = wave["time"]
    figures = Figures()
    times, rising = edges.rail_edges(time, wave["v(clk)"], wave["v(vdd)"], start)
    with figures.measuring("duty_min_pct", "duty_max_pct"):
        duty = clock.duty_pct(times[rising], times[~rising])
        figures["duty_min_pct"] = float(duty.min())
        figures["duty_max_pct"] = float(duty.max())
    with figures.measuring("clk_missing"):
        figures["clk_missing"] = clock.missing(carrier_cycles(time, wave["v(la)"], start), times[rising])
    return figures


def duty(path, start=12e-6):
    """The clock extractor alone: duty and missing cycles."""
    return clock_figures(read(path, ["v(la)", "v(vdd)", "v(clk)"]), start)


def fieldon(path, start=5e-6, lead=1e-6):
    """1 if DEMOD is high before the first falling edge of the envelope and stays so, else 0, when it first went
    high, and the lowest ENV minus AVG from then until lead before that edge."""
    wave = read(path, ASK + [ENV, AVG])
    time = wave["time"]
    figures = Figures()
    edge = None
    with figures.measuring("demod_ready", "env_avg_min_mv"):
        times, rising = edges.envelope_edges(time, wave["v(la)"], start)
        if rising.all():
            raise MeasurementError("no falling edge of the envelope")
        edge = times[~rising][0]
        figures["demod_ready"] = int(edges.ready(time, wave["v(demod)"], wave["v(vdd)"], edge))
    with figures.measuring("ready_us", "env_avg_min_mv"):
        first = edges.first_high(time, wave["v(demod)"], wave["v(vdd)"])
        figures["ready_us"] = first * 1e6
        if edge is not None:
            if first >= edge - lead:
                raise MeasurementError(f"DEMOD is first high {first:.4g} s, too late before the edge at {edge:.4g} s")
            _, difference = clip(time, wave[ENV] - wave[AVG], first, edge - lead)
            figures["env_avg_min_mv"] = float(difference.min() * 1e3)
    return figures


BACKSCATTER = ["v(vdd)", "v(lm)", "v(la)", "v(src)", "v(rdr)"]


def backscatter(path, start=20e-6):
    """Lowest rail, LA depth and the reader current's subcarrier sidebands while LM toggles."""
    return load_modulation(read(path, BACKSCATTER), start)


def load_modulation(wave, start):
    """The backscatter figures of a waveform already read."""
    time, rail, switch = wave["time"], wave["v(vdd)"], wave["v(lm)"]
    figures = Figures()
    with figures.measuring("vdd_min"):
        figures["vdd_min"] = minimum_after(time, rail, start)
    with figures.measuring("depth_pct"):
        figures["depth_pct"] = power.depth_pct(time, wave["v(la)"], switch, rail, start)

    # The source resistance scales carrier and sidebands alike, so the voltage across it will do.
    sides = {"upper_dbc": "upper sideband", "lower_dbc": "lower sideband"}
    with figures.measuring("sideband_dbc", *sides):
        period = spectrum.switch_period(time, switch, rail, start)
        if abs(period * spectrum.SUBCARRIER - 1) > 1e-3:
            raise MeasurementError(f"v(lm) toggles every {period:.6g} s, not every 16 carrier periods")
        carrier, upper, lower = spectrum.sidebands(time, wave["v(src)"] - wave["v(rdr)"], start)
        figures["sideband_dbc"] = spectrum.dbc(max(upper, lower), carrier, "sideband")
        for (name, about), level in zip(sides.items(), (upper, lower)):
            with figures.measuring(name):
                figures[name] = spectrum.dbc(level, carrier, about)
    return figures


TRIM_FIGURES = ["depth_pct", "vdd_min", "sideband_dbc", "vdd_drift_mv"]


def depth_trim(paths, start=20e-6):
    """Depth, lowest rail, sideband and rail drift of each trim code, the smallest depth step and the deepest code
    that holds the rail.

    paths holds one backscatter waveform per code in code order; None stands
    for a code whose simulation failed. A code whose rail still drifts by more
    than trim.SETTLED_MV fails, since its lowest rail is not the settled one.
    """
    figures = Figures()
    codes = []
    for code, path in enumerate(paths):
        names = ", ".join(f"{key}_{code}" for key in TRIM_FIGURES)
        found = Figures()
        codes.append(found)
        if path is None:
            figures.failures.append(f"{names}: the simulation of code {code} failed")
            continue
        try:
            wave = read(path, BACKSCATTER)
        except WaveformError as error:
            figures.failures.append(f"{names}: {error}")
            continue
        found.merge(load_modulation(wave, start))
        with found.measuring("vdd_drift_mv"):
            found["vdd_drift_mv"] = trim.drift(wave["time"], wave["v(vdd)"]) * 1e3
            if abs(found["vdd_drift_mv"]) > trim.SETTLED_MV:
                found.pop("vdd_min", None)
                found.failures.append(f"vdd_min: the rail moved {found['vdd_drift_mv']:.3g} mV between its last two "
                                      f"{trim.WINDOW * 1e6:.3g} us windows, so vdd_min is not the settled rail")
        figures.update({f"{key}_{code}": found[key] for key in TRIM_FIGURES if key in found})
        figures.failures += [f"code {code}: {failure}" for failure in found.failures]

    with figures.measuring("depth_step_min_pct"):
        if any("depth_pct" not in found for found in codes):
            raise MeasurementError("a code has no depth")
        figures["depth_step_min_pct"] = trim.step_min([found["depth_pct"] for found in codes])
    with figures.measuring("deepest_code"):
        if any("vdd_min" not in found for found in codes):
            raise MeasurementError("a code has no lowest rail")
        figures["deepest_code"] = trim.deepest([found["vdd_min"] for found in codes])
    return figures


def pump_leak(path, window=5e-6):
    """Reverse over forward charge of each pump stage over the last window seconds."""
    wave = read(path, ["v(la)"] + STAGES)
    time = wave["time"]
    figures = Figures()
    names = [f"reverse{stage}_pct" for stage in range(1, len(STAGES) + 1)]
    with figures.measuring(*names, "reverse_pct"):
        cycles = carrier_cycles(time, wave["v(la)"], *tail(time, window))
        reverse = [power.reverse_pct(time, wave[stage], cycles[0], cycles[-1]) for stage in STAGES]
        figures.update(zip(names, reverse))
        figures["reverse_pct"] = max(reverse)
    return figures
