import pytest

from circlet.values import Run, ValuesError, parse_where, read_values


@pytest.mark.parametrize("where, run", [
    ("tt", Run("tt", {})),
    ("ss_rclow vpk=0.7", Run("ss_rclow", {"vpk": 0.7})),
    ("slow sample 12", Run("slow", {}, sample=12)),
    ("tt vpk=0.7 sample 3", Run("tt", {"vpk": 0.7}, sample=3)),
    ("tt, sigma of 30 samples", Run("tt", {}, statistic="sigma", samples=30)),
    ("fast vdd=1.0, 3sigma of 30 samples", Run("fast", {"vdd": 1.0}, statistic="3sigma", samples=30)),
    ("tt, sigma/mean of 10 samples", Run("tt", {}, statistic="sigma/mean", samples=10)),
])
def test_every_where_text_of_signoff(where, run):
    assert parse_where(where) == run


@pytest.mark.parametrize("where, problem", [
    ("", "empty"),
    ("tt vpk=high", "NAME=NUMBER"),
    ("tt sample x", "whole number"),
    ("tt, median of 30 samples", "corner name"),
    ("tt vpk=0.7, sigma", "NAME=NUMBER"),
])
def test_garbled_where_text_fails(where, problem):
    with pytest.raises(ValuesError, match=problem):
        parse_where(where)


def test_sampled_file_reads_in_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\ncmp_offset,"tt, sigma of 30 samples",2.1036,mV,schematic\n'
                    "demod_mm_missed,tt sample 7,0,,configured\n")
    entries = read_values(path)
    assert [(entry.row, entry.run.statistic, entry.run.sample) for entry in entries] == [
        ("cmp_offset", "sigma", None), ("demod_mm_missed", None, 7)]


@pytest.mark.parametrize("text, problem", [
    ("", "header"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("row,where,value,unit,netlist\niq,tt vdd=1.0,inf,uA,schematic\n", "NaN or infinite"),
    ("row,where,value,unit,netlist\n,tt,1.0,uA,schematic\n", "no row name"),
])
def test_bad_file_fails(tmp_path, text, problem):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValuesError, match=problem):
        read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValuesError, match="no such file"):
        read_values(tmp_path / "values.csv")
