#!/usr/bin/env python3
# ==============================================================================
# model_bench.py    channel model against the transistors
# ==============================================================================

import argparse
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alcap import blocks, measure, model  # noqa: E402
from alcap.measure import MeasureError, print_figure  # noqa: E402

THD_INPUT_VPP = 3e-3
THD_TONE_HZ   = 2e3
NOISE_FIT_HZ  = (1.0, 100e3)
COUPLED_NETS  = ("t", "out", "y", "vdd")


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

class Parameters:
    """Everything the model takes from the block testbenches at one corner."""

    def __init__(self, corner, grid=True, codes=blocks.CODES):
        self.corner = corner
        netlist = corner.netlist
        self.times = {}

        # capacitors, with C2's floating middle node XT folded into X and T
        self.pairs = model.eliminate_node(
            model.read_capacitances(netlist, "alcap_core", corner.cap), "xt")
        self.core = model.Core(self.pairs)
        self.c6, self.c6_wire, self.c7 = model.filter_capacitances(netlist, corner.cap)
        channel_pairs = model.read_capacitances(ROOT / "cells" / "alcap_channel.spice",
                                                "alcap_channel", corner.cap)
        self.out_wire = model.capacitance(channel_pairs, "out", "vss")

        # C5, which the OTA's load holds among OUT's capacitances
        mims = model.read_capacitances(netlist, "alcap_core", corner.cap, kinds=("cap_cmim",))
        self.c5 = model.capacitance(mims, "out", "vss")
        if not self.c5 > 0:
            raise MeasureError(f"{netlist}: alcap_core has no C5 (MIM from OUT to VSS)")

        # extracted couplings of X, which a schematic core does not have
        self.schematic_core = bool(model.Subcircuit(netlist, "alcap_core").expanded)
        wires = model.read_capacitances(netlist, "alcap_core", corner.cap, kinds=("wire",))
        if not wires and not self.schematic_core:
            raise MeasureError(f"{netlist}: the extracted alcap_core holds no wire capacitance")
        self.couplings = {net: model.capacitance(wires, "x", net) for net in COUPLED_NETS}

        # OTA
        self.source_c = self.core.source_c()
        self.load_c = self.core.load_c() + self.c6 + self.c6_wire + self.out_wire
        log = self._run("ota", blocks.ota_deck(corner, self.source_c, self.load_c,
                                               model.ota_wiring(self.pairs)))
        ota = blocks.read_figures(log, ["ota_out", "ota_offset", "ota_gm", "ota_cin",
                                        "ota_creverse"], "ota")
        self.ota_out = ota["ota_out"]
        self.ota_gm = ota["ota_gm"]
        self.ota_cin = ota["ota_cin"]
        self.ota_creverse = ota["ota_creverse"]
        table = blocks.read_columns(corner.folder / "ota_gain.txt",
                                    ["frequency", "gain_re", "gain_im"], min_rows=20)
        self.ota_frequency = table["frequency"]
        self.ota_response = table["gain_re"] + 1j * table["gain_im"]
        table = blocks.read_columns(corner.folder / "ota_noise.txt",
                                    ["frequency", "inoise_spectrum"], min_rows=20)
        divider = self.source_c / (self.source_c + self.ota_cin)
        keep = (table["frequency"] >= NOISE_FIT_HZ[0]) & (table["frequency"] <= NOISE_FIT_HZ[1])
        self.ota_noise_frequency = table["frequency"][keep]
        self.ota_noise_density = (table["inoise_spectrum"][keep] * divider) ** 2
        self.ota_fit = model.fit_density(self.ota_noise_frequency, self.ota_noise_density)

        # pseudo-resistor, level shift and tune
        log = self._run("pseudores", blocks.pseudores_deck(corner, codes=codes, grid=grid))
        names = ["ls_level", "voref", "vfast", "ls_gain"] + [f"vt_code{code}" for code in codes]
        figures = blocks.read_figures(log, names, "pseudores")
        self.ls_gain = figures["ls_gain"]
        self.ls_level = figures["ls_level"]
        self.voref = figures["voref"]
        self.vfast = figures["vfast"]
        self.vt = {code: figures[f"vt_code{code}"] for code in codes}
        self.r_conductance = {}
        for code in codes:
            table = blocks.read_columns(corner.folder / f"r_code{code}.txt",
                                        ["v-sweep", "x_current"], min_rows=10)
            self.r_conductance[code] = model.conductance(table["v-sweep"], table["x_current"])
        table = blocks.read_columns(corner.folder / "r_fast.txt",
                                    ["v-sweep", "x_current"], min_rows=10)
        self.fast_conductance = model.conductance(table["v-sweep"], table["x_current"])
        table = blocks.read_columns(corner.folder / "rt_sweep.txt",
                                    ["v-sweep", "t_current"], min_rows=10)
        self.rt_conductance = model.conductance(table["v-sweep"], table["t_current"])
        self.surface = None
        if grid:
            table = blocks.read_columns(corner.folder / "r_surface.txt",
                                        ["y_offset", "t_offset", "x_current"], min_rows=100)
            self.surface = model.Surface(table["y_offset"], table["t_offset"],
                                         table["x_current"])

    def _run(self, name, text):
        start = time.monotonic()
        log = blocks.run_deck(self.corner, name, text)
        self.times[name] = time.monotonic() - start
        return log

    def ota_gain(self, frequency):
        frequency = np.clip(np.atleast_1d(np.asarray(frequency, dtype=float)), self.ota_frequency[0],
                            self.ota_frequency[-1])
        position = np.log(frequency)
        scale = np.log(self.ota_frequency)
        return (np.interp(position, scale, self.ota_response.real)
                + 1j * np.interp(position, scale, self.ota_response.imag))

    def channel(self, code=blocks.MID_CODE):
        return model.Channel(self.core, self.ota_gain, self.ota_cin, self.ota_creverse,
                             self.ls_gain, self.r_conductance[code], self.rt_conductance)

    def filter_and_follower(self):
        """Filter pole and follower gain, each from its own block run."""
        corner = self.corner
        self._run("filter", blocks.filter_deck(corner))
        table = blocks.read_columns(corner.folder / "filter_step.txt",
                                    ["time", "f_level", "col_level"], min_rows=100)
        period = 1 / blocks.CLOCK_HZ
        count = int(round(blocks.FILTER_STOP / period)) - 1
        instants = (np.arange(count) + 0.48) * period
        samples = np.interp(instants, table["time"], table["f_level"])
        inputs = np.where(instants > blocks.FILTER_START, blocks.FILTER_STEP, 0.0)

        # F starts wherever the operating point left it, so the first clocks are dropped
        skip = blocks.FILTER_SKIP
        self.filter_pole, self.filter_gain = model.fit_filter_pole(samples[skip:], inputs[skip:])

        log = self._run("follower", blocks.follower_deck(corner))
        figures = blocks.read_figures(log, ["follower_col", "follower_gain"], "follower")
        self.follower_gain = figures["follower_gain"]
        table = blocks.read_columns(corner.folder / "follower_transfer.txt",
                                    ["v-sweep", "f_offset", "col_level"], min_rows=20)
        self.follower_transfer = (table["f_offset"], table["col_level"])

    def sampler(self):
        """Sampler of the filter, with S1's and S3's tracking pole from its own run."""
        corner = self.corner
        self._run("sampler", blocks.sampler_deck(corner))
        table = blocks.read_columns(corner.folder / "sampler_track.txt",
                                    ["frequency", "track_gain"], min_rows=20)
        self.track_hz = measure.corner(table["frequency"], table["track_gain"],
                                       model.REFERENCE_HZ, side="high")
        return model.Sampler(self.c6 + self.c6_wire, self.c7, blocks.CLOCK_HZ, self.track_hz)

    def reset_time(self):
        """Time for the tune output to charge T from VSS through the reset switch."""
        corner = self.corner
        t_c = self.core.t_total + self.core.t_y + self.core.elec_t
        log = self._run("tune", blocks.tune_step_deck(corner, t_c))
        final = blocks.read_figures(log, ["vt_final"], "tune")["vt_final"]
        table = blocks.read_columns(corner.folder / "tune_step.txt",
                                    ["time", "t_level", "vt_level"], min_rows=20)
        return model.settle_time(table["time"], table["t_level"], final, model.RST_LIMIT_V)


