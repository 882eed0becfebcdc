# ==============================================================================
# test_measure.py    tests of the measurement library
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import integrate

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402
from alcap.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def ragged_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .9e")


def first_order_corner(pole, reference, drop_db=3.0):
    # low-pass 1/sqrt(1 + (f/pole)^2), drop measured from its value at the reference
    ratio = 10 ** (drop_db / 10) * (1 + (reference / pole) ** 2)
    return pole * math.sqrt(ratio - 1)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_read_table_columns(tmp_path):
    path = tmp_path / "tr.txt"
    path.write_text(" time            V(out)          i(vdd)\n"
                    " 0.0e+00  1.5e-01 -2.0e-06\n"
                    "\n"
                    " 1.0e-06  2.5e-01 -3.0e-06\n")
    table = measure.read_table(path, ["time", "v(out)", "i(vdd)"], scale="time")
    assert list(table) == ["time", "v(out)", "i(vdd)"]
    assert table["v(out)"].tolist() == [0.15, 0.25]
    assert table["i(vdd)"].tolist() == [-2e-6, -3e-6]


def test_read_table_ngspice_file():
    table = measure.read_table(CASES / "ac_bandpass.txt", ["mag(v(out))"], scale="frequency")
    assert table["frequency"].size == 161
    assert table["frequency"][0] == pytest.approx(0.01)
    assert table["frequency"][-1] == pytest.approx(1e6)
    assert np.allclose(20 * np.log10(table["mag(v(out))"]), table["db(v(out))"], atol=1e-6)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(out)\n", "data rows"),
    (" time v(out)\n 0 1\n", "data rows"),
    (" 0 1\n 1 2\n 2 3\n", "header"),
    (" time v(out)\n 0 1\n 1 x2\n 2 3\n", "non-numeric"),
    (" time v(out)\n 0 1\n 1 nan\n 2 3\n", "NaN"),
    (" time v(out)\n 0 1\n 1 inf\n 2 3\n", "NaN"),
    (" time v(out)\n 0 1\n 1 2 3\n 2 3\n", "fields"),
    (" time v(out)\n 0 1\n 1\n 2 3\n", "fields"),
    (" time v(in)\n 0 1\n 1 2\n", r"no column v\(out\)"),
    (" frequency v(out)\n 0 1\n 1 2\n", "expected 'time'"),
    (" time v(out)\n 0 1\n 2 2\n 1 3\n", "not increasing"),
    (" time time\n 0 1\n 1 2\n", "repeated"),
])
def test_read_table_faults(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, ["time", "v(out)"], scale="time")


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Run folder and figures
# ------------------------------------------------------------------------------

def test_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.signoff_dir() == tmp_path
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasureError, match="not a folder"):
        measure.signoff_dir()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError, match="not set"):
        measure.signoff_dir()


@pytest.mark.parametrize("text", ["", "abc", "1.2V", "nan", "inf", "0", "-1.2"])
def test_positive_number_faults(text):
    with pytest.raises(MeasureError):
        measure.positive_number(text, "SIGNOFF_VDD")


def test_print_figure(capsys):
    assert measure.positive_number(" 1.26 ", "SIGNOFF_VDD") == 1.26
    measure.print_figure("hp_hz", 1.9876543)
    assert capsys.readouterr().out == "hp_hz = 1.98765\n"
    with pytest.raises(MeasureError, match="not finite"):
        measure.print_figure("hp_hz", float("nan"))
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Tone fits
# ------------------------------------------------------------------------------

def test_fit_tones_amplitudes_and_trend():
    time = ragged_time(3e-3, 1e-6)
    drift = 0.6 + 4.0 * time - 2500 * time ** 2
    signal = (drift + 3e-3 * np.sin(2 * np.pi * 1e3 * time + 0.4)
              + 1e-3 * np.cos(2 * np.pi * 7e3 * time - 1.1))
    fit = measure.fit_tones(time, signal, [1e3, 7e3], 1e-3, 3e-3)
    assert fit.amplitude(1e3) == pytest.approx(3e-3, rel=1e-4)
    assert fit.amplitude(7e3) == pytest.approx(1e-3, rel=1e-3)
    assert fit.phases[1] == pytest.approx(-1.1, abs=1e-3)
    expected = (4.0 * 3e-3 - 2500 * 9e-6) - (4.0 * 1e-3 - 2500 * 1e-6)
    assert fit.trend_change == pytest.approx(expected, abs=1e-6)
    with pytest.raises(MeasureError, match="no tone"):
        fit.amplitude(2e3)


