#!/usr/bin/env python3
# ==============================================================================
# ac_post.py    amplifier high-pass corner from the AC sweep
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402

REFERENCE_HZ = 1e3
GAIN         = "mag(v(xdut.out))"


def main():
    parser = argparse.ArgumentParser(
        description="print hp_hz, the amplifier's high-pass corner, from $SIGNOFF_DIR/ac.txt")
    parser.parse_args()

    try:
        table = measure.read_table(measure.signoff_dir() / "ac.txt",
                                   ["frequency", GAIN], scale="frequency")
        high_pass = measure.corner(table["frequency"], table[GAIN], REFERENCE_HZ, side="low")
        midband = measure.gain_db_at(table["frequency"], table[GAIN], REFERENCE_HZ)
    except measure.MeasureError as error:
        sys.exit(f"ac_post: {error}")

    print(f"note: gain at {REFERENCE_HZ:g} Hz is {midband:.3f} dB")
    measure.print_figure("hp_hz", high_pass)


if __name__ == "__main__":
    main()
