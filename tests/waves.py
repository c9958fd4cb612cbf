import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 13.56e6
PERIOD = 1 / CARRIER
OMEGA = 2 * np.pi * CARRIER
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def grid(stop, points=128, seed=1):
    """Time points to stop with a variable step, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = PERIOD / points * rng.uniform(0.5, 1.5, int(stop / PERIOD * points) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def square(time, edges, initial=0.0, ramp=3e-9):
    """Level 0 or 1 toggling at each edge time, with linear ramps centred on the edges."""
    times, levels = [time[0]], [initial]
    level = initial
    for edge in edges:
        times += [edge - ramp / 2, edge + ramp / 2]
        levels += [level, 1 - level]
        level = 1 - level
    return np.interp(time, times + [time[-1]], levels + [level])


def write(path, time, columns):
    """Write columns as ngspice wrdata with wr_singlescale and wr_vecnames."""
    data = np.column_stack([time, *columns.values()])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(["time", *columns]), comments="")
    return path


def run(*args):
    """Run python3 -m circlet with args from the project root."""
    return subprocess.run(
        [sys.executable, "-m", "circlet", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def figures(stdout):
    """Figures printed on stdout; every line must be one."""
    found = {}
    for line in stdout.splitlines():
        name, value = FIGURE.fullmatch(line).groups()
        found[name] = float(value)
    return found