def thd_signal(time):
    omega = 2 * np.pi * 2e3
    drift = 0.6 + 9.0 * time - 4500 * time ** 2
    return (drift + 0.2 * np.sin(omega * time)
            + 0.2 * 0.005 * np.sin(2 * omega * time + 0.7)
            + 0.2 * 0.003 * np.sin(3 * omega * time - 1.9))


def test_thd_with_drift():
    time = ragged_time(3e-3, 0.5e-6)
    signal = thd_signal(time)
    fit = measure.harmonic_fit(time, signal, 2e3, 1e-3, 3e-3)
    assert fit.frequencies.tolist() == [2e3 * harmonic for harmonic in range(1, 10)]
    assert measure.thd_percent(fit.amplitudes) == pytest.approx(0.5831, abs=0.02)
    assert fit.amplitudes[0] == pytest.approx(0.2, rel=1e-4)

    # The drift is large enough to spoil a fit that has no slope in its trend.
    flat = measure.harmonic_fit(time, signal, 2e3, 1e-3, 3e-3, order=0)
    assert abs(measure.thd_percent(flat.amplitudes) - 0.5831) > 0.1


def test_thd_percent_values():
    assert measure.thd_percent([2.0, 0.01, 0.006]) == pytest.approx(0.5831, abs=1e-4)
    assert measure.thd_percent([2.0, 0.006, 0.01]) == pytest.approx(0.5831, abs=1e-4)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.thd_percent([1e-9, 0.01], floor=1e-8)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.thd_percent([0.0, 0.01])
    with pytest.raises(MeasureError, match="at least one harmonic"):
        measure.thd_percent([1.0])


def test_fit_no_fundamental():
    time = ragged_time(3e-3, 0.5e-6)
    fit = measure.harmonic_fit(time, np.full(time.size, 0.6), 2e3, 1e-3, 3e-3)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.thd_percent(fit.amplitudes, fit.floor)


@pytest.mark.parametrize("frequencies", [[500, 2000], [2000, 500]])
def test_fit_window_too_short(frequencies):
    time = ragged_time(3e-3, 1e-6)
    signal = np.sin(2 * np.pi * 2e3 * time)
    with pytest.raises(MeasureError, match="periods of 500 Hz"):
        measure.fit_tones(time, signal, frequencies, 1e-3, 3e-3)


@pytest.mark.parametrize("frequencies", [[2e3, 18e3], [18e3, 2e3]])
def test_fit_record_too_coarse(frequencies):
    time = np.arange(0, 3e-3 + 1e-9, 8e-6)
    signal = np.sin(2 * np.pi * 2e3 * time)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.fit_tones(time, signal, frequencies, 1e-3, 3e-3)
    assert measure.fit_tones(time, signal, [2e3], 1e-3, 3e-3).amplitudes[0] == \
        pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("start, stop, message", [
    (1e-3, 3.5e-3, "does not lie within"),
    (-1e-3, 1e-3, "does not lie within"),
    (2e-3, 2e-3, "empty"),
    (2e-3, 1e-3, "empty"),
])
def test_fit_window_outside(start, stop, message):
    time = ragged_time(3e-3, 1e-6)
    with pytest.raises(MeasureError, match=message):
        measure.fit_tones(time, np.sin(2 * np.pi * 1e4 * time), [1e4], start, stop)


def test_fit_record_faults():
    time = ragged_time(3e-3, 1e-6)
    signal = np.sin(2 * np.pi * 1e3 * time)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.fit_tones(time, broken, [1e3], 1e-3, 3e-3)
    with pytest.raises(MeasureError, match="same length"):
        measure.fit_tones(time, signal[:-1], [1e3], 1e-3, 3e-3)
    with pytest.raises(MeasureError, match="not increasing"):
        measure.fit_tones(time[::-1], signal, [1e3], 1e-3, 3e-3)
    with pytest.raises(MeasureError, match="repeated"):
        measure.fit_tones(time, signal, [1e3, 1e3], 1e-3, 3e-3)
    with pytest.raises(MeasureError, match="positive"):
        measure.fit_tones(time, signal, [0.0, 1e3], 1e-3, 3e-3)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corner_low_pass_tone_grid():
    tones = np.array([1000, 6000, 6500, 7000, 7500, 8000, 8500, 9000], dtype=float)
    pole = 7300.0
    gains = 0.8 / np.sqrt(1 + (tones / pole) ** 2)
    found = measure.corner(tones, gains, 1000, side="high")
    assert found == pytest.approx(first_order_corner(pole, 1000), rel=0.01)
    assert 7000 < found < 7500


