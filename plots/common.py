import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from circlet.values import ValuesError, read_values  # noqa: E402
from circlet.values import parse_where as parse_run  # noqa: E402

WIDTH, HEIGHT, DPI = 8.0, 5.0, 100
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
NETLIST = "extracted rectifier core, other blocks schematic"


class PlotError(Exception):
    """An input of a plot that is missing, garbled or lacks a run."""


class Values:
    """Rows of one run folder's spec/values.csv, keyed by row name and run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.path = self.folder / "spec" / "values.csv"
        if not self.path.exists():
            raise PlotError(f"{self.path}: no such file; run make plot-runs first")
        try:
            self.entries = {(entry.row, entry.where): entry.value for entry in read_values(self.path)}
        except ValuesError as error:
            raise PlotError(str(error)) from None

    def runs(self, row):
        """Where-texts of the runs that gave row, such as 'tt vpk=0.7'."""
        found = [where for name, where in self.entries if name == row]
        if not found:
            raise PlotError(f"{self.path}: no row {row}")
        return found

    def complete(self, bench, row):
        """Where-texts of the runs that gave row, failing if any run folder of bench has no such row."""
        found = self.runs(row)
        expected = {self.run_folder(bench, where).name for where in found}
        present = {path.name for path in (self.folder / "spec" / bench).iterdir() if path.is_dir()}
        if present - expected:
            raise PlotError(f"{self.path}: no row {row} for the runs {', '.join(sorted(present - expected))}; did they fail?")
        return found

    def get(self, row, where):
        try:
            return self.entries[row, where]
        except KeyError:
            raise PlotError(f"{self.path}: no row {row} at {where}") from None

    def run_folder(self, bench, where):
        """Folder of one run, named like its where-text (tt vpk=0.7 is tt_vpk_0.7)."""
        path = self.folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
        if not path.is_dir():
            raise PlotError(f"{path}: no such run folder")
        return path


def parse_where(where):
    """Corner and parameters of a where-text, such as ('tt', {'vpk': 0.7})."""
    try:
        run = parse_run(where)
    except ValuesError as error:
        raise PlotError(str(error)) from None
    return run.corner, run.parameters


def figure(rows=1, columns=1, **options):
    """A figure of the usual size with its axes."""
    return plt.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)


def save(chart, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    chart.savefig(path, dpi=DPI)
    plt.close(chart)
    return path


def write_table(path, note, header, rows):
    """CSV whose first line is a comment naming the generator and the runs."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# {note}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    return path
