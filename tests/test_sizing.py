import importlib
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing"
sys.path.insert(0, str(SIZING))

import lookup  # noqa: E402

SCRIPTS = ["pump", "comparator", "reference", "envelope"]
KIT = "sky130_fd_pr__"
DEVICE = "nfet_01v8_lvt"


# NETLISTS
def statements(path):
    """Statements of a SPICE file, comments dropped and continuation lines joined."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(re.sub(r"\s*=\s*", "=", line))
    return lines


def subcircuits(path):
    cells, body, params = {}, None, None
    for line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            body = []
            cells[words[1]] = (params, body)
        elif keyword == ".ends":
            body = None
        elif keyword == ".param" and body is not None:
            params.update(word.split("=", 1) for word in words[1:])
        elif body is not None:
            body.append(words)
    return cells


def value(text, scope):
    text = text.strip("{}")
    if text in scope:
        return value(scope[text], {})
    return float(text)


def devices(cell):
    """Kit devices of a cell by instance path, subcircuits of its own file expanded."""
    cells = subcircuits(ROOT / "circuits" / f"{cell}.spice")
    found = {}

    def expand(name, settings, prefix):
        defaults, body = cells[name]
        scope = {**defaults, **settings}
        for words in body:
            if not words[0].lower().startswith("x"):
                continue
            given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in cells:
                expand(model, {key: str(value(text, scope)) for key, text in given.items() if key in cells[model][0]},
                       f"{prefix}{words[0]}.")
            else:
                found[prefix + words[0]] = (model, {key: value(given[key], scope) for key in ("w", "l") if key in given})

    expand(cell, {}, "")
    return found


def test_netlist_reader_expands_subcircuits():
    found = devices("rectifier")
    assert found["xs3.xm"] == (KIT + "nfet_01v8_lvt", {"w": 60.0, "l": 0.5})
    assert found["xmr1"][1] == {"w": 20.0, "l": 0.5}
    assert sum(path.startswith("xc2_") for path in found) == 10


# SIZES AGAINST THE NETLISTS
@pytest.fixture(scope="module", params=SCRIPTS)
def script(request):
    return request.param, importlib.import_module(request.param).size()


def test_sizes_are_the_netlists(script):
    _, report = script
    assert report.sizes
    for size in report.sizes:
        found = {path: device for path, device in devices(size.cell).items() if re.fullmatch(size.pattern, path)}
        assert len(found) == size.count, (size.role, sorted(found))
        for path, (model, values) in found.items():
            assert model == KIT + size.model, path
            assert values["w"] == pytest.approx(size.w, abs=1e-9), path
            assert values["l"] == pytest.approx(size.l, abs=1e-9), path


def test_printed_sizes_and_runs(script):
    name, report = script
    done = subprocess.run([sys.executable, str(SIZING / f"{name}.py")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    for size in report.sizes:
        assert size.line() in done.stdout
        for run in size.runs:
            assert f"set by simulation: {run}" in done.stdout


def test_simulated_sizes_name_their_runs(script):
    _, report = script
    for size in report.sizes:
        assert bool(size.runs) == ("simulation" in size.set_by), size.role
        for run in size.runs:
            assert run.bench and run.figure and run.corner and run.record
            assert re.search(r"schematic|extracted core|not named", run.netlist), run


def test_drawn_fingers_are_the_layouts():
    text = (ROOT / "layout" / "rectifier.py").read_text()
    drawn = {(float(w), float(l), int(fingers))
             for w, l, fingers in re.findall(r"\bmos\([^,()]+,[^,()]+,\s*([\d.]+),\s*([\d.]+),\s*(\d+),", text)}
    for size in importlib.import_module("pump").size().sizes:
        if "fet" in size.model:
            assert (size.w / size.fingers, size.l, size.fingers) in drawn, size.role


# LOOKUPS
def exponential(floor=0):
    """Weak-inversion sweep with n = 1.5, above a flat leakage floor over its first points."""
    vgs = np.arange(0, 0.8, 0.02)
    density = 1e-12 * np.exp(vgs / (1.5 * lookup.thermal_voltage("tt")))
    density[:floor] = density[floor]
    return lookup.Sweep(DEVICE, "tt", 0.5, vgs, density, np.full(vgs.size, 1 / (1.5 * lookup.thermal_voltage("tt"))))


def test_lookups_on_an_exponential_sweep():
    sweep = exponential(floor=5)
    ut = lookup.thermal_voltage("tt")
    assert ut == pytest.approx(0.025865, rel=1e-3)
    assert sweep.slope_factor() == pytest.approx(1.5, rel=1e-6)
    assert sweep.vgs_at(1e-12 * math.exp(10)) == pytest.approx(10 * 1.5 * ut, abs=1e-4)
    assert sweep.density_at(0.3) == pytest.approx(1e-12 * math.exp(0.3 / (1.5 * ut)), rel=1e-4)
    with pytest.raises(lookup.TableError, match="outside"):
        sweep.vgs_at(1e-3)
    with pytest.raises(lookup.TableError, match="outside"):
        sweep.vgs_at(1.1e-12)


def test_mim_unit():
    assert lookup.mim(30, 30) == pytest.approx(1.818e-12, rel=1e-3)


# MISSING AND GARBLED TABLES
def rows(text):
    lines = text.splitlines(keepends=True)
    first = next(number for number, line in enumerate(lines) if line.startswith("tt,"))
    return lines, first


def columns(text):
    return text.replace(lookup.HEADER, "corner,l_um,vgs_v,id_a,gm_id_per_v")


def current_field(text, change):
    """The drain current of one data row, changed."""
    lines, first = rows(text)
    fields = lines[first + 20].split(",")
    fields[3] = change(fields[3])
    lines[first + 20] = ",".join(fields)
    return "".join(lines)


def word(text):
    return current_field(text, lambda _: "abc")


def short_row(text):
    lines, first = rows(text)
    lines[first + 20] = lines[first + 20].rsplit(",", 1)[0] + "\n"
    return "".join(lines)


def not_a_number(text):
    return current_field(text, lambda _: "nan")


def negative(text):
    return current_field(text, lambda value: "-" + value)


def swapped(text):
    lines, first = rows(text)
    lines[first + 20], lines[first + 21] = lines[first + 21], lines[first + 20]
    return "".join(lines)


def unknown_corner(text):
    lines, first = rows(text)
    lines[first + 20] = "xx" + lines[first + 20][2:]
    return "".join(lines)


def cut_in_a_row(text):
    return text[: len(text) // 2]


def cut_at_a_row(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[: len(lines) - 20])


def empty(text):
    return ""


GARBLINGS = [columns, word, short_row, not_a_number, negative, swapped, unknown_corner, cut_in_a_row, cut_at_a_row,
             empty]


@pytest.fixture()
def tables(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(lookup.FOLDER, folder)
    return folder


def test_committed_tables_load():
    for path in lookup.FOLDER.glob("*.csv"):
        table = lookup.load(path.stem)
        assert set(corner for corner, _ in table.sweeps) == set(lookup.CORNERS)


@pytest.mark.parametrize("garble", GARBLINGS)
def test_garbled_table_is_an_error(tables, garble):
    path = tables / f"{DEVICE}.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(lookup.TableError):
        lookup.load(DEVICE, tables)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(lookup.TableError, match="missing"):
        lookup.load(DEVICE, tmp_path)


def test_missing_sweep_is_an_error():
    table = lookup.load(DEVICE)
    with pytest.raises(lookup.TableError, match="no sweep"):
        table.sweep("tt", 0.6)
    with pytest.raises(lookup.TableError, match="no sweep"):
        table.sweep("sf", 0.5)


@pytest.mark.parametrize("name", SCRIPTS)
def test_script_fails_without_its_tables(name, tmp_path):
    done = subprocess.run([sys.executable, str(SIZING / f"{name}.py"), "--tables", str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name", SCRIPTS)
def test_script_fails_on_garbled_tables(name, tables):
    for path in tables.glob("*.csv"):
        path.write_text(word(path.read_text()))
    done = subprocess.run([sys.executable, str(SIZING / f"{name}.py"), "--tables", str(tables)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "garbled" in done.stderr
    assert done.stdout == ""
