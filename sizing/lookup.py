import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy

from gmid import CORNERS, VDS

FOLDER = pathlib.Path(__file__).resolve().parent / "tables"
HEADER = "corner,l_um,vgs_v,id_per_um_a,gm_id_per_v"
BOLTZMANN_PER_CHARGE = 8.617333e-5  # V/K
FEWEST_POINTS = 10

# cap_mim_m3_1 has 2.0 fF/um2 over its drawn sides, each grown by 0.15 um, and no perimeter term
# (SkyWater SKY130 device models, MiM capacitor, sw_cap_mim_ca and sw_cap_mim_dw)
MIM_AREA = 2.0e-15
MIM_GROWTH = 0.15


class TableError(Exception):
    """A gm/ID table that is missing, garbled or lacks the sweep asked for."""


def thermal_voltage(corner):
    return BOLTZMANN_PER_CHARGE * (CORNERS[corner] + 273.15)


def mim(w, l):
    return MIM_AREA * (w + MIM_GROWTH) * (l + MIM_GROWTH)


# TABLES
@dataclass
class Sweep:
    """One device at one corner and length: |ID| per um of width and gm/ID against |VGS|."""

    device: str
    corner: str
    length: float
    vgs: numpy.ndarray
    density: numpy.ndarray
    gm_id: numpy.ndarray

    def __post_init__(self):
        # Below the junction leakage floor the current stops rising with VGS, so lookups by
        # current use only the rising part above it.
        start = len(self.density) - 1
        while start > 0 and self.density[start - 1] < self.density[start]:
            start -= 1
        self.rising = slice(start, None)
        if len(self.density) - start < FEWEST_POINTS:
            raise TableError(f"{self.name}: fewer than {FEWEST_POINTS} rising points")

    @property
    def name(self):
        return f"{self.device} {self.corner} L {self.length:g}"

    def _log_density(self, density):
        low, high = self.density[self.rising][[0, -1]]
        if not low <= density <= high:
            raise TableError(f"{self.name}: {density:.3g} A/um is outside the sweep ({low:.3g} to {high:.3g})")
        return math.log(density)

    def vgs_at(self, density):
        return float(numpy.interp(self._log_density(density), numpy.log(self.density[self.rising]), self.vgs[self.rising]))

    def gm_id_at(self, density):
        return float(numpy.interp(self._log_density(density), numpy.log(self.density[self.rising]), self.gm_id[self.rising]))

    def density_at(self, vgs):
        rising = self.vgs[self.rising]
        if not rising[0] <= vgs <= rising[-1]:
            raise TableError(f"{self.name}: |VGS| {vgs:.3f} V is outside the sweep")
        return float(numpy.exp(numpy.interp(vgs, rising, numpy.log(self.density[self.rising]))))

    def slope_factor(self):
        """n from the weak-inversion limit of gm/ID, 1 / (n UT)."""
        return 1 / (thermal_voltage(self.corner) * self.gm_id[self.rising].max())


class Table:
    def __init__(self, device, sweeps):
        self.device = device
        self.sweeps = sweeps

    @property
    def lengths(self):
        return sorted({length for _, length in self.sweeps})

    def sweep(self, corner, length):
        try:
            return self.sweeps[corner, length]
        except KeyError:
            raise TableError(f"{self.device}: no sweep at {corner}, L {length:g}; run make tables") from None


def load(device, folder=FOLDER):
    path = pathlib.Path(folder) / f"{device}.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: missing; run make tables") from None

    if not text.endswith("\n"):
        raise TableError(f"{path}: ends inside a row")
    rows = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    if not rows or rows[0][1] != HEADER:
        raise TableError(f"{path}: the column line is not {HEADER}")

    points = {}
    for number, line in rows[1:]:
        fields = line.split(",")
        if len(fields) != 5 or fields[0] not in CORNERS:
            raise TableError(f"{path}:{number}: garbled row '{line}'")
        try:
            length, vgs, density, gm_id = (float(field) for field in fields[1:])
        except ValueError:
            raise TableError(f"{path}:{number}: garbled row '{line}'") from None
        if not all(map(math.isfinite, (length, vgs, density, gm_id))) or min(length, density) <= 0 or gm_id < 0:
            raise TableError(f"{path}:{number}: value out of range in '{line}'")
        points.setdefault((fields[0], length), []).append((vgs, density, gm_id))

    sweeps = {}
    for (corner, length), values in points.items():
        vgs, density, gm_id = numpy.array(values).T
        if numpy.any(numpy.diff(vgs) <= 0):
            raise TableError(f"{path}: {corner} L {length:g} is not in rising VGS")
        sweeps[corner, length] = Sweep(device, corner, length, vgs, density, gm_id)
    if not sweeps:
        raise TableError(f"{path}: no rows")
    tops = {sweep.vgs[-1] for sweep in sweeps.values()}
    if len(tops) > 1:
        raise TableError(f"{path}: sweeps end at different |VGS| ({min(tops):g} to {max(tops):g} V)")
    return Table(device, sweeps)


# SIZES AND RUNS
@dataclass(frozen=True)
class Run:
    """A recorded figure of one simulation run."""

    bench: str
    figure: str
    corner: str
    netlist: str
    record: str

    def __str__(self):
        return f"{self.bench} {self.figure}, {self.corner}, {self.netlist} ({self.record})"


@dataclass(frozen=True)
class Size:
    """Devices of one role in a cell, as instance paths in circuits/<cell>.spice."""

    cell: str
    role: str
    pattern: str  # regular expression on instance paths, subcircuits joined by dots
    count: int
    model: str
    w: float
    l: float
    fingers: int = 1
    set_by: str = "table"
    runs: tuple = ()

    def line(self):
        drawn = f", {self.fingers} fingers of {self.w / self.fingers:g}" if self.fingers > 1 else ""
        return (f"{self.cell:<11}{self.role:<24}{self.model:<16}{self.count:>3} x W {self.w:g} L {self.l:g}{drawn}"
                f"  [{self.set_by}]")


class Report:
    def __init__(self):
        self.lines = []
        self.sizes = []
        self.printed = set()

    def say(self, text=""):
        self.lines.append(text)

    def add(self, size):
        self.sizes.append(size)
        for run in size.runs:
            if run not in self.printed:
                self.say(f"  set by simulation: {run}")
                self.printed.add(run)

    def check(self, run):
        self.say(f"  checked: {run}")

    def text(self):
        return "\n".join(self.lines + ["", "SIZES"] + [size.line() for size in self.sizes]) + "\n"


def corners_text(values, unit, digits=3):
    return ", ".join(f"{corner} {CORNERS[corner]} C {value:.{digits}f} {unit}" for corner, value in values.items())


def main(size):
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default=str(FOLDER), help=f"folder of the gm/ID tables (|VDS| = {VDS} V)")
    args = parser.parse_args()
    try:
        report = size(args.tables)
    except TableError as error:
        sys.exit(f"error: {error}")
    sys.stdout.write(report.text())
