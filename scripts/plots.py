#!/usr/bin/env python3
# ==============================================================================
# plots.py    datasheet plots from runs and model records
# ==============================================================================

import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import FancyArrowPatch, FancyBboxPatch  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402
from alcap.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

CORNERS      = ("tt", "ss_cold", "ff_hot")
COLOURS      = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE_INCHES  = (5.0, 3.2)
DPI          = 100

AC_GAIN      = "mag(v(xdut.out))"
AC_PHASE     = "cph(v(xdut.out))"
REFERENCE_HZ = 1e3

# window and tones of the lpf bench's post script
LPF_START    = 0.5e-3
LPF_STOP     = 2.5e-3
LPF_TONES_HZ = (1000, 6000, 6500, 7000, 7500, 8000, 8500, 9000)

SETTLE_WINDOW_V  = (0.50, 0.65)
SETTLE_OFFSET_MV = 10.0

HP_COLUMNS  = ("code", "corner", "hp_hz")
THD_COLUMNS = ("amplitude_mvpp", "thd_pct")
THD_LIMIT   = 1.0
THD_ROW_MVPP = 3.0


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_file(runs, bench, corner, name):
    """Path of a file that a deck wrote in the run folder of one bench and corner."""
    path = pathlib.Path(runs) / f"{bench}-{corner}" / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; make it with `signoff sim signoff/alcap.toml "
                           f"{bench} --corner {corner} --samples 0 --out {pathlib.Path(runs) / f'{bench}-{corner}'}`")
    return path


def read_pairs(path, names, min_rows=2):
    """Read a wrdata table written without wr_singlescale and wr_vecnames, in which each
    vector follows its own copy of the scale, into the scale and the named vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    rows = []
    width = 2 * len(names)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {width} expected "
                               f"for {' '.join(names)} each with its scale")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    data = np.array(rows)
    scale = data[:, 0]
    for index in range(2, width, 2):
        if not np.array_equal(data[:, index], scale):
            raise MeasureError(f"{path}: the scale of {names[index // 2]} differs from the first")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not increasing")
    table = {"scale": scale}
    table.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return table


def read_ac(runs, corner):
    """Frequency, gain in dB and phase in degrees at OUT from one ac run."""
    magnitude = measure.read_table(run_file(runs, "ac", corner, "ac.txt"),
                                   ["frequency", AC_GAIN], scale="frequency")
    phase = measure.read_table(run_file(runs, "ac", corner, "ac_phase.txt"),
                               ["frequency", AC_PHASE], scale="frequency")
    frequency = magnitude["frequency"]
    if not np.array_equal(frequency, phase["frequency"]):
        raise MeasureError(f"ac run at {corner}: ac.txt and ac_phase.txt have different sweeps")
    if np.any(magnitude[AC_GAIN] <= 0):
        raise MeasureError(f"ac run at {corner}: a gain of zero or below in ac.txt")
    return frequency, 20 * np.log10(magnitude[AC_GAIN]), np.degrees(phase[AC_PHASE])


def read_noise(runs, corner):
    """Frequency and output noise density referred to the input by the 1 kHz gain."""
    path = run_file(runs, "noise", corner, "noise_density.txt")
    table = read_pairs(path, ("onoise_spectrum", "inoise_spectrum"))
    frequency, output, source = table["scale"], table["onoise_spectrum"], table["inoise_spectrum"]
    if np.any(frequency <= 0) or np.any(output <= 0) or np.any(source <= 0):
        raise MeasureError(f"{path}: a frequency or density of zero or below")
    if not frequency[0] <= REFERENCE_HZ <= frequency[-1]:
        raise MeasureError(f"{path}: {REFERENCE_HZ:g} Hz lies outside the sweep")
    gain = 10 ** np.interp(math.log10(REFERENCE_HZ), np.log10(frequency), np.log10(output / source))
    return frequency, output / gain


def read_lowpass(runs, corner):
    """Tone frequencies, gains from the source to COL relative to 1 kHz, and the corner,
    as the lpf bench's post script reads them."""
    path = run_file(runs, "lpf", corner, "lpf.txt")
    table = measure.read_table(path, ["time", "v(vsrc)", "v(col)"], scale="time")
    source = measure.fit_tones(table["time"], table["v(vsrc)"], LPF_TONES_HZ, LPF_START, LPF_STOP)
    column = measure.fit_tones(table["time"], table["v(col)"], LPF_TONES_HZ, LPF_START, LPF_STOP)
    if not (source.amplitudes.min() > source.floor and column.amplitudes.min() > column.floor):
        raise MeasureError(f"{path}: a tone is missing at the source or at COL")
    gains = column.amplitudes / source.amplitudes
    relative = 20 * np.log10(gains / gains[LPF_TONES_HZ.index(REFERENCE_HZ)])
    corner_hz = measure.corner(LPF_TONES_HZ, gains, REFERENCE_HZ, side="high")
    return np.array(LPF_TONES_HZ, dtype=float), relative, corner_hz


