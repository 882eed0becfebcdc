#!/usr/bin/env python3
# ==============================================================================
# lpf_post.py    low-pass corner from the multitone transient
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402

TONES_HZ       = (1000, 6000, 6500, 7000, 7500, 8000, 8500, 9000)
REFERENCE_HZ   = 1000
SOURCE_BALANCE = 0.1        # smallest source tone over the largest, at least


def main():
    parser = argparse.ArgumentParser(
        description="print corner_hz, the low-pass corner at COL, from $SIGNOFF_DIR/lpf.txt")
    parser.add_argument("--settle", type=float, default=1e-3, help="window start in s")
    parser.add_argument("--window", type=float, default=2e-3, help="window length in s")
    args = parser.parse_args()

    try:
        table = measure.read_table(measure.signoff_dir() / "lpf.txt",
                                   ["time", "v(vsrc)", "v(col)"], scale="time")
        start, stop = args.settle, args.settle + args.window
        source = measure.fit_tones(table["time"], table["v(vsrc)"], TONES_HZ, start, stop)
        column = measure.fit_tones(table["time"], table["v(col)"], TONES_HZ, start, stop)

        smallest, largest = source.amplitudes.min(), source.amplitudes.max()
        if not largest > source.floor or smallest < SOURCE_BALANCE * largest:
            raise measure.MeasureError(f"source tones are unequal or missing "
                                       f"({smallest:.3g} V against {largest:.3g} V)")
        if not column.amplitudes.min() > column.floor:
            raise measure.MeasureError("a tone is missing at COL")
        gains = column.amplitudes / source.amplitudes
        corner = measure.corner(TONES_HZ, gains, REFERENCE_HZ, side="high")

        # The corner must fall between two of the upper tones to be interpolated there.
        if corner < TONES_HZ[1]:
            raise measure.MeasureError(f"gain is already 3 dB down at {TONES_HZ[1]} Hz, "
                                       "below the tone grid")
        relative = [measure.gain_db_at(TONES_HZ, gains, tone)
                    - measure.gain_db_at(TONES_HZ, gains, REFERENCE_HZ) for tone in TONES_HZ]
    except measure.MeasureError as error:
        sys.exit(f"lpf_post: {error}")

    print("note: gain re 1 kHz in dB " +
          " ".join(f"{tone / 1e3:g}k:{level:.2f}" for tone, level in zip(TONES_HZ, relative)))
    measure.print_figure("corner_hz", corner)


if __name__ == "__main__":
    main()
