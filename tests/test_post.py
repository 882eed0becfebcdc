# ==============================================================================
# test_post.py    tests of the sign-off post scripts
# ==============================================================================

import functools
import io
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy import integrate

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
CASES = ROOT / "tests" / "cases"

TONES = (1000, 6000, 6500, 7000, 7500, 8000, 8500, 9000)

# C6 of two 10 um units with 4 fF on A, C7 of six with 6 fF
NETLIST    = CASES / "noise_lpf.spice"
UNIT       = 1.5e-15 * 100 + 40e-18 * 40
NOISE_POLE = (6 * UNIT + 6e-15) / (8 * UNIT + 10e-15)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def ragged_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def table_text(columns):
    names = list(columns)
    buffer = io.StringIO()
    buffer.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
    np.savetxt(buffer, np.column_stack([columns[name] for name in names]), fmt="% .9e")
    return buffer.getvalue()


def run_post(script, folder, *arguments, drop=(), **settings):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_NETLIST=str(NETLIST))
    environment.update(settings)
    for name in drop:
        environment.pop(name, None)
    return subprocess.run([sys.executable, str(POST / script), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def single_figures(result):
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert all(len(values) == 1 for values in found.values()), result.stdout
    return {name: values[0] for name, values in found.items()}


def assert_failed(result, script):
    assert result.returncode != 0
    assert result.stderr.strip().startswith(script.replace(".py", ":")) or \
        "usage:" in result.stderr, result.stderr
    assert figures(result.stdout) == {}


def bisect(function, target, below, above):
    # geometric bisection of a response that rises from below to above
    for _ in range(200):
        middle = math.sqrt(below * above)
        below, above = (middle, above) if function(middle) < target else (below, middle)
    return below


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def band_pass(frequency, high=2.2, low=80e3, gain=100.0):
    return gain * (frequency / high) / np.sqrt(1 + (frequency / high) ** 2) \
        / np.sqrt(1 + (frequency / low) ** 2)


@functools.lru_cache(maxsize=None)
def ac_text(flat=False, start=-2):
    frequency = 10 ** np.arange(start, 6 + 1e-9, 0.05)
    magnitude = np.full(frequency.size, 100.0) if flat else band_pass(frequency)
    return table_text({"frequency": frequency, "mag(v(xdut.out))": magnitude,
                       "db(v(xdut.out))": 20 * np.log10(magnitude)})


def low_pass(frequency, pole):
    return 0.9 / (1 + 1j * frequency / pole)


@functools.lru_cache(maxsize=None)
def lpf_text(pole=7300.0, stop=3e-3):
    time = ragged_time(stop, 1e-6)
    rng = np.random.default_rng(5)
    source = np.zeros(time.size)
    column = 0.6 + 0.02 * time - 90 * time ** 2
    for index, tone in enumerate(TONES):
        amplitude = 1e-4 * (1 + 0.04 * index)
        phase = rng.uniform(-np.pi, np.pi)
        response = low_pass(tone, pole) if pole else 0.9
        source += amplitude * np.sin(2 * np.pi * tone * time + phase)
        column += amplitude * abs(response) * np.sin(2 * np.pi * tone * time + phase
                                                     + np.angle(response))
    return table_text({"time": time, "v(vsrc)": source, "v(col)": column})


def thd_column(time):
    omega = 2 * np.pi * 2e3
    return (0.6 + 9.0 * time - 4500 * time ** 2 + 0.2 * np.sin(omega * time)
            + 0.2 * 0.005 * np.sin(2 * omega * time + 0.7)
            + 0.2 * 0.003 * np.sin(3 * omega * time - 1.9))


@functools.lru_cache(maxsize=None)
def thd_text(stop=4e-3, dead=False):
    time = ragged_time(stop, 0.5e-6)
    column = np.full(time.size, 0.6) if dead else thd_column(time)

    # Extra distortion before the last 2 ms tells a wrongly placed window.
    column += np.where(time < stop - 2.1e-3, 0.01 * np.sin(2 * np.pi * 10e3 * time), 0.0)
    output = 0.6 - 5.0 * time + 1000 * time ** 2 + 0.25 * np.sin(2 * np.pi * 2e3 * time - 0.3)
    filtered = 0.3 + 0.15 * np.sin(2 * np.pi * 2e3 * time) - 4.0 * time

    # The cascodes' nodes are still, except for a dip of FOUT and POUT before
    # the window, which a window in the wrong place would catch.
    early = np.where(time < stop - 2.1e-3, 0.3, 0.0)
    fout = np.full(time.size, 0.2) + early
    pout = np.full(time.size, 1.0) - early
    return table_text({"time": time, "v(col)": column, "v(xdut.out)": output, "v(xdut.f)": filtered,
                       "v(xdut.xcore.xota_fout)": fout, "v(xdut.xcore.xota_pout)": pout})


CLOCK_RISE = 10e-9
CLOCK_HIGH = 2.49e-6
CLOCK_LOAD = 10e3
GAIN_DB    = 40.0


def clock_wave(time, stop):
    corners, levels = [], []
    for begin in np.arange(0, stop, 5e-6):
        corners += [begin, begin + CLOCK_RISE, begin + CLOCK_RISE + CLOCK_HIGH,
                    begin + 2 * CLOCK_RISE + CLOCK_HIGH]
        levels += [0, 1, 1, 0]
    return np.interp(time, corners + [stop], levels + [0])


@functools.lru_cache(maxsize=None)
def channel_text(stop=3e-3, vdd=1.2):
    period = np.concatenate((np.linspace(0, CLOCK_RISE, 11),
                             np.linspace(CLOCK_RISE, CLOCK_RISE + CLOCK_HIGH, 6)[1:],
                             CLOCK_RISE + CLOCK_HIGH + np.linspace(0, CLOCK_RISE, 11)[1:],
                             np.linspace(2 * CLOCK_RISE + CLOCK_HIGH, 5e-6, 6)[1:-1]))
    time = (np.arange(0, stop, 5e-6)[:, None] + period[None, :]).ravel()
    time = np.append(time[time < stop], stop)
    clock = clock_wave(time, stop)
    omega = 2 * np.pi * 1e3
    source = 0.5e-3 * np.sin(omega * time)
    column = (0.6 + 0.05 * time - 8 * time ** 2 + 0.2e-3 * clock
              + 0.5e-3 * 10 ** (GAIN_DB / 20) * np.sin(omega * time - 0.8))
    return table_text({"time": time, "v(vsrc)": source, "v(col)": column,
                       "i(vdd)": -(12e-6 + 3e-6 * clock),
                       "v(clkin)": vdd * clock, "i(vclk)": -vdd * clock / CLOCK_LOAD})


def channel_idd_ua(vdd, divide_by):
    high = (CLOCK_HIGH + CLOCK_RISE) / 5e-6
    supply = 12e-6 + 3e-6 * high
    power = vdd ** 2 / CLOCK_LOAD * (CLOCK_HIGH + 2 * CLOCK_RISE / 3) / 5e-6
    return 1e6 * (supply + power / divide_by)


def noise_gain(frequency):
    return 100 * (frequency / 1e3) ** 0.1


@functools.lru_cache(maxsize=None)
def noise_text(stop=10e6):
    frequency = 10 ** np.arange(1, math.log10(stop) + 1e-9, 0.02)
    output = np.full(frequency.size, math.sqrt(2e-15))
    return table_text({"frequency": frequency, "onoise_spectrum": output,
                       "inoise_spectrum": output / noise_gain(frequency)})


def sampled_power(frequency):
    angle = 2 * np.pi * frequency / 200e3
    return (1 - NOISE_POLE) ** 2 / (1 - 2 * NOISE_POLE * np.cos(angle) + NOISE_POLE ** 2) \
        * np.sinc(frequency / 200e3) ** 2


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ac_post(tmp_path):
    (tmp_path / "ac.txt").write_text(ac_text())
    found = single_figures(run_post("ac_post.py", tmp_path))
    target = band_pass(1000.0) * 10 ** (-3 / 20)
    expected = bisect(band_pass, target, 0.01, 1000.0)
    assert set(found) == {"hp_hz"}
    assert found["hp_hz"] == pytest.approx(expected, rel=0.01)


def test_ac_post_ngspice_sweep(tmp_path):
    # the case's sweep names its node out; the bench probes the channel's xdut.out
    text = (CASES / "ac_bandpass.txt").read_text()
    (tmp_path / "ac.txt").write_text(text.replace("v(out)", "v(xdut.out)"))
    found = single_figures(run_post("ac_post.py", tmp_path))
    response = functools.partial(band_pass, high=2.0, low=1e5, gain=1.0)
    expected = bisect(response, response(1000.0) * 10 ** (-3 / 20), 0.01, 1000.0)
    assert found["hp_hz"] == pytest.approx(expected, rel=0.01)


def test_lpf_post(tmp_path):
    pole = 7300.0
    (tmp_path / "lpf.txt").write_text(lpf_text(pole))
    found = single_figures(run_post("lpf_post.py", tmp_path))
    assert set(found) == {"corner_hz"}

    # the exact first-order corner, and its interpolation between 7 and 7.5 kHz
    reference = abs(low_pass(1000, pole))
    exact = bisect(lambda f: -abs(low_pass(f, pole)), -reference * 10 ** (-3 / 20), 1e3, 1e5)
    levels = [20 * math.log10(abs(low_pass(f, pole)) / reference) for f in (7000, 7500)]
    step = (-3 - levels[0]) / (levels[1] - levels[0])
    interpolated = 7000 * (7500 / 7000) ** step
    assert found["corner_hz"] == pytest.approx(exact, rel=0.01)
    assert found["corner_hz"] == pytest.approx(interpolated, rel=2e-3)


def test_thd_post(tmp_path):
    (tmp_path / "thd.txt").write_text(thd_text())
    found = single_figures(run_post("thd_post.py", tmp_path))
    assert set(found) == {"thd_pct", "out_swing_mvpp", "out_trend_mv", "out_high_v", "out_low_v",
                          "f_high_v", "f_low_v", "col_high_v", "col_low_v", "out_floor_v",
                          "out_ceiling_v", "nmos_cascode_margin_mv", "pmos_cascode_margin_mv"}
    assert found["thd_pct"] == pytest.approx(0.5831, abs=0.02)
    assert found["out_swing_mvpp"] == pytest.approx(500.0, rel=1e-3)

    # out drifts as -5 t + 1000 t^2 over the last 2 ms, from 2 ms to 4 ms
    expected = 1e3 * (-5.0 * 2e-3 + 1000 * (16e-6 - 4e-6))
    assert found["out_trend_mv"] == pytest.approx(expected, abs=0.01)

    # F falls by 8 mV over the window, so its peak comes early and its trough late
    assert found["f_high_v"] == pytest.approx(0.3 + 0.15 - 4.0 * 2.125e-3, abs=1e-3)
    assert found["f_low_v"] == pytest.approx(0.3 - 0.15 - 4.0 * 3.875e-3, abs=1e-3)
    assert found["out_high_v"] > found["out_low_v"] + 0.49
    peak = 2.125e-3
    assert found["col_high_v"] == pytest.approx(0.6 + 9.0 * peak - 4500 * peak ** 2 + 0.2, abs=3e-3)


# OUT's trough in the window is 0.3437602 V at 2.399 ms and its peak 0.8450699 V
# at 3.649 ms; VDS,sat is 4.4 kT/q, 0.1138057 V at 27 C and 0.1301097 V at 70 C.
@pytest.mark.parametrize("settings, arguments, vdsat", [
    ({}, (), 0.1138057),
    ({"SIGNOFF_TEMP": "70"}, (), 0.1301097),
    ({"SIGNOFF_TEMP": "0"}, ("--temp", "70"), 0.1301097),
])
def test_thd_post_headroom(tmp_path, settings, arguments, vdsat):
    (tmp_path / "thd.txt").write_text(thd_text())
    found = single_figures(run_post("thd_post.py", tmp_path, *arguments, **settings))
    assert found["out_low_v"] == pytest.approx(0.3437602, abs=1e-5)
    assert found["out_high_v"] == pytest.approx(0.8450699, abs=1e-5)
    assert found["out_floor_v"] == pytest.approx(0.2 + vdsat, abs=1e-6)
    assert found["out_ceiling_v"] == pytest.approx(1.0 - vdsat, abs=1e-6)
    assert found["nmos_cascode_margin_mv"] == pytest.approx(1e3 * (0.3437602 - 0.2 - vdsat), abs=0.01)
    assert found["pmos_cascode_margin_mv"] == pytest.approx(1e3 * (1.0 - vdsat - 0.8450699), abs=0.01)


@pytest.mark.parametrize("settings, arguments, drop", [
    ({}, (), ["SIGNOFF_TEMP"]),
    ({"SIGNOFF_TEMP": ""}, (), []),
    ({"SIGNOFF_TEMP": "hot"}, (), []),
    ({"SIGNOFF_TEMP": "-300"}, (), []),
    ({}, ("--temp", "nan"), []),
])
def test_thd_post_temperature_faults(tmp_path, settings, arguments, drop):
    (tmp_path / "thd.txt").write_text(thd_text())
    result = run_post("thd_post.py", tmp_path, *arguments, drop=drop, **settings)
    assert_failed(result, "thd_post.py")
    assert "temp" in result.stderr.lower()


def test_thd_post_without_cascode_nodes(tmp_path):
    lines = thd_text().splitlines(keepends=True)
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(xdut.xcore.xota_pout)"]
    text = "".join(" " + " ".join(line.split()[index] for index in keep) + "\n" for line in lines)
    (tmp_path / "thd.txt").write_text(text)
    result = run_post("thd_post.py", tmp_path)
    assert_failed(result, "thd_post.py")
    assert "v(xdut.xcore.xota_pout)" in result.stderr


@pytest.mark.parametrize("settings, arguments, divide_by", [
    ({}, (), 1.2),
    ({"SIGNOFF_VDD": "1.26"}, ("--vdd", "1.2"), 1.2),
    ({}, ("--vdd", "1.0"), 1.0),
])
def test_channel_post(tmp_path, settings, arguments, divide_by):
    (tmp_path / "channel.txt").write_text(channel_text())
    found = single_figures(run_post("channel_post.py", tmp_path, *arguments, **settings))
    assert set(found) == {"gain_db", "idd_ua"}
    assert found["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert found["idd_ua"] == pytest.approx(channel_idd_ua(1.2, divide_by), rel=1e-4)


def test_noise_post(tmp_path):
    # white at OUT to 10 MHz, so every band frequency has 100 aliases
    (tmp_path / "noise_wide.txt").write_text(noise_text())
    result = run_post("noise_post.py", tmp_path)
    found = single_figures(result)
    assert set(found) == {"noise_col_uvrms"}
    power, _ = integrate.quad(lambda f: 100 * 2e-15 * sampled_power(f), 10, 10e3, limit=200)
    expected = 1e6 * math.sqrt(power / sampled_power(1e3)) / noise_gain(1e3)
    assert found["noise_col_uvrms"] == pytest.approx(expected, rel=1e-3)
    assert "note: noise at COL is an estimate from .noise" in result.stdout


@pytest.mark.parametrize("settings, drop, text, message", [
    ({}, ["SIGNOFF_NETLIST"], noise_text, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_NETLIST": str(CASES / "caps_single.spice")}, [], noise_text,
     "no subcircuit alcap_lpf"),
    ({}, [], lambda: noise_text(stop=1e5), "short of the first alias"),
])
def test_noise_post_faults(tmp_path, settings, drop, text, message):
    (tmp_path / "noise_wide.txt").write_text(text())
    result = run_post("noise_post.py", tmp_path, drop=drop, **settings)
    assert_failed(result, "noise_post.py")
    assert message in result.stderr


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

RECORDS = {
    "ac_post.py":      ("ac.txt",      ac_text),
    "lpf_post.py":     ("lpf.txt",     lpf_text),
    "thd_post.py":     ("thd.txt",     thd_text),
    "channel_post.py": ("channel.txt", channel_text),
    "noise_post.py":   ("noise_wide.txt", noise_text),
}


def corrupt(text, fault):
    lines = text.splitlines(keepends=True)
    fields = lines[10].split()
    if fault == "garbled":
        lines[10] = " ".join([fields[0], "1.2.3"] + fields[2:]) + "\n"
    elif fault == "nan":
        lines[10] = " ".join([fields[0], "nan"] + fields[2:]) + "\n"
    elif fault == "short row":
        lines[10] = " ".join(fields[:-1]) + "\n"
    elif fault == "renamed":
        names = lines[0].split()
        lines[0] = " " + " ".join([names[0], names[1] + "x"] + names[2:]) + "\n"
    elif fault == "no header":
        lines = lines[1:]
    elif fault == "truncated":
        # a transient to 2 ms, or a sweep of one point
        keep = [line for line in lines[1:] if float(line.split()[0]) <= 2e-3]
        lines = lines[:1] + (keep if lines[0].split()[0] == "time" else lines[1:2])
    return "".join(lines)


@pytest.mark.parametrize("script", sorted(RECORDS))
@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "nan", "short row",
                                   "renamed", "no header", "truncated"])
def test_post_faults(tmp_path, script, fault):
    name, source = RECORDS[script]
    if fault == "empty":
        (tmp_path / name).write_text("")
    elif fault != "missing":
        (tmp_path / name).write_text(corrupt(source(), fault))
    assert_failed(run_post(script, tmp_path), script)


@pytest.mark.parametrize("script", sorted(RECORDS))
def test_post_no_run_folder(tmp_path, script):
    name, source = RECORDS[script]
    (tmp_path / name).write_text(source())
    assert_failed(run_post(script, tmp_path, drop=["SIGNOFF_DIR"]), script)
    assert_failed(run_post(script, tmp_path / "absent"), script)


@pytest.mark.parametrize("script, text, arguments, message", [
    ("ac_post.py", lambda: ac_text(flat=True), (), "never falls"),
    ("ac_post.py", lambda: ac_text(start=3.5), (), "outside the sweep"),
    ("lpf_post.py", lambda: lpf_text(pole=0), (), "never falls"),
    ("lpf_post.py", lambda: lpf_text(pole=2000.0), (), "below the tone grid"),
    ("lpf_post.py", lambda: lpf_text(stop=2.9e-3), (), "does not lie within"),
    ("lpf_post.py", lpf_text, ("--window", "1e-3"), "periods of 1000 Hz"),
    ("thd_post.py", lambda: thd_text(stop=2.9e-3), (), "too short"),
    ("thd_post.py", lambda: thd_text(dead=True), (), "no fundamental"),
    ("thd_post.py", thd_text, ("--window", "0.9e-3"), "periods of 2000 Hz"),
    ("channel_post.py", lambda: channel_text(stop=2.5e-3), (), "does not lie within"),
    ("channel_post.py", channel_text, ("--window", "1.5e-3"), "periods of 1000 Hz"),
])
def test_post_measurement_faults(tmp_path, script, text, arguments, message):
    name, _ = RECORDS[script]
    (tmp_path / name).write_text(text())
    result = run_post(script, tmp_path, *arguments)
    assert_failed(result, script)
    assert message in result.stderr


@pytest.mark.parametrize("settings, arguments, drop", [
    ({}, (), ["SIGNOFF_VDD"]),
    ({"SIGNOFF_VDD": "1.2V"}, (), []),
    ({"SIGNOFF_VDD": "nan"}, (), []),
    ({"SIGNOFF_VDD": ""}, (), []),
    ({}, ("--vdd", "0"), []),
    ({}, ("--vdd", "high"), []),
])
def test_channel_post_vdd_faults(tmp_path, settings, arguments, drop):
    (tmp_path / "channel.txt").write_text(channel_text())
    result = run_post("channel_post.py", tmp_path, *arguments, drop=drop, **settings)
    assert_failed(result, "channel_post.py")
    assert "vdd" in result.stderr.lower()
