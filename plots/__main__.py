import argparse
import sys

from circlet.waveform import WaveformError
from plots.clock import clock
from plots.common import PlotError
from plots.frames import frame
from plots.rectify import clamp, rail_and_pce

DRAW = {
    "rectify": rail_and_pce,
    "clamp": clamp,
    "ask10": lambda runs, out: frame(runs, out, "ask10"),
    "ask100": lambda runs, out: frame(runs, out, "ask100"),
    "clock": clock,
}


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m plots", description="Draw the datasheet plots from the runs of make plot-runs.")
    top.add_argument("names", nargs="*", metavar="NAME", help=f"plots to draw, of {', '.join(DRAW)} (default all)")
    top.add_argument("--runs", default="build/plots", help="folder of the runs (default build/plots)")
    top.add_argument("--out", default="doc/figures", help="folder for the PNG and CSV files (default doc/figures)")
    options = top.parse_args(argv)
    unknown = [name for name in options.names if name not in DRAW]
    if unknown:
        top.error(f"no plot named {', '.join(unknown)}")
    status = 0
    for name in options.names or DRAW:
        try:
            for path in DRAW[name](options.runs, options.out):
                print(path)
        except (PlotError, WaveformError) as error:
            print(f"plots {name}: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
