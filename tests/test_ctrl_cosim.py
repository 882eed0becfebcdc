# ==============================================================================
# test_ctrl_cosim.py    alcap_ctrl under ngspice's d_cosim
# ==============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "scripts" / "build_cosim.sh"
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"

RST_CYCLES  = 3
FAST_CYCLES = 5
PERIOD      = 5e-6
FIRST_EDGE  = 2.5e-6      # first rising edge of the deck's d_osc
TOLERANCE   = 0.1e-6      # bridge delays and edges, far below one period


def edge(index):
    return FIRST_EDGE + index * PERIOD


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def build(folder, *cycles):
    require("iverilog")
    return subprocess.run(["bash", str(BUILD), str(folder), *map(str, cycles)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    require("ngspice")
    folder = tmp_path_factory.mktemp("cosim")
    result = build(folder, RST_CYCLES, FAST_CYCLES)
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "Error" not in log, log
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE)}


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_clock_grid(figures):
    assert figures["clock_rise"] == pytest.approx(edge(2), abs=TOLERANCE)


def test_power_up(figures):
    for name in ("rst_start", "fast_start", "tune2_start"):
        assert figures[name] > 1.1, name

    # RESET_N rises before edge 3; the sequence starts on the second edge after
    start = edge(4)
    assert figures["rst_fall1"] == pytest.approx(start + RST_CYCLES * PERIOD, abs=TOLERANCE)
    assert figures["fast_fall1"] == pytest.approx(start + (RST_CYCLES + FAST_CYCLES) * PERIOD,
                                                  abs=TOLERANCE)


def test_load(figures):
    start = edge(16)
    assert figures["rst_rise2"] == pytest.approx(start, abs=TOLERANCE)
    assert figures["rst_fall2"] == pytest.approx(start + RST_CYCLES * PERIOD, abs=TOLERANCE)
    assert figures["fast_fall2"] == pytest.approx(start + (RST_CYCLES + FAST_CYCLES) * PERIOD,
                                                  abs=TOLERANCE)
    assert figures["tune2_load"] < 0.1
    assert figures["tune1_load"] > 1.1
    assert figures["tune0_load"] > 1.1


def test_settle_held(figures):
    assert figures["rst_rise3"] == pytest.approx(edge(28), abs=TOLERANCE)
    last_request = edge(31)
    assert figures["rst_fall3"] == pytest.approx(last_request + RST_CYCLES * PERIOD,
                                                 abs=TOLERANCE)
    assert figures["fast_fall3"] == pytest.approx(
        last_request + (RST_CYCLES + FAST_CYCLES) * PERIOD, abs=TOLERANCE)


# ------------------------------------------------------------------------------
# Build script
# ------------------------------------------------------------------------------

def test_build_defaults(tmp_path):
    result = build(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "alcap_ctrl.vvp").is_file()


def test_build_refuses_bad_counts(tmp_path):
    result = build(tmp_path, "three", 5)
    assert result.returncode != 0
    assert "'three' is not a cycle count" in result.stderr
    assert not (tmp_path / "alcap_ctrl.vvp").exists()
