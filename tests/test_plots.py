# ==============================================================================
# test_plots.py    tests of the datasheet plot script
# ==============================================================================

import importlib.util
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT))
from alcap.measure import MeasureError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

LARGEST_PNG = 80 * 1024


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def place(runs, bench, corner, name, source=None, text=None):
    folder = runs / f"{bench}-{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    if text is None:
        shutil.copy(source or CASES / name, folder / name)
    else:
        (folder / name).write_text(text)
    return folder / name


def lowpass_text(corner_hz):
    """Tones of the lpf bench at the source and through a first-order low-pass at COL."""
    time = np.arange(0, 2.5e-3 + 1e-9, 5e-6)
    source = np.zeros_like(time)
    column = np.zeros_like(time)
    for tone in plots.LPF_TONES_HZ:
        gain = 1 / math.sqrt(1 + (tone / corner_hz) ** 2)
        phase = -math.atan(tone / corner_hz)
        source += 1e-4 * np.sin(2 * np.pi * tone * time)
        column += 1e-2 * gain * np.sin(2 * np.pi * tone * time + phase)
    lines = [" time v(vsrc) v(col)"]
    lines += [f" {t:.9e} {s:.9e} {c + 0.75:.9e}" for t, s, c in zip(time, source, column)]
    return "\n".join(lines) + "\n"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    for corner in plots.CORNERS:
        place(folder, "ac", corner, "ac.txt")
        place(folder, "ac", corner, "ac_phase.txt")
        place(folder, "noise", corner, "noise_density.txt")
    place(folder, "settle", "tt", "settle.txt")
    place(folder, "lpf", "tt", "lpf.txt", text=lowpass_text(7500))
    return folder


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_ac_gain_and_phase(runs):
    frequency, gain, phase = plots.read_ac(runs, "tt")
    assert frequency.tolist() == [1e-2, 1, 1e3, 1e6]
    assert gain == pytest.approx([0, 40 - 10 * math.log10(2), 40, 20], abs=1e-6)
    assert phase == pytest.approx([-90, -135, -180, -270], abs=1e-6)


def test_noise_is_referred_by_the_gain_at_1_khz(runs):
    # The case's gain is 50 at 10 Hz and 100 elsewhere, so only the 1 kHz gain
    # gives 1 uV/rtHz at 10 Hz.
    frequency, density = plots.read_noise(runs, "tt")
    assert frequency.tolist() == [10, 100, 1e3, 1e4]
    assert density == pytest.approx([1e-6, 3e-7, 1e-7, 8e-8], rel=1e-9)


def test_lowpass_corner_of_a_first_order_filter(runs):
    tones, relative, corner = plots.read_lowpass(runs, "tt")
    expected = 7500 * math.sqrt(10 ** 0.3 * (1 + (1000 / 7500) ** 2) - 1)
    assert corner == pytest.approx(expected, rel=0.01)
    assert relative[0] == pytest.approx(0, abs=1e-9)
    assert relative[-1] < relative[1] < 0


def test_settle_offset_is_t_less_vt(runs):
    time, output, offset = plots.read_settle(runs, "tt")
    assert time.tolist() == [0, 1e-3, 2e-3]
    assert output.tolist() == [0, 0.6, 0.59]
    assert offset == pytest.approx([0, 0, -0.002], abs=1e-12)


def test_hp_record_codes_in_bits():
    codes, corners, corner_hz = plots.read_hp_record(CASES / "hp_corner_code.csv")
    assert codes.tolist() == [0, 4, 7, 0, 4, 7]
    assert corners == ["tt"] * 3 + ["ff_hot"] * 3
    assert corner_hz[1] == 1.0


def test_thd_record():
    amplitude, thd, corners = plots.read_thd_record(CASES / "thd_amplitude.csv")
    assert amplitude.tolist() == [1, 3, 6]
    assert thd.tolist() == [0.05, 0.2, 0.9]


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_run_names_the_command(tmp_path):
    with pytest.raises(MeasureError, match="signoff sim signoff/alcap.toml ac --corner ss_cold"):
        plots.read_ac(tmp_path, "ss_cold")


