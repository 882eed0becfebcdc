#!/usr/bin/env python3
# ==============================================================================
# noise_post.py    input noise at COL from OUT's aliases
# ==============================================================================

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from alcap import measure, model  # noqa: E402
from alcap.blocks import CLOCK_HZ  # noqa: E402

DENSITY = "noise_wide.txt"


def main():
    parser = argparse.ArgumentParser(
        description="print noise_col_uvrms, the input noise at COL, from OUT's density in "
                    f"$SIGNOFF_DIR/{DENSITY} and C6 and C7 of $SIGNOFF_NETLIST")
    parser.parse_args()

    try:
        table = measure.read_table(measure.signoff_dir() / DENSITY,
                                   ["frequency", "onoise_spectrum", "inoise_spectrum"],
                                   scale="frequency")
        netlist = os.environ.get("SIGNOFF_NETLIST", "").strip()
        if not netlist:
            raise measure.MeasureError("SIGNOFF_NETLIST is not set")
        cap_corner = os.environ.get("SIGNOFF_CAP", "").strip() or "typ"
        c6, c6_wire, c7 = model.filter_capacitances(netlist, cap_corner)
        pole = model.filter_pole(c6 + c6_wire, c7)

        frequency = table["frequency"]
        output = table["onoise_spectrum"]
        noise_col = measure.column_estimate(frequency, output, table["inoise_spectrum"], pole,
                                            CLOCK_HZ, model.BAND_HZ, model.REFERENCE_HZ)
        inband = model.integrate(frequency, output ** 2, *model.BAND_HZ)
        folded = measure.sampled_noise(frequency, output ** 2, pole, CLOCK_HZ, model.BAND_HZ)
    except measure.MeasureError as error:
        sys.exit(f"noise_post: {error}")

    print(f"note: noise at COL is an estimate from .noise at OUT, since ngspice has no "
          f"periodic noise analysis: OUT's density from {frequency[0]:g} to {frequency[-1]:g} Hz "
          f"summed over its aliases at {CLOCK_HZ / 1e3:g} kHz through the filter "
          f"(pole {pole:.4f} per clock, C6 {(c6 + c6_wire) * 1e15:.1f} fF, C7 {c7 * 1e15:.1f} fF) "
          f"and the hold")
    print(f"note: in-band power at F over that at OUT {folded / inband:.3f}")
    measure.print_figure("noise_col_uvrms", noise_col * 1e6)


if __name__ == "__main__":
    main()