def read_settle(runs, corner):
    """Time, OUT, and T less VT from one settle run."""
    path = run_file(runs, "settle", corner, "settle.txt")
    names = ("v(xdut.out)", "v(xdut.xcore.t)", "v(xdut.vt)", "v(xdut.xcore.x)", "v(ref)")
    table = read_pairs(path, names)
    return table["scale"], table["v(xdut.out)"], table["v(xdut.xcore.t)"] - table["v(xdut.vt)"]


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

def read_record(path, columns):
    """Read a CSV record with a header into lists keyed by column, numbers where they parse."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the model's record is not made yet?)")
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    rows = [row for row in rows if any(field.strip() for field in row)]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    header = [field.strip().lower() for field in rows[0]]
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (header has {','.join(header)})")

    table = {column: [] for column in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, the header names {len(header)}")
        for column, field in zip(header, row):
            table[column].append(field.strip())
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows) - 1} data rows, at least 2 needed")
    return table


def numbers(path, table, column, positive=True):
    values = []
    for number, field in enumerate(table[column], 2):
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {column} '{field}' is not a number") from None
        if not math.isfinite(value) or (positive and value <= 0):
            raise MeasureError(f"{path}:{number}: {column} {field} is not a finite positive number")
        values.append(value)
    return np.array(values)


def tune_code(path, number, text):
    """A tune code written either as three bits (100) or as an integer from 0 to 7."""
    if len(text) == 3 and set(text) <= {"0", "1"}:
        return int(text, 2)
    try:
        value = int(text)
    except ValueError:
        raise MeasureError(f"{path}:{number}: code '{text}' is neither three bits nor an integer") from None
    if not 0 <= value <= 7:
        raise MeasureError(f"{path}:{number}: code {value} lies outside 0 to 7")
    return value


def read_hp_record(path):
    """Tune codes, corner names and high-pass corners from the model's record."""
    table = read_record(path, HP_COLUMNS)
    codes = np.array([tune_code(path, number, text) for number, text in enumerate(table["code"], 2)])
    corners = table["corner"]
    if not all(corners):
        raise MeasureError(f"{path}: a row has no corner name")
    return codes, corners, numbers(path, table, "hp_hz")


def read_thd_record(path):
    """Amplitudes, THD and, where the record has the column, corner names."""
    table = read_record(path, THD_COLUMNS)
    amplitude = numbers(path, table, "amplitude_mvpp")
    thd = numbers(path, table, "thd_pct", positive=False)
    if np.any(thd < 0):
        raise MeasureError(f"{path}: a negative thd_pct")
    corners = table.get("corner", ["model"] * len(amplitude))
    return amplitude, thd, corners


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, sharex=rows > 1, squeeze=False)
    return fig, axes[:, 0]


def save(fig, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def plot_gain(runs, out):
    fig, (gain_axis, phase_axis) = figure(2)
    for corner in CORNERS:
        frequency, gain, phase = read_ac(runs, corner)
        gain_axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner, linewidth=1)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner], linewidth=1)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_ylim(-10, 45)
    gain_axis.legend(fontsize=7, loc="lower center")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    return save(fig, out / "gain_phase.png")