@pytest.mark.parametrize("text, message", [
    ("", "0 data rows"),
    (" 1 2 1 3\n 2 4 2 x\n", "non-numeric"),
    (" 1 2 1 3\n 2 4 2\n", "3 fields"),
    (" 1 2 1 3\n 2 4 3 5\n", "scale of inoise_spectrum differs"),
    (" 2 2 2 3\n 1 4 1 5\n", "not increasing"),
    (" 1 2 1 nan\n 2 4 2 5\n", "NaN"),
])
def test_garbled_noise_density(tmp_path, text, message):
    place(tmp_path, "noise", "tt", "noise_density.txt", text=text)
    with pytest.raises(MeasureError, match=message):
        plots.read_noise(tmp_path, "tt")


def test_ac_sweeps_must_agree(runs):
    text = (CASES / "ac_phase.txt").read_text().replace("1.0000000000e+06", "2.0000000000e+06")
    place(runs, "ac", "ff_hot", "ac_phase.txt", text=text)
    with pytest.raises(MeasureError, match="different sweeps"):
        plots.read_ac(runs, "ff_hot")


def test_lowpass_without_tones_fails(runs):
    text = " time v(vsrc) v(col)\n" + "".join(f" {t:.6e} 0 0.75\n" for t in np.arange(0, 2.5e-3 + 1e-9, 5e-6))
    place(runs, "lpf", "tt", "lpf.txt", text=text)
    with pytest.raises(MeasureError, match="tone is missing"):
        plots.read_lowpass(runs, "tt")


@pytest.mark.parametrize("text, message", [
    ("code,hp_hz\n100,1\n101,2\n", "no column corner"),
    ("code,corner,hp_hz\n100,tt,1\n", "1 data rows"),
    ("code,corner,hp_hz\n100,tt,1\n101,tt\n", "2 fields"),
    ("code,corner,hp_hz\n100,tt,1\n9,tt,2\n", "outside 0 to 7"),
    ("code,corner,hp_hz\n100,tt,1\n101,tt,fast\n", "not a number"),
    ("code,corner,hp_hz\n100,tt,1\n101,tt,-2\n", "not a finite positive"),
])
def test_garbled_hp_record(tmp_path, text, message):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.read_hp_record(path)


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        plots.read_thd_record(tmp_path / "absent.csv")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments(runs, out, *more):
    return ["--runs", str(runs), "--out", str(out), "--hp-record", str(CASES / "hp_corner_code.csv"),
            "--thd-record", str(CASES / "thd_amplitude.csv"), *more]


def test_every_plot_is_made_and_small(runs, tmp_path):
    out = tmp_path / "out"
    assert plots.main(arguments(runs, out)) == 0
    made = sorted(path.name for path in out.glob("*.png"))
    assert made == sorted(["blocks.png", "gain_phase.png", "noise_density.png", "lowpass.png",
                           "settle.png", "hp_code.png", "thd_amplitude.png"])
    assert all(path.stat().st_size < LARGEST_PNG for path in out.glob("*.png"))


def test_absent_record_fails_unless_left_out(runs, tmp_path, capsys):
    out = tmp_path / "out"
    absent = ["--thd-record", str(tmp_path / "absent.csv")]
    assert plots.main(arguments(runs, out) + absent) == 1
    assert "thd_amplitude" in capsys.readouterr().err
    assert plots.main(arguments(runs, out, "--only", "gain", "hp_code") + absent) == 0


def test_missing_run_fails_the_command(runs, tmp_path, capsys):
    (runs / "settle-tt" / "spec" / "settle" / "tt" / "settle.txt").unlink()
    assert plots.main(arguments(runs, tmp_path / "out", "--only", "settle", "noise")) == 1
    error = capsys.readouterr().err
    assert "settle.txt: no such file" in error and "failed settle" in error
