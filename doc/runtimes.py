import argparse
import sys
from pathlib import Path


def span(folder):
    """Seconds from the first file written in a run folder to the last, subfolders included."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder}: no files")
    return max(times) - min(times)


def bench_times(run):
    """Run times of every run folder of a signoff output folder, by bench, faults apart."""
    benches = {}
    spec = run / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder; was this a signoff run?")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = [path for path in bench.iterdir() if path.is_dir()]
        if folders:
            benches[bench.name] = sorted(span(folder) for folder in folders)
    faults = {}
    for fault in sorted(path for path in (run / "faults").glob("*") if path.is_dir()):
        inner = fault / "run" / "spec"
        folders = [path for path in inner.glob("*/*") if path.is_dir()] if inner.is_dir() else []
        faults[fault.name] = sorted(span(folder) for folder in folders)
    if not benches:
        raise ValueError(f"{spec}: no run folders")
    return benches, faults


def cells(times):
    """Runs, run time and sum of one bench's sorted run times, as table cells."""
    if not times:
        return "0 | no simulation | "
    low, high = times[0], times[-1]
    text = f"{low:.0f} s" if round(low) == round(high) else f"{low:.0f} to {high:.0f} s"
    return f"{len(times)} | {text} | {sum(times) / 60:.1f} min"


def table(benches, faults):
    lines = ["| Bench | Runs | Run time | Sum |", "|---|---|---|---|"]
    for name, times in list(benches.items()) + [(f"fault {name}", times) for name, times in faults.items()]:
        lines.append(f"| {name} | {cells(times)} |")
    total = sum(sum(times) for times in benches.values()) + sum(sum(times) for times in faults.values())
    lines.append(f"| all | {sum(map(len, benches.values())) + sum(map(len, faults.values()))} | | {total / 60:.1f} min |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Wall time of each run of a signoff output folder, from its files' times")
    parser.add_argument("runs", type=Path, nargs="+", help="signoff output folders, such as build/signoff/circlet")
    args = parser.parse_args()
    for run in args.runs:
        try:
            print(f"{run}\n\n{table(*bench_times(run))}\n")
        except ValueError as error:
            sys.exit(f"runtimes: {error}")


if __name__ == "__main__":
    main()
