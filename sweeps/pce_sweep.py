import argparse
import csv
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from circlet import spice  # noqa: E402
from circlet.model import FIT_AMPLITUDES  # noqa: E402
from circlet.waveform import WaveformError, read  # noqa: E402

OSDI = ROOT / "build" / "models" / "circlet.osdi"
CORNERS = ["tt", "slow", "fast"]
POWERS_DBM = list(range(-25, 1))
LOAD = 120e3
# The other blocks as the kit resistor of the pump bench: 6.5 uA at a 1.45 V rail
BLOCKS = 223e3
FITTED = (min(FIT_AMPLITUDES), max(FIT_AMPLITUDES))


def cards_of(folder, corner):
    """Model cards that the model bench fitted at corner, in a signoff sim output folder."""
    path = folder / "spec" / "model" / corner / "circlet_models.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no {path}; the model run at {corner} failed or was not made")
    return path


def sweep(cards):
    """Rail and input power of the compiled model against amplitude at LA."""
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        deck = scratch / "pce.spice"
        deck.write_text("\n".join([
            "pce against input power, compiled model",
            f".include {cards.resolve()}",
            "vamp amp 0 0.7", "npump amp out 0 pump", "nclamp out 0 clamp",
            f"rload out 0 {LOAD:g}", f"rblocks out 0 {BLOCKS:g}",
            ".control", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames",
            f"dc vamp {FITTED[0]} {FITTED[1]} 0.002", "wrdata pce.dat v(out) i(vamp)", ".endc", ".end", ""]))
        spice.run(deck)
        wave = read(scratch / "pce.dat", ["v(out)", "i(vamp)"], scale="v-sweep")
    amplitude, rail = wave["v-sweep"], wave["v(out)"]
    power = -wave["i(vamp)"] * amplitude
    if (power <= 0).any():
        raise RuntimeError("the model's input power is not positive over the fitted amplitudes")
    return amplitude, rail, power


def record(corner, cards):
    """One row per input power: amplitude, rail and PCE, or the reason there is none."""
    amplitude, rail, power = sweep(cards)
    dbm = 10 * np.log10(power / 1e-3)
    if np.any(np.diff(dbm) <= 0):
        raise RuntimeError("input power does not rise with amplitude")
    pce = 100 * rail**2 / LOAD / power
    rows = []
    for target in POWERS_DBM:
        if not dbm[0] <= target <= dbm[-1]:
            rows.append([corner, target, "", "", "", f"outside the fitted amplitudes {FITTED[0]} to {FITTED[1]} V"])
            continue
        rows.append([corner, target, f"{np.interp(target, dbm, amplitude):.4f}", f"{np.interp(target, dbm, rail):.4f}",
                     f"{np.interp(target, dbm, pce):.2f}", ""])
    return rows


def plot(rows, transistor, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, colour in zip(CORNERS, ["tab:blue", "tab:red", "tab:green"]):
        points = [(row[1], float(row[4])) for row in rows if row[0] == corner and row[4]]
        if points:
            axis.plot(*zip(*points), color=colour, label=f"{corner}, model")
        marks = [(row["dbm"], row["pce"]) for row in transistor if row["corner"] == corner]
        if marks:
            axis.plot(*zip(*marks), "o", color=colour, label=f"{corner}, rectify (extracted core)")
    axis.axhline(25, color="grey", linestyle=":", label="25% (typical, 0.7 V drive)")
    axis.set_xlabel("RF power into LA (dBm)")
    axis.set_ylabel("PCE into 120 kOhm (%)")
    axis.set_xlim(POWERS_DBM[0], POWERS_DBM[-1])
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def transistor_points(path, settled_mv=1.0):
    """rectify figures (corner, vpk_v, vout_v, pce_pct, drift_mv) as input power and PCE.

    A run whose rail still drifts carries charge out of its preset storage capacitor, which
    counts as output power, so only settled runs are marked.
    """
    if path is None:
        return []
    points = []
    with open(path) as source:
        for row in csv.DictReader(line for line in source if not line.startswith("#")):
            if abs(float(row["drift_mv"])) > settled_mv:
                continue
            vout, pce = float(row["vout_v"]), float(row["pce_pct"])
            points.append({"corner": row["corner"], "pce": pce,
                           "dbm": 10 * math.log10(vout**2 / LOAD / (pce / 100) / 1e-3)})
    return points


def main():
    parser = argparse.ArgumentParser(description="PCE against input power from the fitted Verilog-A model")
    parser.add_argument("runs", type=Path, help="folder holding one model bench run per corner (make pce-sweep)")
    parser.add_argument("csv", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--rectify", type=Path, help="CSV of rectify figures (corner, vpk_v, vout_v, pce_pct, drift_mv) to mark")
    arguments = parser.parse_args()
    if not OSDI.is_file():
        sys.exit(f"{OSDI} is missing; run make model")

    rows, failed = [], []
    for corner in CORNERS:
        try:
            rows += record(corner, cards_of(arguments.runs, corner))
        except (FileNotFoundError, RuntimeError, WaveformError) as error:
            failed.append(corner)
            rows += [[corner, target, "", "", "", f"failed: {error}"] for target in POWERS_DBM]

    with arguments.csv.open("w", newline="") as target:
        target.write("# generated by sweeps/pce_sweep.py (make pce-sweep) from the compiled model fitted by "
                     "benches/model.py on the extracted core at each corner; 120 kOhm and a 223 kOhm block load\n")
        writer = csv.writer(target)
        writer.writerow(["corner", "pin_dbm", "amplitude_v", "vout_v", "pce_pct", "note"])
        writer.writerows(rows)
    plot(rows, transistor_points(arguments.rectify), arguments.png)
    if failed:
        sys.exit(f"model runs failed at {' '.join(failed)}; recorded in {arguments.csv}")


if __name__ == "__main__":
    main()