def test_corner_high_pass_sweep():
    frequency = 10 ** np.arange(-2, 6 + 1e-9, 0.05)
    pole = 2.0
    ratio = frequency / pole
    gains = 50 * ratio / np.sqrt(1 + ratio ** 2)

    # |H|^2 = x^2 / (1 + x^2) set to half its value at 1 kHz
    level = 10 ** -0.3 * (1000 / pole) ** 2 / (1 + (1000 / pole) ** 2)
    expected = pole * math.sqrt(level / (1 - level))
    assert measure.corner(frequency, gains, 1000, side="low") == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(2.0, rel=0.01)


def test_corner_ngspice_band_pass():
    table = measure.read_table(CASES / "ac_bandpass.txt", ["mag(v(out))"], scale="frequency")
    frequency, gains = table["frequency"], table["mag(v(out))"]

    # c1 = 1u with r1 = 79577.4715 is a 2 Hz pole, r2 = 1k with c2 = 1.59154943n 100 kHz
    def response(f):
        high, low = f / 2.0, f / 1e5
        return high / math.sqrt(1 + high ** 2) / math.sqrt(1 + low ** 2)

    target = response(1000) * 10 ** (-3 / 20)
    below, above = 0.1, 1000.0
    for _ in range(200):
        middle = math.sqrt(below * above)
        below, above = (middle, above) if response(middle) < target else (below, middle)
    found = measure.corner(frequency, gains, 1000, side="low")
    assert found == pytest.approx(below, rel=0.01)
    assert measure.gain_db_at(frequency, gains, 1000) == pytest.approx(
        20 * math.log10(response(1000)), abs=1e-3)


@pytest.mark.parametrize("levels", [[0, -1, -6, -1, -10], [0, -1, -10, -1, -6]])
def test_corner_first_crossing(levels):
    high = np.array([1000, 2000, 3000, 4000, 5000], dtype=float)
    gains = 10 ** (np.array(levels) / 20)
    step = (-3 - -1) / (levels[2] - -1)
    expected = 2000 * 1.5 ** step
    assert measure.corner(high, gains, 1000, side="high") == pytest.approx(expected, rel=1e-9)

    # the same response mirrored to the low side of the reference
    low = 1e6 / high[::-1]
    assert measure.corner(low, gains[::-1], 1000, side="low") == pytest.approx(
        1e6 / expected, rel=1e-9)


def test_corner_reference_between_points():
    frequency = np.array([100, 300, 3000, 30000], dtype=float)
    gains = 10 ** (np.array([0, 0, -2, -8]) / 20)
    found = measure.corner(frequency, gains, 1000, side="high")
    reference = -2 * math.log10(1000 / 300)
    expected = 10 ** (math.log10(3000) + (reference - 3 + 2) / (-6) * 1.0)
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("side", ["low", "high"])
def test_corner_no_crossing(side):
    frequency = 10 ** np.arange(-2, 6 + 1e-9, 0.05)
    gains = np.full(frequency.size, 10.0)
    gains[frequency < 1] *= 0.9
    gains[frequency > 1e5] *= 0.9
    with pytest.raises(MeasureError, match="never falls"):
        measure.corner(frequency, gains, 1000, side=side)


def test_corner_faults():
    frequency = np.array([10, 100, 1000, 10000], dtype=float)
    gains = np.array([0.1, 1, 1, 0.1])
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.corner(frequency, gains, 2e4, side="high")
    with pytest.raises(MeasureError, match="zero or below"):
        measure.corner(frequency, np.array([0.0, 1, 1, 0.1]), 1000, side="low")
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.corner(frequency[::-1], gains, 1000, side="low")
    with pytest.raises(MeasureError, match="NaN"):
        measure.corner(frequency, np.array([0.1, np.nan, 1, 0.1]), 1000, side="low")
    with pytest.raises(MeasureError, match="neither"):
        measure.corner(frequency, gains, 1000, side="middle")


# ------------------------------------------------------------------------------
# Periodic means
# ------------------------------------------------------------------------------