def plot_noise(runs, out):
    fig, (axis,) = figure()
    for corner in CORNERS:
        frequency, density = read_noise(runs, corner)
        axis.loglog(frequency, 1e9 * density, color=COLOURS[corner], label=corner, linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    return save(fig, out / "noise_density.png")


def plot_lowpass(runs, out):
    fig, (axis,) = figure()
    tones, relative, corner_hz = read_lowpass(runs, "tt")
    axis.semilogx(tones / 1e3, relative, "o", color=COLOURS["tt"], markersize=4,
                  label="tt, tones at COL")
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(corner_hz / 1e3, color="grey", linestyle=":", linewidth=0.8)
    axis.annotate(f"{corner_hz:.0f} Hz", (corner_hz / 1e3, -3), textcoords="offset points",
                  xytext=(6, 6), fontsize=7)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain re 1 kHz (dB)")
    axis.set_xticks([1, 2, 5, 10])
    axis.set_xticklabels(["1", "2", "5", "10"])
    axis.set_xlim(0.8, 11)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.tick_params(labelsize=7)
    return save(fig, out / "lowpass.png")


def plot_settle(runs, out):
    fig, (out_axis, offset_axis) = figure(2)
    time, output, offset = read_settle(runs, "tt")
    out_axis.axhspan(*SETTLE_WINDOW_V, color="tab:green", alpha=0.12, linewidth=0)
    out_axis.plot(1e3 * time, output, color=COLOURS["tt"], linewidth=0.8)
    out_axis.set_ylabel("OUT (V)")
    out_axis.set_ylim(0, 0.8)

    # Clipped, because T is pulled far from VT in the supply ramp and by the step.
    offset_axis.plot(1e3 * time, 1e3 * offset, color="tab:purple", linewidth=0.8)
    offset_axis.set_ylim(-SETTLE_OFFSET_MV, SETTLE_OFFSET_MV)
    offset_axis.set_ylabel("T - VT (mV)")
    offset_axis.set_xlabel("time (ms)")
    for axis in (out_axis, offset_axis):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    return save(fig, out / "settle.png")


def plot_hp_code(record, out):
    codes, corners, corner_hz = read_hp_record(record)
    fig, (axis,) = figure()
    for name in dict.fromkeys(corners):
        chosen = np.array([corner == name for corner in corners])
        order = np.argsort(codes[chosen])
        axis.semilogy(codes[chosen][order], corner_hz[chosen][order], "o-", markersize=4,
                      linewidth=1, color=COLOURS.get(name), label=name)
    axis.set_xticks(range(8))
    axis.set_xticklabels([format(code, "03b") for code in range(8)])
    axis.set_xlabel("tune code")
    axis.set_ylabel("high-pass corner (Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    return save(fig, out / "hp_code.png")


def plot_thd_amplitude(record, out):
    amplitude, thd, corners = read_thd_record(record)
    fig, (axis,) = figure()
    for name in dict.fromkeys(corners):
        chosen = np.array([corner == name for corner in corners])
        order = np.argsort(amplitude[chosen])
        axis.plot(amplitude[chosen][order], thd[chosen][order], "o-", markersize=4, linewidth=1,
                  color=COLOURS.get(name), label=name)
    axis.axhline(THD_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(THD_ROW_MVPP, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input amplitude (mVpp)")
    axis.set_ylabel("THD at COL (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    return save(fig, out / "thd_amplitude.png")


# ------------------------------------------------------------------------------
# Block diagram
# ------------------------------------------------------------------------------

BLOCKS = {
    "tune":      (0.2, 4.0, 1.5, 1.0, "alcap_tune\nVT from code"),
    "ctrl":      (2.4, 4.0, 1.5, 1.0, "alcap_ctrl\nRTL"),
    "clock":     (4.6, 4.0, 1.5, 1.0, "alcap_nonoverlap"),
    "electrode": (0.2, 2.2, 1.5, 1.0, "electrode\nmodel"),
    "core":      (2.4, 2.2, 1.5, 1.0, "alcap_core\nOTA, C1 to C4,\nR, RT, LS"),
    "lpf":       (4.6, 2.2, 1.5, 1.0, "alcap_lpf\nS1 to S4,\nC6, C7"),
    "buffer":    (6.8, 2.2, 1.5, 1.0, "alcap_buffer\nfollower"),
    "column":    (9.0, 2.2, 1.0, 1.0, "COL\n2 pF"),
    "bias":      (2.4, 0.4, 5.9, 0.8, "alcap_bias\nmirror from IBIAS, VOREF, VSHIFT, VFAST"),
}

# polylines from source to sink, with a label beside the first segment
WIRES = (
    (((1.7, 2.5), (2.4, 2.5)), "ELEC"),
    (((3.9, 2.7), (4.6, 2.7)), "OUT"),
    (((6.1, 2.7), (6.8, 2.7)), "F"),
    (((8.3, 2.7), (9.0, 2.7)), ""),
    (((2.4, 4.5), (1.7, 4.5)), "TUNE"),
    (((0.95, 4.0), (0.95, 3.6), (2.1, 3.6), (2.1, 3.0), (2.4, 3.0)), ""),
    (((3.15, 4.0), (3.15, 3.2)), "RST, FAST"),
    (((5.35, 4.0), (5.35, 3.2)), "phases"),
    (((5.35, 5.6), (5.35, 5.0)), "CLK"),
    (((3.15, 1.2), (3.15, 2.2)), ""),
    (((5.35, 1.2), (5.35, 2.2)), ""),
    (((7.55, 1.2), (7.55, 2.2)), ""),
    (((1.6, 0.8), (2.4, 0.8)), "IBIAS"),
)


def plot_blocks(out):
    fig, axis = plt.subplots(figsize=SIZE_INCHES)
    for name, (x, y, width, height, text) in BLOCKS.items():
        shaded = name in ("electrode", "column")
        axis.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.03",
                                      facecolor="#eeeeee" if shaded else "#dde8f5",
                                      edgecolor="black", linewidth=0.8))
        axis.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=6)

    for points, label in WIRES:
        xs, ys = zip(*points)
        axis.plot(xs, ys, color="black", linewidth=0.8)
        axis.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>",
                                       mutation_scale=8, linewidth=0.8, color="black"))
        if label:
            (x0, y0), (x1, y1) = points[0], points[1]
            vertical = x0 == x1
            axis.text((x0 + x1) / 2 + (0.08 if vertical else 0), (y0 + y1) / 2 + (0 if vertical else 0.1),
                      label, ha="left" if vertical else "center", va="center" if vertical else "bottom",
                      fontsize=6)
    axis.text(1.05, 3.66, "VT", fontsize=6, va="bottom")

    axis.set_xlim(0, 10.2)
    axis.set_ylim(0.2, 5.8)
    axis.set_aspect("equal")
    axis.axis("off")
    return save(fig, out / "blocks.png")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

