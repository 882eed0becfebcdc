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
    codes, corners, corner_hz = plots.read_hp_record(CASES / "hp_codes.csv")
    assert codes.tolist() == [0, 4, 7] * 3
    assert corners == ["tt"] * 3 + ["ss_cold"] * 3 + ["ff_hot"] * 3
    assert corner_hz.tolist() == [0.2, 1.0, 3.0, 0.15, 0.8, 2.5, 0.25, 1.2, 3.5]


def test_thd_record():
    amplitude, thd, corners = plots.read_thd_record(CASES / "thd_sweep.csv")
    assert amplitude.tolist() == [1, 3, 6] * 3
    assert thd.tolist() == [0.05, 0.2, 0.9, 0.002, 0.03, 5.7, 0.04, 0.13, 3.5]
    assert corners[3:6] == ["ss_cold"] * 3


def test_record_line_numbers_count_the_generator_line(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text((CASES / "thd_sweep.csv").read_text().replace("0.9191,5.7", "0.9191,x"))
    with pytest.raises(MeasureError, match=r"record.csv:8: thd_pct 'x'"):
        plots.read_thd_record(path)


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


def edited(name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("corner,code,", "corner,tune,", "no column code"),
    ("# generated by `make records-hp_codes`", "# written by hand", "no '# generated by' line"),
    ("tt,000", "# ss_cold: failed, no operating point\ntt,000", "failed corner .ss_cold: failed"),
    ("tt,111,0.2410,1.778e-13,3.0", "tt,111,0.2410,1.778e-13", "4 fields"),
    ("tt,111", "tt,9", "outside 0 to 7"),
    ("tt,111", "tt,100", "code 100 given twice at tt"),
    ("1.495e-13,2.5", "1.495e-13,fast", "hp_hz 'fast' is not a number"),
    ("1.495e-13,2.5", "1.495e-13,-2", "not a finite positive"),
    ("ff_hot,000", "ff_hott,000", "corner 'ff_hott'"),
])
def test_garbled_hp_record(tmp_path, old, new, message):
    path = tmp_path / "record.csv"
    path.write_text(edited("hp_codes.csv", old, new))
    with pytest.raises(MeasureError, match=message):
        plots.read_hp_record(path)


@pytest.mark.parametrize("text, message", [
    ("", "no '# generated by' line"),
    ("# generated by `make records-thd_sweep`\n", "no header"),
    ("# generated by `make records-thd_sweep`\ncorner,input_mvpp,thd_pct\ntt,1,0.1\n", "1 data rows"),
    ("# generated by `make records-thd_sweep`\namplitude_mvpp,thd_pct\n1,0.05\n3,0.2\n",
     "no column corner, input_mvpp"),
])
def test_short_thd_record(tmp_path, text, message):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.read_thd_record(path)


@pytest.mark.parametrize("old, new, message", [
    ("0.6896,0.13", "0.6896,failed: no settled level", "thd_pct 'failed: no settled level'"),
    ("0.6896,0.13", "0.6896,-0.13", "not a finite positive"),
    ("0.6896,0.13", "0.6896,nan", "not a finite positive"),
    ("tt,6,", "tt,,", "input_mvpp '' is not a number"),
])
def test_garbled_thd_record(tmp_path, old, new, message):
    path = tmp_path / "record.csv"
    path.write_text(edited("thd_sweep.csv", old, new))
    with pytest.raises(MeasureError, match=message):
        plots.read_thd_record(path)


def test_record_without_a_corner(tmp_path):
    text = "".join(line + "\n" for line in (CASES / "thd_sweep.csv").read_text().splitlines()
                   if not line.startswith("ss_cold"))
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match="no rows at ss_cold"):
        plots.read_thd_record(path)


def test_missing_record_names_the_target(tmp_path):
    with pytest.raises(MeasureError, match="no such file; make it with `make records-thd_sweep`"):
        plots.read_thd_record(tmp_path / "absent.csv")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments(runs, out, *more):
    return ["--runs", str(runs), "--out", str(out), "--hp-record", str(CASES / "hp_codes.csv"),
            "--thd-record", str(CASES / "thd_sweep.csv"), *more]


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
