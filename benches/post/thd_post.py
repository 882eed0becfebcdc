#!/usr/bin/env python3
# ==============================================================================
# thd_post.py    distortion at COL and swing at OUT
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402

FUNDAMENTAL_HZ = 2000
HIGHEST        = 9


def main():
    parser = argparse.ArgumentParser(
        description="print thd_pct, out_swing_mvpp and out_trend_mv from $SIGNOFF_DIR/thd.txt")
    parser.add_argument("--settle", type=float, default=1e-3,
                        help="earliest window start in s")
    parser.add_argument("--window", type=float, default=2e-3,
                        help="window length in s, ending at the end of the record")
    args = parser.parse_args()

    try:
        table = measure.read_table(measure.signoff_dir() / "thd.txt",
                                   ["time", "v(col)", "v(xdut.out)"], scale="time")
        stop = float(table["time"][-1])
        start = stop - args.window
        if start < args.settle * (1 - 1e-9):
            raise measure.MeasureError(f"record ends at {stop:g} s, too short for a "
                                       f"{args.window:g} s window after {args.settle:g} s")
        column = measure.harmonic_fit(table["time"], table["v(col)"], FUNDAMENTAL_HZ,
                                      start, stop, HIGHEST)
        output = measure.harmonic_fit(table["time"], table["v(xdut.out)"], FUNDAMENTAL_HZ,
                                      start, stop, HIGHEST)
        thd = measure.thd_percent(column.amplitudes, column.floor)
        if not output.amplitudes[0] > output.floor:
            raise measure.MeasureError(f"no {FUNDAMENTAL_HZ} Hz tone at OUT")
        swing = 2e3 * output.amplitudes[0]
        trend = 1e3 * output.trend_change
    except measure.MeasureError as error:
        sys.exit(f"thd_post: {error}")

    print(f"note: window {start * 1e3:g} ms to {stop * 1e3:g} ms, "
          f"fit residual {column.residual * 1e6:.3g} uV rms at COL")
    measure.print_figure("thd_pct", thd)
    measure.print_figure("out_swing_mvpp", swing)
    measure.print_figure("out_trend_mv", trend)


if __name__ == "__main__":
    main()
