# ==============================================================================
# test_model.py    tests of the channel model and its block results
# ==============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy import integrate

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alcap import blocks, measure, model  # noqa: E402
from alcap.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
UNIT = 125e-15


def mim(width_um, length_um, area=1.5e-15):
    return area * width_um * length_um + 40e-18 * 2 * (width_um + length_um)


def ideal_ota(frequency):
    return -1e9 * np.ones_like(np.atleast_1d(frequency), dtype=complex)


def ideal_core(**changes):
    core = object.__new__(model.Core)
    values = dict(c1=12 * UNIT, c2=UNIT, c3=7 * UNIT, c4=UNIT, x_out=0.0, x_y=0.0, t_y=0.0,
                  elec_out=0.0, elec_t=0.0, elec_ground=0.0, out_static=0.0)
    values.update(changes)
    core.__dict__.update(values)
    return core


def ideal_channel(conductance=1e-13, **changes):
    return model.Channel(ideal_core(**changes), ideal_ota, 0.0, 0.0, 1.0, conductance)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def electrode_share(resistance_only):
    frequency = np.geomspace(10, 10e3, 4000)
    if resistance_only:
        density = model.four_kt(27) * model.ELECTRODE_SERIES * np.ones_like(frequency)
    else:
        density = model.electrode_density(frequency, 27)
    return math.sqrt(model.integrate(frequency, density, 10, 10e3))


def test_electrode_noise():
    series = electrode_share(resistance_only=True)
    total = electrode_share(resistance_only=False)
    assert series == pytest.approx(3.26e-6, rel=0.005)
    assert math.sqrt(total ** 2 - series ** 2) == pytest.approx(1.64e-6, rel=0.01)
    assert total == pytest.approx(3.64e-6, rel=0.005)


def test_ideal_gain():
    assert model.ideal_gain(12 * UNIT, UNIT, 7 * UNIT, UNIT) == pytest.approx(108)
    assert model.gain_capacitance(UNIT, 7 * UNIT, UNIT) == pytest.approx(UNIT / 9)
    assert model.noise_gain(12 * UNIT, UNIT, 7 * UNIT, UNIT, 6 * UNIT) == pytest.approx(
        (12 + 8 / 9 + 6) / 12)


def test_channel_gain_and_corner():
    channel = ideal_channel()
    assert channel.midband_gain() == pytest.approx(108, rel=2e-3)
    expected = 1e-13 / (2 * math.pi * UNIT / 9)
    assert channel.high_pass_hz() == pytest.approx(expected, rel=0.02)
    assert model.high_pass_hz(1e-13, 1.0, UNIT / 9) == pytest.approx(expected)

    # a wire from X to OUT adds to Cgain
    wired = ideal_channel(x_out=UNIT / 9)
    assert wired.midband_gain() == pytest.approx(54, rel=2e-3)

    # finite loop gain: 1 + 1/(A beta), with beta = Cgain / (C1 + C2 (C3 + C4) / Sum)
    finite = model.Channel(ideal_core(), lambda f: -1000 * np.ones_like(np.atleast_1d(f)),
                           0.0, 0.0, 1.0, 1e-13)
    beta = (UNIT / 9) / (12 * UNIT + 8 / 9 * UNIT)
    assert finite.midband_gain() == pytest.approx(108 / (1 + 1 / (1000 * beta)), rel=2e-3)


def test_ota_noise_through_noise_gain():
    density = model.NoiseFit(1e-16, 0.0, 1.0)
    channel = model.Channel(ideal_core(), ideal_ota, 6 * UNIT, 0.0, 1.0, 1e-18)
    shares = channel.input_noise(density, 27)
    gain = (12 + 8 / 9 + 6) / 12
    assert shares["ota"] == pytest.approx(1e-8 * math.sqrt(9990) * gain, rel=0.01)


def test_resistor_noise_through_c1():
    # R's current noise 4kTg reaches the input as 4kTg / (w C1)^2 above the corner
    conductance = 1e-13
    channel = ideal_channel(conductance)
    share = channel.input_noise(model.NoiseFit(1e-30, 0.0, 1.0), 27)["r"]
    expected = model.four_kt(27) * conductance / (2 * math.pi * 12 * UNIT) ** 2 \
        * (1 / 10 - 1 / 10e3) / (2 * math.pi) * 2 * math.pi
    assert share == pytest.approx(math.sqrt(expected), rel=0.02)


