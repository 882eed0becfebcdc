# ==============================================================================
# test_device_tables.py    tests of the device table converter
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import device_tables as tables  # noqa: E402
from device_tables import TableError  # noqa: E402

POINTS = round(tables.VGS_STOP / tables.VGS_STEP) + 1
GM_ID = 20.0
GM_GDS = 50.0
CGG = 2e-15


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def sweep_columns(device):
    """Synthetic vectors with known gm/ID, gm/gds and fT, laid out as gm_id.sp writes them."""
    _, polarity, lengths = tables.DEVICES[device]
    vgs = polarity * np.arange(POINTS) * tables.VGS_STEP
    columns = {"v-sweep": vgs}
    for index, length in enumerate(lengths):
        name = tables.instance(device, index)
        current = polarity * 1e-9 * length * np.exp(np.abs(vgs) / 0.1)
        columns[f"{name}[cgg]"] = np.full(POINTS, CGG)
        columns[f"{name}[gds]"] = np.abs(current) * GM_ID / GM_GDS
        columns[f"{name}[gm]"] = np.abs(current) * GM_ID
        columns[f"{name}[ids]"] = current
        columns[f"{name}[vth]"] = np.full(POINTS, polarity * 0.4)
    return columns


def sweep_text(columns):
    """The table as wrdata writes it with 'all', which repeats the scale at the end."""
    names = [*columns, "v-sweep"]
    data = np.column_stack([*columns.values(), columns["v-sweep"]])
    lines = [" " + " ".join(names)] + [" ".join(f"{value: .10e}" for value in row) for row in data]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Sweep reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_lv_pmos"])
def test_sweep_rows_known_answer(device):
    vgs, vectors = tables.read_sweep(sweep_text(sweep_columns(device)))
    rows = tables.sweep_rows(vgs, vectors, device)
    lengths = tables.DEVICES[device][2]
    assert len(rows) == len(lengths) * POINTS

    table = np.array(rows)
    assert np.allclose(table[:POINTS, 0], lengths[0])
    assert np.allclose(table[-1, 0], lengths[-1])
    assert np.allclose(table[:POINTS, 1], np.arange(POINTS) * tables.VGS_STEP)
    assert np.all(table[:, 2] > 0)
    assert np.allclose(table[:, 3], GM_ID)
    assert np.allclose(table[:, 4], table[:, 2] / tables.WIDTH_UM)
    assert np.allclose(table[:, 6], CGG / tables.WIDTH_UM)
    assert np.allclose(table[:, 7], GM_GDS)
    assert np.allclose(table[:, 8], GM_ID * table[:, 2] / (2 * math.pi * CGG))
    assert np.allclose(table[:, 9], 0.4)


def test_sweep_rows_zero_current():
    columns = sweep_columns("sg13_lv_nmos")
    name = tables.instance("sg13_lv_nmos", 0)
    for param in ("ids", "gm", "gds"):
        columns[f"{name}[{param}]"][:] = 0.0
    vgs, vectors = tables.read_sweep(sweep_text(columns))
    rows = np.array(tables.sweep_rows(vgs, vectors, "sg13_lv_nmos"))
    assert np.all(rows[:POINTS, 3] == 0.0)
    assert np.all(rows[:POINTS, 7] == 0.0)


def test_sweep_missing_vector():
    columns = sweep_columns("sg13_lv_nmos")
    del columns[f"{tables.instance('sg13_lv_nmos', 2)}[gm]"]
    vgs, vectors = tables.read_sweep(sweep_text(columns))
    with pytest.raises(TableError, match="no vector"):
        tables.sweep_rows(vgs, vectors, "sg13_lv_nmos")


def test_sweep_truncated_line():
    text = sweep_text(sweep_columns("sg13_hv_pmos"))
    with pytest.raises(TableError, match="the header names"):
        tables.read_sweep(text[: len(text) - 200])


def test_sweep_missing_lines():
    lines = sweep_text(sweep_columns("sg13_hv_pmos")).splitlines()
    with pytest.raises(TableError, match="sweep points"):
        tables.read_sweep("\n".join(lines[:-5]) + "\n")


@pytest.mark.parametrize("value, message", [
    ("2.0x-09", "not a number"),
    ("nan", "NaN or infinite"),
])
def test_sweep_garbled_value(value, message):
    lines = sweep_text(sweep_columns("sg13_lv_nmos")).splitlines()
    fields = lines[3].split()
    fields[2] = value
    lines[3] = " ".join(fields)
    with pytest.raises(TableError, match=message):
        tables.read_sweep("\n".join(lines) + "\n")