class Transistors:
    """The whole channel's .noise and operating point at the same corner."""

    def __init__(self, parameters):
        corner = parameters.corner
        # R is known by its drain, source and well, whatever drives its gate, and
        # RT by its finger on T, with its gate on VTG and its well on VT. They are
        # X's and T's DC paths, so every other device's current on X and T is
        # leakage that they carry.
        resistor = model.find_device(corner.netlist, "alcap_core", ["x", None, "y", "y"],
                                     "sg13_hv_pmos", either_way=True)
        resistor_t = model.find_device(corner.netlist, "alcap_core", ["t", "vtg", None, "vt"],
                                       "sg13_hv_pmos", either_way=True)
        on_net = {net: [device for device in model.devices_on(corner.netlist, "alcap_core", net)
                        if device[0] != path]
                  for net, path in (("x", resistor), ("t", resistor_t))}
        if not on_net["x"]:
            raise MeasureError(f"{corner.netlist}: no device on X besides R")
        probes = sorted({(instance, name) for devices in on_net.values()
                         for instance, name, _letters in devices})
        start = time.monotonic()
        log = blocks.run_deck(corner, "channel", blocks.channel_deck(corner, probes))
        parameters.times["channel"] = time.monotonic() - start
        names = [blocks.probe_name(instance, letter) for instance, _name in probes
                 for letter in "dgsb"]
        figures = blocks.read_figures(log, ["channel_gain_1k", "channel_noise"] + names,
                                      "channel")
        # current from the net into each device, over its terminals there
        self.leakage = {net: {instance: model.terminal_current(
                                  {letter: figures[blocks.probe_name(instance, letter)]
                                   for letter in "dgsb"},
                                  letters)
                              for instance, _name, letters in devices}
                        for net, devices in on_net.items()}
        self.gain = figures["channel_gain_1k"]
        if not 10 < self.gain < 200:
            raise MeasureError(f"channel gain {self.gain:.3g} at 1 kHz is not a gain near 108")
        self.noise = figures["channel_noise"] / self.gain

        # the noise bench's estimate at COL, from the same density
        table = blocks.read_columns(corner.folder / "channel_noise_wide.txt",
                                    ["frequency", "channel_output", "channel_input"],
                                    min_rows=100)
        pole = model.filter_pole(parameters.c6 + parameters.c6_wire, parameters.c7)
        self.noise_col = measure.column_estimate(
            table["frequency"], table["channel_output"], table["channel_input"], pole,
            blocks.CLOCK_HZ, model.BAND_HZ, model.REFERENCE_HZ)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def tone_amplitude(channel, input_vpp=THD_INPUT_VPP, frequency=THD_TONE_HZ):
    """Peak of a tone at OUT."""
    return input_vpp / 2 * abs(channel.gain(frequency)[0])


