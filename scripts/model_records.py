#!/usr/bin/env python3
# ==============================================================================
# model_records.py    model sweeps too long for sign-off
# ==============================================================================

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from alcap import blocks, model  # noqa: E402
from alcap.measure import MeasureError, corner_names, print_figure  # noqa: E402
from model_bench import THD_TONE_HZ, Parameters  # noqa: E402

AMPLITUDES_VPP = (0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 8e-3, 10e-3)
HARMONICS      = range(2, 10)
SAMPLES        = 512
NOISE_BAND_HZ  = (1.0, 100e3)
RECORDS        = ("thd_sweep", "hp_codes", "noise_density", "shift_sweep")


# ------------------------------------------------------------------------------
# THD
# ------------------------------------------------------------------------------

def column_waveform(parameters, channel, input_vpp, shift, transfer):
    """One period of COL for a tone at the input, from the static nonlinearities.

    OUT carries the linear gain and the settled shift, less the OTA's
    nonlinear input error times Ctot/Cg. The filter passes each harmonic with
    its own gain, and the follower's DC transfer maps F to COL.
    """
    out_levels, input_error = transfer
    core = channel.core
    resting = parameters.surface.resting_y()
    out_rest = parameters.voref + (resting - parameters.ls_level) / parameters.ls_gain

    slope = (np.interp(out_rest + 1e-3, out_levels, input_error)
             - np.interp(out_rest - 1e-3, out_levels, input_error)) / 2e-3
    total_c = core.source_c() + parameters.ota_cin
    feedback_c = core.c1 / channel.midband_gain()

    def error(out):
        linear = np.interp(out_rest, out_levels, input_error) + slope * (out - out_rest)
        return np.interp(out, out_levels, input_error) - linear

    # OUT = ideal + Ctot/Cg e(OUT), solved by bisection; the left side rises with OUT
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    amplitude = input_vpp / 2 * abs(channel.gain(THD_TONE_HZ)[0])
    ideal = out_rest + shift + amplitude * np.sin(phase)
    low = np.full(SAMPLES, out_levels[0])
    high = np.full(SAMPLES, out_levels[-1])
    for _ in range(60):
        out = (low + high) / 2
        above = out - ideal - total_c / feedback_c * error(out) > 0
        high = np.where(above, out, high)
        low = np.where(above, low, out)
    out = (low + high) / 2

    # filter, harmonic by harmonic
    spectrum = np.fft.rfft(out - parameters.voref)
    pole = parameters.filter_pole
    for index in range(1, spectrum.size):
        omega = 2 * np.pi * index * THD_TONE_HZ / blocks.CLOCK_HZ
        spectrum[index] *= parameters.filter_gain * (1 - pole) / (1 - pole * np.exp(-1j * omega))
    spectrum[0] *= parameters.filter_gain
    f_offset = np.fft.irfft(spectrum, SAMPLES)

    f_grid, col = parameters.follower_transfer
    return np.interp(f_offset, f_grid, col), out


def thd_percent(waveform):
    spectrum = np.abs(np.fft.rfft(waveform)) / len(waveform)
    fundamental = spectrum[1]
    return 100 * math.sqrt(sum(spectrum[index] ** 2 for index in HARMONICS)) / fundamental


# ------------------------------------------------------------------------------
# Records at one corner
# ------------------------------------------------------------------------------