PLOTS = {
    "blocks":        lambda args: plot_blocks(args.out),
    "gain":          lambda args: plot_gain(args.runs, args.out),
    "noise":         lambda args: plot_noise(args.runs, args.out),
    "lowpass":       lambda args: plot_lowpass(args.runs, args.out),
    "settle":        lambda args: plot_settle(args.runs, args.out),
    "hp_code":       lambda args: plot_hp_code(args.hp_record, args.out),
    "thd_amplitude": lambda args: plot_thd_amplitude(args.thd_record, args.out),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="make the datasheet's PNGs from simulation "
                                                 "runs and the model's records")
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "plots",
                        help="folder of the runs, one BENCH-CORNER folder each")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--hp-record", type=pathlib.Path,
                        default=ROOT / "doc" / "records" / "hp_corner_code.csv")
    parser.add_argument("--thd-record", type=pathlib.Path,
                        default=ROOT / "doc" / "records" / "thd_amplitude.csv")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), metavar="PLOT",
                        help=f"plots to make, of {' '.join(PLOTS)}; every one by default")
    args = parser.parse_args(argv)

    failed = []
    for name in args.only or PLOTS:
        try:
            path = PLOTS[name](args)
        except MeasureError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{name}: {path} ({path.stat().st_size // 1024} kB)")
    if failed:
        print(f"plots: failed {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
