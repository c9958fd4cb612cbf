import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import runtimes  # noqa: E402


def run_folder(root, name, start, stop):
    folder = root / name
    folder.mkdir(parents=True)
    for index, moment in enumerate((start, stop)):
        path = folder / f"file{index}"
        path.write_text("x")
        os.utime(path, (moment, moment))


def test_times_by_bench_and_fault(tmp_path):
    run_folder(tmp_path / "spec" / "ask10", "tt_vpk_0.7", 1000, 1300)
    run_folder(tmp_path / "spec" / "ask10", "slow_vpk_0.7", 2000, 2100)
    run_folder(tmp_path / "spec" / "quiescent", "tt_vdd_1.0", 500, 504)
    run_folder(tmp_path / "faults" / "halved" / "run" / "spec" / "model", "tt", 0, 60)
    benches, faults = runtimes.bench_times(tmp_path)
    assert benches == {"ask10": [100, 300], "quiescent": [4]}
    assert faults == {"halved": [60]}
    text = runtimes.table(benches, faults)
    assert "| ask10 | 2 | 100 to 300 s | 6.7 min |" in text
    assert "| fault halved | 1 | 60 s | 1.0 min |" in text
    assert text.endswith("| all | 4 | | 7.7 min |")


def test_missing_spec_fails(tmp_path):
    with pytest.raises(ValueError, match="no such folder"):
        runtimes.bench_times(tmp_path)


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "ask10" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no files"):
        runtimes.bench_times(tmp_path)