def test_low_pass():
    assert model.filter_pole(5, 19) == pytest.approx(19 / 24)
    assert model.low_pass_hz(5, 19, 200e3) == pytest.approx(7468, rel=1e-3)
    with pytest.raises(MeasureError, match="between 0 and 1"):
        model.sampled_corner_hz(1.2, 200e3)


def test_filter_pole_fit():
    samples = [0.3]
    inputs = [0.0] * 5 + [0.02] * 25
    for value in inputs[:-1]:
        samples.append(0.79 * samples[-1] + 0.21 * (0.3 + value))
    pole, gain = model.fit_filter_pole(samples, inputs)
    assert pole == pytest.approx(0.79, abs=1e-6)
    assert gain == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(MeasureError, match="at least 6"):
        model.fit_filter_pole(samples[:4], inputs[:4])


# ------------------------------------------------------------------------------
# Noise fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("white, flicker, slope", [(1e-15, 4e-12, 1.0), (4e-16, 1e-13, 1.2)])
def test_fit_density(white, flicker, slope):
    frequency = np.geomspace(1, 1e5, 80)
    fit = model.fit_density(frequency, white + flicker / frequency ** slope)
    assert fit.white == pytest.approx(white, rel=0.01)
    assert fit.flicker == pytest.approx(flicker, rel=0.01)
    assert fit.slope == pytest.approx(slope, abs=0.01)
    assert fit.corner_hz() == pytest.approx((flicker / white) ** (1 / slope), rel=0.02)


def test_fit_density_faults():
    frequency = np.geomspace(1, 1e5, 40)
    with pytest.raises(MeasureError, match="positive"):
        model.fit_density(frequency, -np.ones_like(frequency))
    with pytest.raises(MeasureError, match="at least 5"):
        model.fit_density(frequency[:3], np.ones(3))
    bumpy = 1e-15 * (1 + 3 * (np.arange(40) % 2))
    with pytest.raises(MeasureError, match="misses"):
        model.fit_density(frequency, bumpy)


def test_integrate():
    frequency = np.geomspace(1, 1e5, 200)
    assert model.integrate(frequency, 2e-12 / frequency, 10, 1e4) == pytest.approx(
        2e-12 * math.log(1e3), rel=1e-3)
    assert model.integrate(frequency, np.full(200, 1e-16), 10, 1e4) == pytest.approx(
        1e-16 * 9990, rel=1e-3)
    with pytest.raises(MeasureError, match="covers"):
        model.integrate(frequency, 1 / frequency, 0.1, 1e4)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_read_capacitances():
    pairs = model.read_capacitances(CASES / "model_core.spice", "alcap_core")
    assert model.capacitance(pairs, "elec", "x") == pytest.approx(2 * mim(10, 10) + 1e-15)
    assert model.capacitance(pairs, "x", "elec") == model.capacitance(pairs, "elec", "x")
    assert model.capacitance(pairs, "t", "vss") == pytest.approx(2 * mim(10, 10) + 2e-15)
    assert model.capacitance(pairs, "x", "ref") == pytest.approx(2e-15)
    assert model.capacitance(pairs, "ibias", "vss") == 0.0
    assert model.capacitance_to_others(pairs, "x", exclude=("elec", "t")) == pytest.approx(
        0.25e-15 + 0.5e-15 + 3e-15 + 4e-15 + 2e-15)

    slow = model.read_capacitances(CASES / "model_core.spice", "alcap_core", "wcs")
    assert model.capacitance(slow, "x", "t") == pytest.approx(mim(5, 5, area=1.65e-15))
    assert model.capacitance(slow, "x", "out") == pytest.approx(0.25e-15)