def record(name, corner):
    folder = ROOT / "build" / "records"
    folder.mkdir(parents=True, exist_ok=True)
    rows = []

    if name == "hp_codes":
        parameters = Parameters(corner, grid=False)
        channel = parameters.channel()
        for code in blocks.CODES:
            value = channel.with_conductance(parameters.r_conductance[code]).high_pass_hz()
            rows.append({"code": f"{code:03b}", "vt_v": f"{parameters.vt[code]:.4f}",
                         "r_conductance_s": f"{parameters.r_conductance[code]:.4g}",
                         "hp_hz": f"{value:.4g}"})
            print_figure(f"hp_code{code}_hz", value)

    elif name == "noise_density":
        parameters = Parameters(corner, grid=False)
        channel = parameters.channel()
        blocks.run_deck(corner, "channel", blocks.channel_deck(corner, band=NOISE_BAND_HZ,
                                                               points=5))
        table = blocks.read_columns(corner.folder / "channel_noise.txt",
                                    ["frequency", "channel_density"], min_rows=20)
        gain_log = blocks.read_figures((corner.folder / "channel.log").read_text(),
                                       ["channel_gain_1k"], "channel")
        frequency = table["frequency"]
        shares = channel.output_density(frequency, parameters.ota_fit, corner.temp)
        gain = channel.midband_gain()
        for index, value in enumerate(frequency):
            row = {"frequency_hz": f"{value:.4g}"}
            total = 0.0
            for share, density in shares.items():
                row[f"{share}_nv"] = f"{math.sqrt(density[index]) / gain * 1e9:.4g}"
                total += density[index]
            row["model_nv"] = f"{math.sqrt(total) / gain * 1e9:.4g}"
            transistor = table["channel_density"][index] / gain_log["channel_gain_1k"]
            row["transistor_nv"] = f"{transistor * 1e9:.4g}"
            rows.append(row)
        print_figure("points", len(rows))

    elif name in ("thd_sweep", "shift_sweep"):
        parameters = Parameters(corner)
        channel = parameters.channel()
        t_ratio = channel.t_ratio(THD_TONE_HZ).real
        if name == "thd_sweep":
            parameters.filter_and_follower()
            blocks.run_deck(corner, "ota_transfer", blocks.ota_transfer_deck(corner))
            table = blocks.read_columns(corner.folder / "ota_transfer.txt",
                                        ["out_level", "input_error"], min_rows=50)
            order = np.argsort(table["out_level"])
            transfer = (table["out_level"][order], table["input_error"][order])
        for vpp in AMPLITUDES_VPP:
            amplitude = vpp / 2 * abs(channel.gain(THD_TONE_HZ)[0])
            try:
                shift = model.settled_shift(parameters.surface, amplitude,
                                            parameters.ls_gain, t_ratio)
                found = f"{shift * 1e3:.3f}"
            except MeasureError as error:
                shift, found = None, f"failed: {error}"
            row = {"input_mvpp": f"{vpp * 1e3:g}", "out_peak_mv": f"{amplitude * 1e3:.1f}",
                   "shift_mv": found}
            if name == "thd_sweep":
                if shift is None:
                    row["thd_pct"] = "failed: no settled level"
                else:
                    col, out = column_waveform(parameters, channel, vpp, shift, transfer)
                    row["out_low_v"] = f"{out.min():.4f}"
                    row["out_high_v"] = f"{out.max():.4f}"
                    row["thd_pct"] = f"{thd_percent(col):.4g}"
            rows.append(row)
        print_figure("points", len(rows))

    path = folder / f"{name}.{corner.name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# ------------------------------------------------------------------------------
# Collection
# ------------------------------------------------------------------------------

def collect(name, target, folder=ROOT / "build" / "records", output=None):
    """Join the corners' files into doc/records/NAME.csv, a failed corner as a note."""
    folder = pathlib.Path(folder)
    output = ROOT / "doc" / "records" / f"{name}.csv" if output is None else pathlib.Path(output)
    lines = [f"# generated by `make {target}` (scripts/model_records.py), model at each corner"]
    header = None
    body = []
    for corner in corner_names():
        path = folder / f"{name}.{corner}.csv"
        log = folder / f"{name}.{corner}.log"
        if not path.is_file():
            reason = "no result"
            if log.is_file():
                text = [line for line in log.read_text().splitlines() if "model_records:" in line]
                reason = text[-1].split("model_records:", 1)[1].strip() if text else reason
            lines.append(f"# {corner}: failed, {reason}")
            continue
        with path.open() as handle:
            rows = list(csv.reader(handle))
        if header is None:
            header = ["corner"] + rows[0]
        body += [[corner] + row for row in rows[1:]]
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        handle.write("\n".join(lines) + "\n")
        if header is not None:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(header)
            writer.writerows(body)
    print(f"wrote {output}")
    if header is None:
        raise MeasureError(f"no corner gave a {name} record")


def main():
    parser = argparse.ArgumentParser(description="model records at the run's corner, "
                                                 "or their collection into doc/records")
    parser.add_argument("record", choices=RECORDS + ("corners",),
                        help="a record, or 'corners' to list the corners of the locked limits")
    parser.add_argument("--collect", metavar="TARGET",
                        help="join build/records/RECORD.CORNER.csv into doc/records")
    args = parser.parse_args()
    try:
        if args.record == "corners":
            print(" ".join(corner_names()))
        elif args.collect:
            collect(args.record, args.collect)
        else:
            record(args.record, blocks.Corner.from_environment())
    except MeasureError as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main()
