#!/usr/bin/env python3
# ==============================================================================
# thd_post.py    distortion at COL and swing at OUT
# ==============================================================================

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402

FUNDAMENTAL_HZ = 2000
HIGHEST        = 9

OUT  = "v(xdut.out)"
FOUT = "v(xdut.xcore.xota_fout)"
POUT = "v(xdut.xcore.xota_pout)"


def main():
    parser = argparse.ArgumentParser(
        description="print thd_pct, the swing, trend and extremes of the levels, and the output "
                    "stage's headroom from $SIGNOFF_DIR/thd.txt")
    parser.add_argument("--settle", type=float, default=1e-3,
                        help="earliest window start in s")
    parser.add_argument("--window", type=float, default=2e-3,
                        help="window length in s, ending at the end of the record")
    parser.add_argument("--temp", help="temperature in C, instead of $SIGNOFF_TEMP")
    args = parser.parse_args()

    try:
        if args.temp is not None:
            temp = measure.celsius(args.temp, "--temp")
        else:
            temp = measure.celsius(os.environ.get("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        vdsat = measure.saturation_voltage(temp)

        table = measure.read_table(measure.signoff_dir() / "thd.txt",
                                   ["time", "v(col)", OUT, "v(xdut.f)", FOUT, POUT], scale="time")
        stop = float(table["time"][-1])
        start = stop - args.window
        if start < args.settle * (1 - 1e-9):
            raise measure.MeasureError(f"record ends at {stop:g} s, too short for a "
                                       f"{args.window:g} s window after {args.settle:g} s")
        column = measure.harmonic_fit(table["time"], table["v(col)"], FUNDAMENTAL_HZ,
                                      start, stop, HIGHEST)
        output = measure.harmonic_fit(table["time"], table[OUT], FUNDAMENTAL_HZ,
                                      start, stop, HIGHEST)
        thd = measure.thd_percent(column.amplitudes, column.floor)
        if not output.amplitudes[0] > output.floor:
            raise measure.MeasureError(f"no {FUNDAMENTAL_HZ} Hz tone at OUT")
        swing = 2e3 * output.amplitudes[0]
        window = (table["time"] >= start) & (table["time"] <= stop)
        extremes = {node: (float(table[column][window].max()), float(table[column][window].min()))
                    for node, column in (("out", OUT), ("f", "v(xdut.f)"), ("col", "v(col)"))}
        trend = 1e3 * output.trend_change

        # OUT against the saturation edges of the output cascodes
        floor = table[FOUT][window] + vdsat
        ceiling = table[POUT][window] - vdsat
        stage = measure.headroom(table[OUT][window], floor, ceiling)
    except measure.MeasureError as error:
        sys.exit(f"thd_post: {error}")

    print(f"note: window {start * 1e3:g} ms to {stop * 1e3:g} ms, "
          f"fit residual {column.residual * 1e6:.3g} uV rms at COL")
    measure.print_figure("thd_pct", thd)
    measure.print_figure("out_swing_mvpp", swing)
    measure.print_figure("out_trend_mv", trend)
    for node, (high, low) in extremes.items():
        measure.print_figure(f"{node}_high_v", high)
        measure.print_figure(f"{node}_low_v", low)
    measure.print_figure("out_floor_v", floor[stage.low_index])
    measure.print_figure("out_ceiling_v", ceiling[stage.high_index])
    measure.print_figure("nmos_cascode_margin_mv", 1e3 * stage.low_margin)
    measure.print_figure("pmos_cascode_margin_mv", 1e3 * stage.high_margin)


if __name__ == "__main__":
    main()
