import re
from pathlib import Path

import numpy as np
import pytest

from circlet import benches
from circlet.waveform import WaveformError, read
from waves import run, write

CASES = Path(__file__).parent / "cases"
RECTIFY = ["v(la)", "i(vla)", "v(vdd)"]
BAD = [
    ("empty.dat", "empty file"),
    ("header_only.dat", "header only"),
    ("garbled.dat", "line 4: 'abc' is not a number"),
    ("truncated.dat", "line 5: 2 values"),
    ("missing_column.dat", "missing column 'i(vla)'"),
    ("backwards.dat", "line 4: time goes backwards"),
    ("nan.dat", "line 3: value is NaN"),
    ("no_time.dat", "not 'time'"),
    ("unscaled.dat", "wr_singlescale"),
]


def test_columns_match_case_insensitively(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time V(LA) v(vdd)\n0 0.5 1.2\n1e-9 0.6 1.3\n")
    wave = read(path, ["v(la)", "V(VDD)"])
    assert list(wave) == ["time", "v(la)", "V(VDD)"]
    np.testing.assert_array_equal(wave["v(la)"], [0.5, 0.6])
    np.testing.assert_array_equal(wave["V(VDD)"], [1.2, 1.3])


def test_written_columns_read_back(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write(tmp_path / "wave.dat", time, {"v(la)": np.sin(time * 1e7), "i(vla)": time * 2})
    wave = read(path, ["i(vla)"])
    np.testing.assert_allclose(wave["time"], time)
    np.testing.assert_allclose(wave["i(vla)"], time * 2)


@pytest.mark.parametrize("name, problem", BAD)
def test_bad_file_is_rejected_by_reader(name, problem):
    with pytest.raises(WaveformError, match=re.escape(name) + ".*" + re.escape(problem)):
        read(CASES / name, RECTIFY)


@pytest.mark.parametrize("name, problem", BAD)
def test_bad_file_is_rejected_by_bench(name, problem):
    with pytest.raises(WaveformError, match=name):
        benches.rectify(CASES / name)


@pytest.mark.parametrize("name, problem", BAD)
def test_bad_file_fails_on_command_line(name, problem):
    result = run("rectify", CASES / name)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr and problem in result.stderr
    assert len(result.stderr.splitlines()) == 1


def test_missing_file(tmp_path):
    path = tmp_path / "absent.dat"
    with pytest.raises(WaveformError, match="absent.dat: no such file"):
        read(path, RECTIFY)
    result = run("overdrive", path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == f"circlet overdrive: {path}: no such file"


def test_blank_lines_only_is_empty(tmp_path):
    path = tmp_path / "blank.dat"
    path.write_text("\n  \n")
    with pytest.raises(WaveformError, match="empty file"):
        read(path, RECTIFY)


def test_repeated_time_point_is_accepted(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(vdd)\n0 1.0\n1e-9 1.5\n1e-9 1.5\n2e-9 1.1\n")
    assert benches.overdrive(path)["vdd_max"] == 1.5