def main():
    parser = argparse.ArgumentParser(
        description="simulate the channel's blocks at the run's corner, build the model "
                    "and compare its noise with the channel's .noise")
    parser.parse_args()
    start = time.monotonic()

    try:
        corner = blocks.Corner.from_environment()
        parameters = Parameters(corner)
        parameters.filter_and_follower()
        sampler = parameters.sampler()
        rst_settle = parameters.reset_time()
        transistors = Transistors(parameters)

        channel = parameters.channel()
        temp = corner.temp
        core = parameters.core

        # gain and corners
        gain = channel.midband_gain()
        gain_error_db = 20 * math.log10(gain / transistors.gain)
        corners = {code: channel.with_conductance(value).high_pass_hz()
                   for code, value in parameters.r_conductance.items()}
        low_pass = model.low_pass_hz(parameters.c6 + parameters.c6_wire, parameters.c7,
                                     blocks.CLOCK_HZ)
        low_pass_block = model.sampled_corner_hz(parameters.filter_pole, blocks.CLOCK_HZ)

        # noise
        shares = channel.input_noise(parameters.ota_fit, temp)
        noise = math.sqrt(sum(value ** 2 for value in shares.values()))
        error_pct = model.noise_error_pct(noise, transistors.noise)

        # noise at COL, and the sampler's own kT/C apart
        noise_col = channel.column_noise(parameters.ota_fit, temp, sampler)
        col_error_pct = model.noise_error_pct(noise_col, transistors.noise_col)
        column_gain = gain * sampler.gain(model.REFERENCE_HZ)
        ktc = math.sqrt(sampler.ktc_power(temp)) / column_gain

        # pseudo-resistors and the T node
        r_conductance = parameters.r_conductance[blocks.MID_CODE]
        t_capacitance = core.t_total + core.t_y + core.elec_t
        t_pole = model.t_pole_hz(parameters.rt_conductance, t_capacitance)

        # settled shift at the thd bench's tone
        amplitude = tone_amplitude(channel)
        t_ratio = channel.t_ratio(THD_TONE_HZ).real
        shift = model.settled_shift(parameters.surface, amplitude, parameters.ls_gain, t_ratio)

        # settling
        feedback_c = core.c1 / gain
        fast_hz = model.high_pass_hz(parameters.fast_conductance, parameters.ls_gain, feedback_c)
        fast_tau = model.time_constant(fast_hz)
        release_tau = model.time_constant(corners[blocks.MID_CODE])
        tail = model.tail_settle_s(gain, core.c1)

        # DC current of each device on X and T against UT/(5R) at mid-code
        leak_limit = model.leakage_limit(temp, parameters.r_conductance[blocks.MID_CODE])
        currents = [(abs(value), f"{net.upper()} {instance}")
                    for net in ("x", "t") for instance, value in transistors.leakage[net].items()]
        worst_leak, worst_device = max(currents)
    except MeasureError as error:
        sys.exit(f"model_bench: {error}")

    # parameters
    print(f"note: corner {corner.name}, block runs "
          + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in parameters.times.items()))
    print(f"note: C1 {core.c1 * 1e15:.2f} fF, C2 {core.c2 * 1e15:.2f} fF, "
          f"C3 {core.c3 * 1e15:.2f} fF, C4 {core.c4 * 1e15:.2f} fF, "
          f"X-OUT {core.x_out * 1e15:.3f} fF, X-Y {core.x_y * 1e15:.3f} fF, "
          f"ideal gain {model.ideal_gain(core.c1, core.c2, core.c3, core.c4):.2f}")
    print(f"note: OTA gm {parameters.ota_gm * 1e6:.2f} uS, Cin {parameters.ota_cin * 1e15:.1f} fF, "
          f"Crev {parameters.ota_creverse * 1e15:.3f} fF, "
          f"gain {abs(parameters.ota_gain(1.0)[0]):.0f} at 1 Hz, "
          f"{abs(parameters.ota_gain(1e3)[0]):.0f} at 1 kHz")
    fit = parameters.ota_fit
    print(f"note: OTA density white {math.sqrt(fit.white) * 1e9:.2f} nV/rtHz, flicker "
          f"{math.sqrt(fit.flicker) * 1e9:.1f} nV/rtHz at 1 Hz, slope {fit.slope:.3f}, "
          f"corner {fit.corner_hz():.0f} Hz")
    print(f"note: R {parameters.r_conductance[blocks.MID_CODE]:.3e} S at mid-code, "
          f"T to VT {parameters.rt_conductance:.3e} S, FAST {parameters.fast_conductance:.3e} S, "
          f"VFAST {parameters.vfast:.4f} V, level shift gain {parameters.ls_gain:.4f}")
    print(f"note: largest DC current into a device on X or T {worst_leak * 1e15:.3f} fA "
          f"({worst_device}), UT/(5R) {leak_limit * 1e15:.3f} fA; "
          + ", ".join(f"{net.upper()} {instance} {value * 1e15:.3f} fA"
                      for net in ("x", "t") for instance, value in transistors.leakage[net].items()))
    print(f"note: C5 {parameters.c5 * 1e15:.1f} fF and OTA load {parameters.load_c * 1e15:.1f} fF "
          f"at OUT, C6 {parameters.c6 * 1e15:.1f} fF with {parameters.c6_wire * 1e15:.1f} fF "
          f"of wires, C7 {parameters.c7 * 1e15:.1f} fF, tracking pole of S1 and S3 "
          f"{parameters.track_hz / 1e6:.1f} MHz")
    if parameters.schematic_core:
        print("note: alcap_core is a schematic here, with no extracted wires, so every "
              "coupling of X reads 0")
    print(f"note: noise at COL is an estimate, since ngspice has no periodic noise analysis; "
          f"model {noise_col * 1e6:.3f} uVrms against {transistors.noise_col * 1e6:.3f} uVrms "
          f"from the channel's .noise ({col_error_pct:+.2f}%), the switches' kT/C "
          f"{ktc * 1e6:.3f} uVrms apart")
    print(f"note: T's pole {t_pole:.3g} Hz on {t_capacitance * 1e15:.0f} fF, "
          f"{t_pole / corners[blocks.MID_CODE]:.2e} of the high-pass corner")
    print("note: noise shares "
          + ", ".join(f"{name} {value * 1e6:.3f}" for name, value in shares.items())
          + " uVrms")

    figures = {
        "gain_vv":                gain,
        "gain_transistor_vv":     transistors.gain,
        "gain_error_db":          gain_error_db,
        "hp_hz":                  corners[blocks.MID_CODE],
        "lp_hz":                  low_pass,
        "lp_block_hz":            low_pass_block,
        "filter_gain":            parameters.filter_gain,
        "follower_gain":          parameters.follower_gain,
        "ota_gm_us":              parameters.ota_gm * 1e6,
        "ota_cin_ff":             parameters.ota_cin * 1e15,
        "noise_gain":             model.noise_gain(core.c1, core.c2, core.c3, core.c4,
                                                   parameters.ota_cin + core.x_out + core.x_y),
        "noise_uvrms":            noise * 1e6,
        "noise_transistor_uvrms": transistors.noise * 1e6,
        "noise_error_pct":        error_pct,
        "noise_col_uvrms":        noise_col * 1e6,
        "noise_col_transistor_uvrms": transistors.noise_col * 1e6,
        "noise_col_error_pct":    abs(col_error_pct),
        "noise_ktc_uvrms":        ktc * 1e6,
        "track_mhz":              parameters.track_hz / 1e6,
        "c5_ff":                  parameters.c5 * 1e15,
        "x_t_ff":                 parameters.couplings["t"] * 1e15,
        "x_out_ff":               parameters.couplings["out"] * 1e15,
        "x_y_ff":                 parameters.couplings["y"] * 1e15,
        "x_vdd_ff":               parameters.couplings["vdd"] * 1e15,
        "r_conductance_fs":       r_conductance * 1e15,
        "t_conductance_fs":       parameters.rt_conductance * 1e15,
        "rt_ratio":               r_conductance / parameters.rt_conductance,
        "t_pole_hz":              t_pole,
        "t_pole_ratio":           t_pole / corners[blocks.MID_CODE],
        "shift_mv":               abs(shift) * 1e3,
        "shift_signed_mv":        shift * 1e3,
        "tone_peak_mv":           amplitude * 1e3,
        "fast_tau_ms":            fast_tau * 1e3,
        "fast_decay_ms":          model.FAST_TIME_CONSTANTS * fast_tau * 1e3,
        "tail_settle_ms":         tail * 1e3,
        "rst_settle_ms":          rst_settle * 1e3,
        "release_tau_s":          release_tau,
        "x_leak_sum_fa":          sum(transistors.leakage["x"].values()) * 1e15,
        "leak_max_fa":            worst_leak * 1e15,
        "leak_limit_fa":          leak_limit * 1e15,
        "leak_ratio":             worst_leak / leak_limit,
    }
    for code, value in corners.items():
        figures[f"hp_code{code}_hz"] = value
    try:
        for name, value in figures.items():
            print_figure(name, value)
    except MeasureError as error:
        sys.exit(f"model_bench: {error}")
    print(f"note: model bench took {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