def test_core():
    core = model.Core(model.read_capacitances(CASES / "model_core.spice", "alcap_core"))
    assert core.c1 == pytest.approx(2 * mim(10, 10) + 1e-15)
    assert core.c2 == pytest.approx(mim(5, 5))
    assert core.c4 == pytest.approx(mim(5, 5))
    assert core.c3 == pytest.approx(2 * mim(10, 10) + 2e-15)
    assert (core.x_out, core.x_y) == (pytest.approx(0.25e-15), pytest.approx(0.5e-15))
    assert core.out_static == pytest.approx(1e-14)
    assert core.source_c() == pytest.approx(core.c1 + core.c2 * (core.c3 + core.c4)
                                            / core.t_total + 0.75e-15)


def test_ota_wiring():
    pairs = model.read_capacitances(CASES / "model_core.spice", "alcap_core")
    wires = {(a, b): value for a, b, value in model.ota_wiring(pairs)}
    assert wires == {("0", "inn"): pytest.approx(3e-15),
                     ("ref", "inn"): pytest.approx(2e-15),
                     ("inn", "xota.tail"): pytest.approx(4e-15),
                     ("vdd", "xota.tail"): pytest.approx(6e-15)}


def test_find_device():
    path = CASES / "model_core.spice"
    assert model.find_device(path, "alcap_core", ["x", "t", "y", "y"], "sg13_hv_pmos") == "xr"
    with pytest.raises(MeasureError, match="0 sg13_hv_pmos"):
        model.find_device(path, "alcap_core", ["y", "t", "x", "x"], "sg13_hv_pmos")

    # a gate left open matches R whatever drives it, and the drain still must
    assert model.find_device(path, "alcap_core", ["x", None, "y", "y"], "sg13_hv_pmos") == "xr"
    with pytest.raises(MeasureError, match=r"0 sg13_hv_pmos devices on y \* x x"):
        model.find_device(path, "alcap_core", ["y", None, "x", "x"], "sg13_hv_pmos")


def test_devices_on():
    path = CASES / "model_core.spice"
    assert model.devices_on(path, "alcap_core", "x") == [
        ("xr", "sg13_hv_pmos", "d"), ("xfd", "sg13_hv_nmos", "ds")]
    assert model.devices_on(path, "alcap_core", "T") == [
        ("xr", "sg13_hv_pmos", "g"), ("xrt", "sg13_hv_pmos", "d")]
    assert model.devices_on(path, "alcap_core", "elec") == []


