import sys

import pytest

from waves import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import rows  # noqa: E402

ROW = {"name": "vout", "figure": "rectify.vout", "min": 1.0, "unit": "V", "about": "Rail", "at": {"vpk": 0.7}}


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return rows.values_of(path)


def test_least_typical_and_greatest_over_corners(tmp_path):
    found = values(tmp_path, "vout,slow vpk=0.7,1.237,V,configured\nvout,tt vpk=0.7,1.26,V,configured\n"
                             "vout,fast vpk=0.7,1.25,V,configured\n")
    lines = rows.table([ROW], found, [])
    assert lines[-9:] == ["   * - vout", "     - Rail", "     - 0.7 V peak drive; tt, slow, fast", "     - at least 1 V",
                          "     - 1.237", "     - 1.26", "     - 1.26", "     - extracted blocks", "     - met"]


def test_a_missed_pending_row_says_so(tmp_path):
    found = values(tmp_path, "vout,tt vpk=0.7,0.9,V,configured\n")
    assert rows.table([ROW], found, ["circlet:spec:vout"])[-1] == "     - missed, pending"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        values(tmp_path, "vout,tt,not-a-number,V,configured\n")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nvout,1.2\n")
    with pytest.raises(ValueError, match="not a signoff values.csv"):
        rows.values_of(path)


def test_sigma_of_samples_is_a_typical_figure(tmp_path):
    found = values(tmp_path, 'cmp_offset,"tt, sigma of 30 samples",2.103613138238501,mV,schematic\n'
                             "cmp_hyst,tt,20.608,mV,schematic\n")
    assert found["cmp_offset"] == [("tt", "tt, sigma of 30 samples", 2.103613138238501)]
    assert found["cmp_hyst"] == [("tt", "tt", 20.608)]


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="line 3 has 3 fields"):
        values(tmp_path, "vout,tt vpk=0.7,1.26,V,configured\nvout,tt vpk=0.7,1.26\n")
