# ==============================================================================
# test_caps.py    tests of the capacitor reader and caps.py
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402
from alcap.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "caps.py"


def mim(width_um, length_um):
    return 1.5e-15 * width_um * length_um + 40e-18 * 2 * (width_um + length_um)


# known capacitors of caps_lpf.spice, in farads
SAMPLING   = 2 * mim(9.13, 9.13)
INTEGRATOR = 4 * mim(20, 10.5)
DECOUPLING = mim(5, 5)
AMPLIFIER  = mim(9.13, 9.13)


def run_caps(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def test_read_capacitors():
    instances = measure.read_capacitors(CASES / "caps_lpf.spice")
    assert [item.name for item in instances] == ["xc1", "xc2", "xc3", "xc4", "xc1"]
    assert [item.subckt for item in instances] == ["lpf_sc"] * 4 + ["amp"]
    assert (instances[1].plus, instances[1].minus) == ("mid", "in")
    assert instances[1].width_um == pytest.approx(9.13)
    assert instances[2].length_um == pytest.approx(10.5)
    assert instances[2].multiplier == 4
    assert instances[2].capacitance == pytest.approx(INTEGRATOR, rel=1e-12)


def test_group_capacitors():
    groups = measure.group_capacitors(measure.read_capacitors(CASES / "caps_lpf.spice"))
    found = {(group.subckt, group.plus, group.minus): (len(group.instances), group.capacitance)
             for group in groups}
    assert set(found) == {("lpf_sc", "in", "mid"), ("lpf_sc", "out", "mid"),
                          ("lpf_sc", "vdd", "vss"), ("amp", "in", "mid")}
    assert found[("lpf_sc", "in", "mid")][0] == 2
    assert found[("lpf_sc", "in", "mid")][1] == pytest.approx(SAMPLING, rel=1e-12)
    assert found[("lpf_sc", "out", "mid")][1] == pytest.approx(INTEGRATOR, rel=1e-12)
    assert found[("lpf_sc", "vdd", "vss")][1] == pytest.approx(DECOUPLING, rel=1e-12)
    assert found[("amp", "in", "mid")][1] == pytest.approx(AMPLIFIER, rel=1e-12)
    assert measure.capacitance_ratio(groups) == pytest.approx(INTEGRATOR / DECOUPLING, rel=1e-12)
    assert measure.capacitance_ratio(groups[::-1]) == pytest.approx(INTEGRATOR / DECOUPLING,
                                                                    rel=1e-12)


def test_top_level_and_control(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("title line\n"
                    "XC1 a b cap_cmim w=10u l=10u m=2\n"
                    ".control\n"
                    "XC9 a b cap_cmim w=1u l=1u\n"
                    ".endc\n"
                    "XC2 b c cap_cmim w=5u l=20u\n"
                    ".end\n"
                    "XC3 b c cap_cmim w=1u l=1u\n")
    groups = measure.group_capacitors(measure.read_capacitors(path))
    assert [(group.subckt, group.plus, group.capacitance) for group in groups] == [
        ("(top)", "a", pytest.approx(2 * mim(10, 10))), ("(top)", "b", pytest.approx(mim(5, 20)))]


@pytest.mark.parametrize("line, message", [
    ("XC2 b c cap_cmim w={unit} l=5u", "cannot read"),
    ("XC2 b c cap_cmim w = { 2 * unit } l=5u", "cannot read"),
    ("XC2 b c cap_cmim w=5x l=5u", "cannot read"),
    ("XC2 b c cap_cmim l=5u", "no w="),
    ("XC2 b c cap_cmim w=5u", "no l="),
    ("XC2 b c cap_cmim w=0 l=5u", "not positive"),
    ("XC2 b c cap_cmim w=5u l=5u m=-1", "not positive"),
    ("XC2 b c d cap_cmim w=5u l=5u", "two nets"),
])
def test_unreadable_instance(tmp_path, line, message):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt lpf_sc a b c\nXC1 a b cap_cmim w=5u l=5u\n{line}\n.ends\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_capacitors(path)


def test_reader_faults(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_capacitors(tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("\n \n")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_capacitors(tmp_path / "empty.spice")
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_capacitors(CASES / "caps_expression.spice")
    single = measure.group_capacitors(measure.read_capacitors(CASES / "caps_single.spice"))
    assert len(single) == 1 and len(single[0].instances) == 2
    with pytest.raises(MeasureError, match="at least 2"):
        measure.capacitance_ratio(single)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_caps_command_argument():
    result = run_caps(str(CASES / "caps_lpf.spice"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"max_ratio": [pytest.approx(INTEGRATOR / DECOUPLING,
                                                                  rel=1e-5)]}
    rows = [line.split() for line in result.stdout.splitlines()[1:-1]]
    assert len(rows) == 4
    table = {tuple(row[:3]): (int(row[3]), float(row[4])) for row in rows}
    assert table[("lpf_sc", "in", "mid")] == (2, pytest.approx(SAMPLING * 1e15, abs=1e-4))
    assert table[("lpf_sc", "out", "mid")] == (1, pytest.approx(INTEGRATOR * 1e15, abs=1e-4))
    assert table[("amp", "in", "mid")] == (1, pytest.approx(AMPLIFIER * 1e15, abs=1e-4))


def test_caps_command_environment():
    result = run_caps(netlist=CASES / "caps_lpf.spice")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["max_ratio"] == [pytest.approx(INTEGRATOR / DECOUPLING,
                                                                 rel=1e-5)]


@pytest.mark.parametrize("name, text, message", [
    ("absent.spice", None, "no such file"),
    ("empty.spice", "", "empty"),
    ("comments.spice", "* only a comment\n.end\n", "0 capacitor"),
    ("expression.spice", (CASES / "caps_expression.spice").read_text(), "cannot read"),
    ("single.spice", (CASES / "caps_single.spice").read_text(), "1 capacitor"),
])
def test_caps_command_faults(tmp_path, name, text, message):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    for result in (run_caps(str(path)), run_caps(netlist=path)):
        assert result.returncode != 0
        assert "caps:" in result.stderr and message in result.stderr
        assert figures(result.stdout) == {}


def test_caps_command_no_netlist():
    result = run_caps()
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
