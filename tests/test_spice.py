import pytest

from circlet import spice


def deck(folder, lines):
    path = folder / "divider.spice"
    path.write_text("\n".join(["divider", *lines, ".end", ""]))
    return path


def test_divider_runs_and_returns_its_log(tmp_path):
    path = deck(tmp_path, ["vin in 0 1", "rtop in out 1k", "rbottom out 0 1k",
                           ".control", "op", "print v(out)", ".endc"])
    log = spice.run(path)
    assert "v(out) = 5.000000e-01" in log
    assert (tmp_path / "divider.log").read_text() == log


@pytest.mark.parametrize("device", ["xload out 0 no_such_cell", "m1 out in 0 0 no_such_model"])
def test_unknown_device_or_model_fails(tmp_path, device):
    path = deck(tmp_path, ["vin in 0 1", "rtop in out 1k", device,
                           ".control", "op", "print v(out)", ".endc"])
    with pytest.raises(spice.SpiceError, match="ngspice failed on .*divider.spice") as failure:
        spice.run(path)
    assert failure.value.tail


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such deck"):
        spice.run(tmp_path / "absent.spice")
