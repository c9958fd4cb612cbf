import argparse
import sys

from circlet import benches
from circlet.waveform import WaveformError


def positive(text):
    """A float above zero."""
    value = float(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not above zero")
    return value


def seconds(text):
    """A float of seconds, zero or more."""
    value = float(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is below zero")
    return value


def parser():
    """Command line with one subcommand per bench."""
    top = argparse.ArgumentParser(
        prog="python3 -m circlet",
        description="Measure a circlet-front bench from its ngspice wrdata file. "
        "Figures go to stdout, one per line; messages go to stderr.",
    )
    commands = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(run, about):
        command = commands.add_parser(run.__name__, help=about, description=about)
        command.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
        command.set_defaults(run=run)
        return command

    def start(command, default):
        command.add_argument("--start", type=seconds, default=default, help=f"ignore the run before this, s (default {default:g})")

    command = bench(benches.rectify, "vout, pce_pct, vin_peak from time v(la) i(vla) v(vdd)")
    command.add_argument("--load", type=positive, default=120e3, help="load resistance, ohm (default 120e3)")
    command.add_argument("--window", type=positive, default=20e-6, help="last seconds measured (default 20e-6)")

    bench(benches.overdrive, "vdd_max from time v(vdd)")

    for run, about in [
        (benches.ask10, "missed, extra, lag_us, vdd_min, duty_min_pct, duty_max_pct, clk_missing, env_step_mv, swing_mv "
         "from time v(la) v(vdd) v(demod) v(clk) v(xdut.env) v(xdut.avg)"),
        (benches.ask100, "missed, extra, lag_us, vdd_min from time v(la) v(vdd) v(demod)"),
        (benches.demod_mm, "missed, extra, lag_us from time v(la) v(vdd) v(demod)"),
    ]:
        command = bench(run, about)
        start(command, 5e-6)
        command.add_argument("--match", type=positive, default=4e-6, help="widest envelope to DEMOD edge distance, s (default 4e-6)")

    command = bench(benches.answer, "missed, extra, lag_us after the end of the tag's answer from time v(la) v(vdd) v(demod) v(lm)")
    command.add_argument("--guard", type=seconds, default=2e-6, help="ignore the run until this long after LM's last fall, s (default 2e-6)")
    command.add_argument("--match", type=positive, default=4e-6, help="widest envelope to DEMOD edge distance, s (default 4e-6)")

    command = bench(benches.duty, "duty_min_pct, duty_max_pct, clk_missing from time v(la) v(vdd) v(clk)")
    start(command, 12e-6)

    command = bench(benches.fieldon, "demod_ready, ready_us, env_avg_min_mv from time v(la) v(vdd) v(demod) v(xdut.env) v(xdut.avg)")
    start(command, 5e-6)

    command = bench(benches.backscatter, "vdd_min, depth_pct, sideband_dbc, upper_dbc, lower_dbc "
                    "from time v(vdd) v(lm) v(la) v(src) v(rdr)")
    start(command, 20e-6)

    command = bench(benches.pump_leak, "reverse1_pct to reverse4_pct, reverse_pct from time v(la) i1 i2 i3 i4")
    command.add_argument("--window", type=positive, default=5e-6, help="last seconds measured (default 5e-6)")
    return top


def main(argv=None):
    """Print the bench's figures; 2 for a bad waveform, 1 if any figure failed, else 0."""
    options = vars(parser().parse_args(argv))
    bench, run, path = options.pop("bench"), options.pop("run"), options.pop("file")
    try:
        figures = run(path, **options)
    except WaveformError as error:
        print(f"circlet {bench}: {error}", file=sys.stderr)
        return 2
    for line in figures.lines():
        print(line)
    for failure in figures.failures:
        print(f"circlet {bench}: {path}: {failure}", file=sys.stderr)
    return 1 if figures.failures else 0


if __name__ == "__main__":
    sys.exit(main())