def test_sweep_wrong_grid():
    columns = sweep_columns("sg13_lv_nmos")
    columns["v-sweep"] = columns["v-sweep"] * 2
    with pytest.raises(TableError, match="VGS grid"):
        tables.read_sweep(sweep_text(columns))


@pytest.mark.parametrize("text", ["", "\n\n", "0.0 1.0\n0.02 2.0\n"])
def test_sweep_no_header(text):
    with pytest.raises(TableError):
        tables.read_sweep(text)


# ------------------------------------------------------------------------------
# Gate current reading
# ------------------------------------------------------------------------------

LOG = """
Circuit: * run at ff, 1.26 v, 0 c, res bcs, cap bcs, hbt bcs
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 1
ig_lvn0 = 3.1102539762e-10
ig_lvn1 = 5.3762539798e-09
ig_lvn2 = -1.8493396132e-11
ig_hvn0 = 0.0000000000e+00
Note: Simulation executed from .control section
"""


def test_gate_currents_known_answer():
    figures = tables.read_figures(LOG)
    assert tables.gate_currents(figures, "sg13_lv_nmos") == pytest.approx(
        [3.1102539762e-10, 5.3762539798e-09, 1.8493396132e-11])


def test_gate_currents_missing():
    figures = tables.read_figures(LOG)
    with pytest.raises(TableError, match="ig_hvn1, ig_hvn2"):
        tables.gate_currents(figures, "sg13_hv_nmos")


@pytest.mark.parametrize("line, message", [
    ("ig_lvp0 = 1.2e-1x", "not a number"),
    ("ig_lvp0 = nan", "is nan"),
    ("ig_lvn0 = 1e-12", "printed twice"),
])
def test_gate_log_garbled(line, message):
    with pytest.raises(TableError, match=message):
        tables.read_figures(LOG + line + "\n")


# ------------------------------------------------------------------------------
# Runs and corners
# ------------------------------------------------------------------------------

def test_runs_folder():
    output = ("gm_id tt: no line 'name = number' was printed\n"
              "Not a sign-off. Configured netlists; runs in build/tables/gm_id_tt/spec\n")
    assert tables.runs_folder(output) == "build/tables/gm_id_tt/spec"
    with pytest.raises(TableError, match="where its runs are"):
        tables.runs_folder("SIGNOFF ERROR: there is no bench gm\n")


def test_run_folder(tmp_path):
    with pytest.raises(TableError, match="found 0"):
        tables.run_folder(tmp_path, "gate_current")
    (tmp_path / "gate_current" / "ff_hot_temp_0").mkdir(parents=True)
    assert tables.run_folder(tmp_path, "gate_current").name == "ff_hot_temp_0"
    (tmp_path / "gate_current" / "tt").mkdir()
    with pytest.raises(TableError, match="found 2"):
        tables.run_folder(tmp_path, "gate_current")


def test_read_corners_through_include(tmp_path):
    limits = tmp_path / "chip.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    config = tmp_path / "devices.toml"
    config.write_text(f'include = "{limits}"\n')
    corners = tables.read_corners(config)
    assert list(corners) == ["tt"]
    assert tables.corner_words(corners["tt"]) == "tt, 27 C"

    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\n')
    with pytest.raises(TableError, match="lacks process, temp"):
        tables.read_corners(config)


def test_project_corners():
    corners = tables.read_corners(ROOT / tables.CONFIG)
    assert {*tables.TABLE_CORNERS, tables.COLD_FAST[1]} <= set(corners)


# ------------------------------------------------------------------------------
# Table writing
# ------------------------------------------------------------------------------

def test_table_text_and_write(tmp_path):
    text = tables.table_text(["generated", "units: V, A"], ["vgs", "id_a"],
                             [[0.02, 1.5e-9], [0.04, 3e-9]], ["%.3f", "%.4e"])
    assert text == "# generated\n# units: V, A\nvgs,id_a\n0.020,1.5000e-09\n0.040,3.0000e-09\n"

    path = tmp_path / "table.csv"
    path.write_text("old\n")
    tables.write_table(path, text)
    assert path.read_text() == text
    assert [entry.name for entry in tmp_path.iterdir()] == ["table.csv"]


def test_table_text_short_row():
    with pytest.raises(TableError, match="columns"):
        tables.table_text([], ["vgs", "id_a"], [[0.02]], ["%.3f", "%.4e"])
