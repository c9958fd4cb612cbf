from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, incomplete or not ngspice wrdata."""


def read(path, columns, scale="time"):
    """Read an ngspice wrdata file into arrays keyed by scale (the first column) and each of columns.

    The file must be written with wr_singlescale and wr_vecnames. Names
    match case-insensitively.
    """
    path = Path(path)

    def fail(problem):
        raise WaveformError(f"{path}: {problem}")

    try:
        text = path.read_text()
    except FileNotFoundError:
        fail("no such file")
    except UnicodeDecodeError:
        fail("not a text file")
    except OSError as error:
        fail(f"cannot read ({error.strerror})")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        fail("empty file")

    # Header
    header = [name.lower() for name in lines[0][1]]
    if header[0] != scale:
        fail(f"header starts with '{lines[0][1][0]}', not '{scale}'")
    for name in header:
        if header.count(name) > 1:
            fail(f"column '{name}' appears twice; write with 'set wr_singlescale'")
    for name in columns:
        if name.lower() not in header:
            fail(f"missing column '{name}' (header has {' '.join(header)})")
    rows = lines[1:]
    if len(rows) < 2:
        fail("header only, no data rows" if not rows else "only one data row")

    # Rows
    values = []
    for number, cells in rows:
        if len(cells) != len(header):
            fail(f"line {number}: {len(cells)} values where the header names {len(header)} (truncated?)")
        row = []
        for cell in cells:
            try:
                row.append(float(cell))
            except ValueError:
                fail(f"line {number}: '{cell}' is not a number")
        values.append(row)
    data = np.array(values)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        fail(f"line {rows[np.argmax(bad)][0]}: value is NaN or infinite")
    # Repeated time points pass: the integrals and crossings tolerate a zero step.
    time = data[:, 0]
    backwards = np.diff(time) < 0
    if backwards.any():
        fail(f"line {rows[np.argmax(backwards) + 1][0]}: {scale} goes backwards")

    wave = {scale: time}
    for name in columns:
        wave[name] = data[:, header.index(name.lower())]
    return wave