def test_devices_on_bad_input(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.devices_on(tmp_path / "absent.spice", "alcap_core", "x")
    with pytest.raises(MeasureError, match="no subcircuit alcap_core"):
        model.devices_on(CASES / "model_core.spice", "alcap_corex", "x")
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt alcap_core x y\nXM1 x y y sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(MeasureError, match="3 nets before sg13_hv_nmos, four expected"):
        model.devices_on(path, "alcap_core", "x")


def test_terminal_current():
    currents = {"d": 2e-16, "g": 5e-17, "s": -3e-16, "b": 7e-16}
    # one of drain and source on the net: the larger, with its sign
    assert model.terminal_current(currents, "d") == -3e-16
    assert model.terminal_current(currents, "s") == -3e-16
    assert model.terminal_current({"d": -3e-16, "g": 0, "s": 2e-16, "b": 0}, "d") == -3e-16
    # both on the net: their sum
    assert model.terminal_current(currents, "ds") == pytest.approx(-1e-16)
    assert model.terminal_current(currents, "g") == 5e-17
    assert model.terminal_current(currents, "db") == pytest.approx(4e-16)
    assert model.terminal_current(currents, "") == 0.0


def test_leakage_limit():
    # UT is 25.86 mV at 27 C, so UT/(5R) of 10 Tohm is 0.517 fA
    assert model.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert model.leakage_limit(27, 1e-13) == pytest.approx(0.517e-15, rel=1e-3)
    assert model.leakage_limit(27, 2e-13) == pytest.approx(2 * model.leakage_limit(27, 1e-13))
    assert model.leakage_limit(85, 1e-13) > model.leakage_limit(27, 1e-13)


@pytest.mark.parametrize("text, message", [
    (".subckt alcap_core a b\nCw0 a b\n.ends\n", "needs two nets"),
    (".subckt alcap_core a b\nCw0 a b 1q\n.ends\n", "cannot read"),
    (".subckt alcap_core a b\nXC1 a b cap_cmim w=5u\n.ends\n", "no w= or l="),
    (".subckt alcap_core a b\nXW1 a b cparasitic\n.ends\n", "no c="),
    (".subckt alcap_bias a b\nCw0 a b 1f\n.ends\n", "no subcircuit alcap_core"),
    (".subckt alcap_core a b\nXM1 a b a a sg13_lv_nmos w=1u l=1u\n.ends\n", "no capacitor"),
])
def test_read_capacitances_faults(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        model.read_capacitances(path, "alcap_core")


def test_core_needs_network(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt alcap_core elec x t out vss\nXC1 elec x cap_cmim w=5u l=5u\n"
                    "XC4 out t cap_cmim w=5u l=5u\n.ends\n")
    with pytest.raises(MeasureError, match="no c2, c3"):
        model.Core(model.read_capacitances(path, "alcap_core"))


# ------------------------------------------------------------------------------
# Pseudo-resistor and settling
# ------------------------------------------------------------------------------

def test_conductance():
    voltage = np.linspace(-0.02, 0.02, 41)
    assert model.conductance(voltage, 2e-13 * voltage + 1e-15) == pytest.approx(2e-13)
    with pytest.raises(MeasureError, match="not positive"):
        model.conductance(voltage, -2e-13 * voltage)


def surface(current):
    y_values = np.linspace(-0.6, 0.6, 121)
    t_values = np.linspace(-0.07, 0.07, 29)
    y_grid, t_grid = np.meshgrid(y_values, t_values, indexing="ij")
    return model.Surface(y_grid.ravel(), t_grid.ravel(), current(y_grid, t_grid).ravel())


def test_settled_shift():
    thermal = 0.026

    # an odd resistor does not rectify
    odd = surface(lambda y, t: 1e-15 * np.sinh(y / thermal))
    assert model.settled_shift(odd, 0.15, 1.0, 0.0) == pytest.approx(0.0, abs=1e-5)

    # current that grows faster for Y above X pulls the level down, and the mirror up
    lopsided = surface(lambda y, t: 1e-15 * (np.exp(y / (2 * thermal)) - np.exp(-y / (3 * thermal))))
    shift = model.settled_shift(lopsided, 0.1, 1.0, 0.0)
    assert shift < -0.005
    mirror = surface(lambda y, t: -1e-15 * (np.exp(-y / (2 * thermal)) - np.exp(y / (3 * thermal))))
    assert model.settled_shift(mirror, 0.1, 1.0, 0.0) == pytest.approx(-shift, rel=1e-3)

    # a linear resistor with an offset needs no shift at rest and none with a tone
    linear = surface(lambda y, t: 1e-13 * (y - 0.01))
    assert linear.resting_y() == pytest.approx(0.01, abs=1e-6)
    assert model.settled_shift(linear, 0.2, 0.8, 0.1) == pytest.approx(0.0, abs=1e-5)

    with pytest.raises(MeasureError, match="leaves"):
        model.settled_shift(odd, 0.7, 1.0, 0.0)


def test_surface_faults():
    with pytest.raises(MeasureError, match="full grid|points"):
        model.Surface([0, 0.1, 0.2, 0.3], [0, 0.1, 0.2, 0.3], [1, 2, 3, 4])


def test_settle_time():
    time = np.linspace(0, 10e-3, 10001)
    signal = 0.26 * (1 - np.exp(-time / 1e-3))
    assert model.settle_time(time, signal, 0.26, 1e-3) == pytest.approx(
        1e-3 * math.log(260), abs=2e-6)
    with pytest.raises(MeasureError, match="by the end"):
        model.settle_time(time[:3000], signal[:3000], 0.26, 1e-3)


def test_tail_settle():
    gain = 108
    tail = gain * 50e-3 * 1.5e-12 / (1.4e-9 + 1.5e-12)
    expected = 1.65e6 * (1.4e-9 + 1.5e-12) * math.log(tail / 1e-4)
    assert model.tail_settle_s(gain, 1.5e-12) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def test_read_figures():
    log = "Doing analysis\nota_gm = 5.8e-05\nota_cin = 3.5e-13\na1k   =  1.6e+03\n"
    assert blocks.read_figures(log, ["ota_gm", "a1k"]) == {"ota_gm": 5.8e-05, "a1k": 1.6e3}
    with pytest.raises(MeasureError, match="no figure ota_creverse"):
        blocks.read_figures(log, ["ota_gm", "ota_creverse"], "ota")
    with pytest.raises(MeasureError, match="not finite"):
        blocks.read_figures("ota_gm = nan\n", ["ota_gm"], "ota")
    with pytest.raises(MeasureError, match="more than once"):
        blocks.read_figures("ota_gm = 1\nota_gm = 2\n", ["ota_gm"], "ota")
    with pytest.raises(MeasureError, match="no figure"):
        blocks.read_figures("ota_gm = 5.8e-05garbled\n", ["ota_gm"], "ota")


def test_read_columns(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text(" v-sweep  x_current\n 0.0  1e-15\n 0.1  2e-15\n 0.0  3e-15\n")
    table = blocks.read_columns(path, ["v-sweep", "x_current"])
    assert list(table["x_current"]) == [1e-15, 2e-15, 3e-15]
    with pytest.raises(MeasureError, match="no column t_current"):
        blocks.read_columns(path, ["t_current"])
    path.write_text(" v-sweep  x_current\n 0.0  1e-15\n 0.1\n")
    with pytest.raises(MeasureError, match="1 fields"):
        blocks.read_columns(path, ["x_current"])
    path.write_text(" v-sweep  x_current\n 0.0  1e-15\n 0.1  abc\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        blocks.read_columns(path, ["x_current"])
    path.write_text(" v-sweep  x_current\n 0.0  nan\n 0.1  1\n")
    with pytest.raises(MeasureError, match="NaN"):
        blocks.read_columns(path, ["x_current"])
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_columns(tmp_path / "absent.txt", ["x_current"])


def test_corner_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CAP": "typ"}
    corner = blocks.Corner.from_environment(environment)
    assert (corner.vdd, corner.temp, corner.cap) == (1.2, 27.0, "typ")
    for key, value, message in [("SIGNOFF_NETLIST", "", "SIGNOFF_NETLIST is not set"),
                                ("SIGNOFF_HEADER", str(tmp_path / "absent"), "no such file"),
                                ("SIGNOFF_VDD", "high", "not a number")]:
        with pytest.raises(MeasureError, match=message):
            blocks.Corner.from_environment({**environment, key: value})


def test_bench_without_environment():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "model_bench: SIGNOFF_" in result.stderr
    assert " = " not in result.stdout


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

sys.path.insert(0, str(ROOT / "scripts"))
import model_records  # noqa: E402


def test_thd_percent():
    phase = 2 * np.pi * np.arange(512) / 512
    tone = np.sin(phase) + 0.01 * np.sin(3 * phase) + 0.02 * np.cos(2 * phase) + 0.3
    assert model_records.thd_percent(tone) == pytest.approx(100 * math.hypot(0.01, 0.02))
    assert model_records.thd_percent(np.sin(phase) + 0.5 * np.sin(11 * phase)) \
        == pytest.approx(0.0, abs=1e-9)


def test_collect(tmp_path):
    (tmp_path / "shift_sweep.tt.csv").write_text("input_mvpp,shift_mv\n3,-4.188\n")
    (tmp_path / "shift_sweep.ff_hot.csv").write_text("input_mvpp,shift_mv\n3,2.325\n")
    (tmp_path / "shift_sweep.ss_cold.log").write_text(
        "model ss_cold: the command exited with 1: model_records: no settled level; see x\n")
    output = tmp_path / "out.csv"
    model_records.collect("shift_sweep", "records-shift_sweep", tmp_path, output)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# generated by `make records-shift_sweep`")
    assert lines[1] == "# ss_cold: failed, no settled level; see x"
    assert lines[2:] == ["corner,input_mvpp,shift_mv", "tt,3,-4.188", "ff_hot,3,2.325"]


def test_collect_nothing(tmp_path):
    output = tmp_path / "out.csv"
    with pytest.raises(MeasureError, match="no corner"):
        model_records.collect("thd_sweep", "records-thd_sweep", tmp_path, output)
    assert output.read_text().count("failed, no result") == 3


def test_record_corners(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_records

    assert model_records.corner_names() == ["tt", "ss_cold", "ff_hot"]
    corner_names = measure.corner_names
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_cold"\n\n[[corner]]\nname = "tt"\n')
    assert corner_names(limits) == ["ss_cold", "tt"]
    limits.write_text('kind = "models"\n')
    with pytest.raises(MeasureError, match="no named"):
        corner_names(limits)
    limits.write_text("[[corner\n")
    with pytest.raises(MeasureError, match="cannot read"):
        corner_names(limits)


# ------------------------------------------------------------------------------
# Schematic core
# ------------------------------------------------------------------------------

SCHEMATIC = CASES / "model_core_schematic.spice"


def test_subcircuit_expands_own_cells():
    body = model.Subcircuit(SCHEMATIC, "alcap_core")
    assert body.expanded == ["xota", "xpr", "xpr.xls"]
    names = {tokens[0]: tokens for _where, tokens in body.lines}
    assert names["xota.xmin"][1:5] == ["xota_fout", "x", "xota_tail", "xota_tail"]
    assert names["xpr.xrt1"][1:5] == ["t", "vtg", "xpr_rt1", "vt"]
    assert names["xpr.xls.xls"][1:5] == ["xpr_xls_vdd", "out", "y", "vss"]
    assert names["xota.cm"][1:4] == ["xota_tail", "vss", "1f"]
    assert "xpr" not in names and "xota" not in names

    # an extracted core has nothing to expand
    assert model.Subcircuit(CASES / "model_core.spice", "alcap_core").expanded == []


def test_schematic_devices():
    assert model.find_device(SCHEMATIC, "alcap_core", ["x", None, "y", "y"],
                             "sg13_hv_pmos") == "xpr.xr"
    assert model.find_device(SCHEMATIC, "alcap_core", ["t", "vtg", None, "vt"],
                             "sg13_hv_pmos") == "xpr.xrt1"
    assert model.devices_on(SCHEMATIC, "alcap_core", "x") == [
        ("xota.xmin", "sg13_hv_pmos", "g"), ("xpr.xr", "sg13_hv_pmos", "d")]
    assert model.devices_on(SCHEMATIC, "alcap_core", "t") == [
        ("xpr.xr", "sg13_hv_pmos", "g"), ("xpr.xrt1", "sg13_hv_pmos", "d"),
        ("xpr.xst", "sg13_hv_nmos", "d")]
    assert blocks.probe_name("xpr.xrt1", "d") == "xpr_xrt1_id"


def test_schematic_core_and_c5():
    pairs = model.read_capacitances(SCHEMATIC, "alcap_core")
    core = model.Core(pairs)
    assert core.c1 == pytest.approx(2 * mim(10, 10))
    assert core.load_c() == pytest.approx(core.c4 * (core.c2 + core.c3) / core.t_total
                                          + 2 * mim(10, 10))
    assert model.capacitance(pairs, "xota_tail", "vss") == pytest.approx(1e-15)
    assert model.ota_wiring(pairs) == []


def test_capacitor_kinds():
    path = CASES / "model_core.spice"
    wires = model.read_capacitances(path, "alcap_core", kinds=("wire",))
    assert model.capacitance(wires, "x", "t") == 0.0
    assert model.capacitance(wires, "x", "out") == pytest.approx(0.25e-15)
    assert model.capacitance(wires, "x", "vss") == pytest.approx(3e-15)
    mims = model.read_capacitances(path, "alcap_core", kinds=("cap_cmim",))
    assert model.capacitance(mims, "t", "vss") == pytest.approx(2 * mim(10, 10))
    assert model.read_capacitances(SCHEMATIC, "alcap_core", kinds=("wire",)) == {}
    with pytest.raises(MeasureError, match="unknown capacitor kind wires"):
        model.read_capacitances(path, "alcap_core", kinds=("wires",))


@pytest.mark.parametrize("text, message", [
    (".subckt alcap_core a\nXA a b alcap_cell\n.ends\n.subckt alcap_cell p\n.ends\n",
     "connects 2 nets to the 1 ports of alcap_cell"),
    (".subckt alcap_core a\nXA a alcap_cell m=2\n.ends\n.subckt alcap_cell p\nCp p 0 1f\n.ends\n",
     "passes parameters to alcap_cell"),
    (".subckt alcap_core a\nXA a alcap_cell\n.ends\n.subckt alcap_cell p\nXB p alcap_cell\n.ends\n",
     "nest deeper than"),
    (".subckt alcap_core a\nXA a alcap_cell\n.ends\n.subckt alcap_cell p\nV1 p 0 1\n.ends\n",
     "cannot expand element v1"),
    (".subckt alcap_core a\nXA\n.ends\n", "has no nets and subcircuit"),
    (".subckt alcap_core a\nCa a 0 1f\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    (".subckt alcap_core a\n.subckt inner b\n.ends\n.ends\n", "inside alcap_core"),
])
def test_subcircuit_faults(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        model.Subcircuit(path, "alcap_core")


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

def test_filter_capacitances(tmp_path):
    c6, c6_wire, c7 = model.filter_capacitances(CASES / "noise_lpf.spice")
    assert c6 == pytest.approx(2 * mim(10, 10))
    assert c6_wire == pytest.approx(4e-15)
    assert c7 == pytest.approx(6 * mim(10, 10) + 6e-15)
    path = tmp_path / "open.spice"
    path.write_text(".subckt alcap_lpf out f a b vss\nXC6 a b cap_cmim w=5u l=5u\n.ends\n")
    with pytest.raises(MeasureError, match="no C6 .* or C7"):
        model.filter_capacitances(path)


def test_sampler_ktc_total():
    # the held output of both phases' kT/C carries kT/C7 in all
    sampler = model.Sampler(105e-15, 400e-15, 200e3)
    frequency = np.geomspace(1, 200 * 200e3, 400_000)
    density = sampler.ktc_density(frequency, 27)
    total = np.trapezoid(density * frequency, np.log(frequency))
    kt = model.BOLTZMANN * 300.15
    assert total == pytest.approx(kt / 400e-15, rel=0.01)

    # in the band, most of it
    assert 0.5 * kt / 400e-15 < sampler.ktc_power(27, (1.0, 100e3)) < kt / 400e-15


def test_sampler_tracking():
    plain = model.Sampler(1e-13, 4e-13, 200e3)
    tracked = model.Sampler(1e-13, 4e-13, 200e3, track_hz=1e6)
    assert plain.pole == pytest.approx(0.8)
    assert plain.gain(1e3) == pytest.approx(measure.sampled_gain(1e3, 0.8, 200e3))
    assert tracked.tracking(1e6) == pytest.approx(0.5)
    assert tracked.gain(1e3) == pytest.approx(plain.gain(1e3) / math.sqrt(1 + 1e-6))

    # white noise to 10 MHz: the pole at 1 MHz removes most of the aliases
    frequency = np.geomspace(10, 10e6, 301)
    density = np.full(301, 1e-15)
    assert tracked.column_power(frequency, density) < 0.2 * plain.column_power(frequency, density)
    with pytest.raises(MeasureError, match="positive"):
        model.Sampler(1e-13, 0.0, 200e3)


def test_column_noise_white():
    class WhiteChannel(model.Channel):
        def output_density(self, frequency, ota_density, temp_c):
            return {"ota": np.full(np.size(frequency), 2e-12)}

    channel = WhiteChannel(ideal_core(), ideal_ota, 0.0, 0.0, 1.0, 1e-13)
    sampler = model.Sampler(5e-15, 19e-15, 200e3)
    pole = 19 / 24

    def shaped(frequency):
        angle = 2 * np.pi * frequency / 200e3
        return (1 - pole) ** 2 / (1 - 2 * pole * np.cos(angle) + pole ** 2) \
            * np.sinc(frequency / 200e3) ** 2

    power, _ = integrate.quad(lambda f: 100 * 2e-12 * shaped(f), 10, 10e3, limit=200)
    expected = math.sqrt(power / shaped(1e3)) / channel.midband_gain()
    assert channel.column_noise(None, 27, sampler) == pytest.approx(expected, rel=1e-3)


def test_t_pole():
    assert model.t_pole_hz(1e-14, 1.125e-12) == pytest.approx(1.4147e-3, rel=1e-4)


def test_find_device_either_way(tmp_path):
    # the extraction may list RT's first finger with T on its source
    path = tmp_path / "swapped.spice"
    path.write_text(".subckt alcap_core t vt vtg x y\n"
                    "X7 rt1 vtg t vt sg13_hv_pmos w=0.3u l=2u\n"
                    "X8 rt2 vtg rt1 vt sg13_hv_pmos w=0.3u l=2u\n"
                    "X9 x t y y sg13_hv_pmos w=0.3u l=2u\n.ends\n")
    wanted = ["t", "vtg", None, "vt"]
    with pytest.raises(MeasureError, match="0 sg13_hv_pmos devices on t vtg \\* vt"):
        model.find_device(path, "alcap_core", wanted, "sg13_hv_pmos")
    assert model.find_device(path, "alcap_core", wanted, "sg13_hv_pmos", either_way=True) == "x7"
    assert model.find_device(path, "alcap_core", ["x", None, "y", "y"], "sg13_hv_pmos",
                             either_way=True) == "x9"
    with pytest.raises(MeasureError, match="2 sg13_hv_pmos devices on rt1 vtg \\* vt"):
        model.find_device(path, "alcap_core", ["rt1", "vtg", None, "vt"], "sg13_hv_pmos",
                          either_way=True)


def test_log_error():
    recovered = ("Using SPARSE 1.3 as Direct Linear Solver\n"
                 "Warning: singular matrix:  check node xdut.xcore.net_1\n\n"
                 "Note: Starting dynamic gmin stepping\n"
                 "Note: Dynamic gmin stepping completed\n"
                 "channel_noise = 7.9e-04\n")
    assert blocks.log_error(recovered) is None
    assert blocks.log_error(recovered + "Warning: singular matrix:  check node n2\n") == \
        "Warning: singular matrix:  check node xdut.xcore.net_1"
    assert blocks.log_error("Warning: singular matrix:  check node n2\n") == \
        "Warning: singular matrix:  check node n2"
    assert blocks.log_error(recovered + "Error: no such vector onoise_total\n") == \
        "Error: no such vector onoise_total"
    assert blocks.log_error("doAnalyses: TRAN:  Timestep too small\n") == \
        "doAnalyses: TRAN:  Timestep too small"


# ------------------------------------------------------------------------------
# Floating node of C2
# ------------------------------------------------------------------------------

def test_eliminate_node_series_pair():
    # two pairs of units in series give one unit from X to T
    pairs = {("x", "xt"): 2 * UNIT, ("t", "xt"): 2 * UNIT, ("t", "vss"): 7 * UNIT}
    folded = model.eliminate_node(pairs, "xt")
    assert folded[("t", "x")] == pytest.approx(UNIT, rel=1e-12)
    assert folded[("t", "vss")] == 7 * UNIT
    assert not any("xt" in key for key in folded)


def test_eliminate_node_with_parasitic():
    # a stray capacitance at the node splits into both sides by their weights
    pairs = {("x", "xt"): 3.0, ("t", "xt"): 1.0, ("vss", "xt"): 2.0, ("t", "x"): 0.5}
    folded = model.eliminate_node(pairs, "xt")
    assert folded[("t", "x")] == pytest.approx(0.5 + 3.0 * 1.0 / 6.0)
    assert folded[("vss", "x")] == pytest.approx(3.0 * 2.0 / 6.0)
    assert folded[("t", "vss")] == pytest.approx(1.0 * 2.0 / 6.0)
    # the order of the pairs does not matter
    swapped = model.eliminate_node(dict(reversed(list(pairs.items()))), "XT")
    assert swapped == pytest.approx(folded)


def test_eliminate_node_absent_and_empty():
    pairs = {("t", "x"): 1.0}
    assert model.eliminate_node(pairs, "xt") == pairs
    with pytest.raises(MeasureError):
        model.eliminate_node({("x", "xt"): 0.0, ("t", "xt"): 0.0}, "xt")
