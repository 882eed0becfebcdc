#!/usr/bin/env python3
# ==============================================================================
# channel_post.py    channel gain and supply current
# ==============================================================================

import argparse
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402

SIGNAL_HZ    = 1000
CLOCK_PERIOD = 5e-6


def main():
    parser = argparse.ArgumentParser(
        description="print gain_db and idd_ua from $SIGNOFF_DIR/channel.txt")
    parser.add_argument("--settle", type=float, default=1e-3, help="window start in s")
    parser.add_argument("--window", type=float, default=2e-3, help="window length in s")
    parser.add_argument("--vdd", help="supply in V, instead of $SIGNOFF_VDD")
    args = parser.parse_args()

    try:
        if args.vdd is not None:
            vdd = measure.positive_number(args.vdd, "--vdd")
        elif "SIGNOFF_VDD" in os.environ:
            vdd = measure.positive_number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        else:
            raise measure.MeasureError("SIGNOFF_VDD is not set and no --vdd was given")

        table = measure.read_table(
            measure.signoff_dir() / "channel.txt",
            ["time", "v(vsrc)", "v(col)", "i(vdd)", "v(clkin)", "i(vclk)"], scale="time")
        time = table["time"]
        start, stop = args.settle, args.settle + args.window

        # gain
        source = measure.fit_tones(time, table["v(vsrc)"], [SIGNAL_HZ], start, stop)
        column = measure.fit_tones(time, table["v(col)"], [SIGNAL_HZ], start, stop)
        if not (source.amplitudes[0] > source.floor and column.amplitudes[0] > column.floor):
            raise measure.MeasureError(f"no {SIGNAL_HZ} Hz tone at the source or at COL")
        gain = 20 * math.log10(column.amplitudes[0] / source.amplitudes[0])

        # supply current
        # Source currents read negative while delivering, so the means are negated. The
        # clock's power is counted as current drawn from VDD.
        supply = -measure.periodic_mean(time, table["i(vdd)"], CLOCK_PERIOD, start, stop)
        clock = -measure.periodic_mean(time, table["v(clkin)"] * table["i(vclk)"],
                                       CLOCK_PERIOD, start, stop)
        idd = 1e6 * (supply + clock / vdd)
    except measure.MeasureError as error:
        sys.exit(f"channel_post: {error}")

    print(f"note: supply {supply * 1e6:.3f} uA, clock {clock * 1e6:.3f} uW at {vdd:g} V")
    measure.print_figure("gain_db", gain)
    measure.print_figure("idd_ua", idd)


if __name__ == "__main__":
    main()