def pulse_current(period=5e-6, rise=10e-9, width=2e-6, low=10e-6, high=30e-6, stop=60e-6):
    corners = []
    for begin in np.arange(0, stop, period):
        corners += [begin, begin + rise, begin + rise + width, begin + 2 * rise + width]
    corners = np.array(corners + [stop])
    levels = np.tile([low, high, high, low], corners.size // 4)
    levels = np.append(levels, low)
    time = np.union1d(corners, np.linspace(0, stop, 997))
    return time, np.interp(time, corners, levels)


def test_periodic_mean_whole_periods():
    time, current = pulse_current()
    expected = 10e-6 + 20e-6 * (2e-6 + 10e-9) / 5e-6
    start, stop = 11.3e-6, 11.3e-6 + 2.6 * 5e-6
    assert measure.periodic_mean(time, current, 5e-6, start, stop) == pytest.approx(
        expected, rel=1e-9)

    # a mean over the partial period as well would read differently
    window = measure._integral(time, current, start, stop) / (stop - start)
    assert abs(window - expected) > 0.02 * expected


def test_periodic_mean_faults():
    time, current = pulse_current()
    with pytest.raises(MeasureError, match="no whole period"):
        measure.periodic_mean(time, current, 5e-6, 10e-6, 14e-6)
    with pytest.raises(MeasureError, match="does not lie within"):
        measure.periodic_mean(time, current, 5e-6, 50e-6, 70e-6)
    with pytest.raises(MeasureError, match="not positive"):
        measure.periodic_mean(time, current, 0.0, 10e-6, 40e-6)
    with pytest.raises(MeasureError, match="at least 2"):
        measure.periodic_mean(time[:1], current[:1], 5e-6, 0, 1e-6)


# ------------------------------------------------------------------------------
# Capacitor arithmetic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("9.13u", 9.13e-6),
    ("9.13e-6", 9.13e-6),
    ("9.13E-6", 9.13e-6),
    ("9.13um", 9.13e-6),
    (".5p", 0.5e-12),
    ("2meg", 2e6),
    ("1m", 1e-3),
    ("10mil", 254e-6),
    ("3", 3.0),
    ("+4k", 4e3),
])
def test_spice_number(text, value):
    assert measure.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["9.13x", "{unit}", "abc", "9.13e", "'2*unit'", ""])
def test_spice_number_faults(text):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.spice_number(text)


def test_cmim_capacitance():
    assert measure.cmim_capacitance(10, 10) == pytest.approx(150e-15 + 1.6e-15, rel=1e-12)
    assert measure.cmim_capacitance(20, 5) == pytest.approx(150e-15 + 2.0e-15, rel=1e-12)


def capacitor(subckt, width_um, count=1):
    group = measure.Capacitor(subckt, "a", "b")
    for index in range(count):
        group.instances.append(measure.CapacitorInstance(
            f"xc{index}", subckt, "a", "b", width_um, width_um, 1.0, index + 1))
    return group


def test_capacitance_ratio_both_orders():
    small, large = capacitor("lpf", 5), capacitor("lpf", 10, count=2)
    expected = 2 * measure.cmim_capacitance(10, 10) / measure.cmim_capacitance(5, 5)
    assert measure.capacitance_ratio([small, large]) == pytest.approx(expected, rel=1e-12)
    assert measure.capacitance_ratio([large, small]) == pytest.approx(expected, rel=1e-12)
    middle = capacitor("lpf", 7)
    assert measure.capacitance_ratio([middle, large, small]) == pytest.approx(expected)
    assert measure.capacitance_ratio([small, middle, large]) == pytest.approx(expected)
    with pytest.raises(MeasureError, match="at least 2"):
        measure.capacitance_ratio([large])


# ------------------------------------------------------------------------------
# Sampled noise
# ------------------------------------------------------------------------------

CLOCK = 200e3
POLE  = 19 / 24
BAND  = (10.0, 10e3)


def filter_power(frequency, pole=POLE):
    # |a / (1 - p e^-jwT)|^2 written out, times the hold's sinc^2
    angle = 2 * np.pi * frequency / CLOCK
    hold = np.sinc(frequency / CLOCK) ** 2
    return (1 - pole) ** 2 / (1 - 2 * pole * np.cos(angle) + pole ** 2) * hold


def lorentz_aliases(frequency, pole_hz, level=1.0):
    # sum over every integer m of level / (1 + ((f + m fclk) / fp)^2), in closed form
    ratio = 2 * np.pi * pole_hz / CLOCK
    return level * np.pi * pole_hz / CLOCK * np.sinh(ratio) \
        / (np.cosh(ratio) - np.cos(2 * np.pi * frequency / CLOCK))


