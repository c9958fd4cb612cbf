import csv
import math
import re
from pathlib import Path
from typing import NamedTuple

HEADER = ["row", "where", "value", "unit", "netlist"]
SUMMARY = re.compile(r"^(.*), (mean|sigma|sigma/mean|3sigma) of (\d+) samples$")
NAME = re.compile(r"^[A-Za-z_]\w*$")


class ValuesError(ValueError):
    """A values.csv or where-text that is missing, garbled or empty."""


class Run(NamedTuple):
    corner: str
    parameters: dict
    sample: int | None = None  # seed of one mismatch sample
    statistic: str | None = None  # over all samples, such as sigma
    samples: int = 0


class Entry(NamedTuple):
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: Run


def parse_where(where):
    """Run of a where-text, such as 'tt vpk=0.7', 'tt vpk=0.7 sample 3' or 'tt, sigma of 30 samples'."""
    text, statistic, samples = where, None, 0
    if match := SUMMARY.match(where):
        text, statistic, samples = match.group(1), match.group(2), int(match.group(3))
    words = text.split()
    if not words:
        raise ValuesError("empty run name")
    corner, *settings = words
    if not NAME.match(corner):
        raise ValuesError(f"run '{where}': '{corner}' is not a corner name")

    sample = None
    if len(settings) >= 2 and settings[-2] == "sample":
        if not settings[-1].isdigit():
            raise ValuesError(f"run '{where}': sample '{settings[-1]}' is not a whole number")
        sample = int(settings[-1])
        settings = settings[:-2]

    parameters = {}
    for setting in settings:
        name, _, number = setting.partition("=")
        try:
            if not NAME.match(name):
                raise ValueError
            parameters[name] = float(number)
        except ValueError:
            raise ValuesError(f"run '{where}': '{setting}' is not NAME=NUMBER") from None
    return Run(corner, parameters, sample, statistic, samples)


def read_values(path):
    """Every line of a signoff spec/values.csv, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValuesError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValuesError(f"{path}: cannot read ({error})") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path}: not a signoff values.csv (header is not {','.join(HEADER)})")
    entries = []
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(HEADER):
            raise ValuesError(f"{path}: line {number} has {len(cells)} fields, not {len(HEADER)}")
        row, where, figure, unit, netlist = cells
        if not row:
            raise ValuesError(f"{path}: line {number} has no row name")
        try:
            value = float(figure)
        except ValueError:
            raise ValuesError(f"{path}: line {number}: '{figure}' is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}: line {number}: value is NaN or infinite")
        try:
            run = parse_where(where)
        except ValuesError as error:
            raise ValuesError(f"{path}: line {number}: {error}") from None
        entries.append(Entry(row, where, value, unit, netlist, run))
    if not entries:
        raise ValuesError(f"{path}: no rows")
    return entries