def test_filter_and_hold():
    assert abs(measure.filter_transfer(0.0, POLE, CLOCK)) == pytest.approx(1.0, abs=1e-12)
    half = abs(measure.filter_transfer(CLOCK / 2, POLE, CLOCK))
    assert half == pytest.approx((1 - POLE) / (1 + POLE), rel=1e-12)

    # the corner of C6 = 5 and C7 = 19 units, 7468 Hz
    corner = 7468.0
    assert abs(measure.filter_transfer(corner, POLE, CLOCK)) == pytest.approx(
        1 / math.sqrt(2), rel=2e-4)
    assert measure.hold_gain(CLOCK / 2, CLOCK) == pytest.approx(2 / np.pi, rel=1e-12)
    assert measure.hold_gain(0.0, CLOCK) == 1.0
    assert measure.sampled_gain(1e3, POLE, CLOCK) == pytest.approx(
        math.sqrt(filter_power(1e3)), rel=1e-12)
    with pytest.raises(MeasureError, match="between 0 and 1"):
        measure.filter_transfer(1e3, 1 - POLE + 1, CLOCK)


def test_alias_density_white():
    # from 10 Hz to 10 MHz every band frequency has aliases at m = -50..49
    frequency = np.geomspace(10, 10e6, 301)
    band = np.array([10.0, 1e3, 9999.0, 10e3])
    folded = measure.alias_density(frequency, np.full(301, 3e-15), band, CLOCK)
    assert folded == pytest.approx(np.full(4, 100 * 3e-15), rel=1e-12)

    # to 1 MHz only m = -5..4
    short = np.geomspace(10, 1e6, 101)
    assert measure.alias_density(short, np.full(101, 3e-15), band, CLOCK) == pytest.approx(
        np.full(4, 10 * 3e-15), rel=1e-12)


def test_alias_density_first_order():
    pole_hz = 40e3
    frequency = np.geomspace(0.1, 1e9, 4001)
    density = 1e-14 / (1 + (frequency / pole_hz) ** 2)
    band = np.geomspace(10, 10e3, 7)
    folded = measure.alias_density(frequency, density, band, CLOCK)
    assert folded == pytest.approx(lorentz_aliases(band, pole_hz, 1e-14), rel=2e-3)


def test_sampled_noise_white():
    frequency = np.geomspace(10, 10e6, 301)
    power = measure.sampled_noise(frequency, np.full(301, 2e-15), POLE, CLOCK, BAND)
    expected, _ = integrate.quad(lambda f: 100 * 2e-15 * filter_power(f), *BAND, limit=200)
    assert power == pytest.approx(expected, rel=1e-4)


def test_sampled_noise_first_order():
    pole_hz = 40e3
    frequency = np.geomspace(0.1, 1e9, 4001)
    density = 1e-14 / (1 + (frequency / pole_hz) ** 2)
    power = measure.sampled_noise(frequency, density, POLE, CLOCK, BAND)
    expected, _ = integrate.quad(
        lambda f: lorentz_aliases(f, pole_hz, 1e-14) * filter_power(f), *BAND, limit=200)
    assert power == pytest.approx(expected, rel=3e-3)


def test_column_estimate():
    # white at OUT, a gain of 100 at 1 kHz that tilts with frequency
    frequency = np.geomspace(10, 10e6, 301)
    gain = 100 * (frequency / 1e3) ** 0.1
    output = np.full(301, math.sqrt(2e-15))
    noise = measure.column_estimate(frequency, output, output / gain, POLE, CLOCK, BAND, 1e3)
    power, _ = integrate.quad(lambda f: 100 * 2e-15 * filter_power(f), *BAND, limit=200)
    assert noise == pytest.approx(math.sqrt(power / filter_power(1e3)) / 100, rel=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda f, d: (f[:200], d[:200]), "short of the first alias"),
    (lambda f, d: (f[5:], d[5:]), "above the band"),
    (lambda f, d: (f, -d), "zero or below"),
    (lambda f, d: (f, np.where(f > 1e5, np.nan, d)), "NaN"),
    (lambda f, d: (f[::-1], d), "increasing"),
    (lambda f, d: (f, d[:-1]), "same length"),
])
def test_sampled_noise_faults(change, message):
    frequency, density = change(np.geomspace(10, 10e6, 301), np.full(301, 1e-15))
    with pytest.raises(MeasureError, match=message):
        measure.sampled_noise(frequency, density, POLE, CLOCK, BAND)


def test_sampled_noise_band_faults():
    frequency = np.geomspace(10, 10e6, 301)
    density = np.full(301, 1e-15)
    with pytest.raises(MeasureError, match="under half the clock"):
        measure.sampled_noise(frequency, density, POLE, CLOCK, (10, 150e3))
    with pytest.raises(MeasureError, match="at most 100000 Hz"):
        measure.alias_density(frequency, density, [10, 150e3], CLOCK)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.column_estimate(frequency, density, density, POLE, CLOCK, BAND, 5.0)
