#!/usr/bin/env python3
# ==============================================================================
# caps.py    MIM capacitor ratio of a netlist
# ==============================================================================

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(
        description="list the cap_cmim capacitors of a netlist and print max_ratio")
    parser.add_argument("netlist", nargs="?", help="netlist file, instead of $SIGNOFF_NETLIST")
    args = parser.parse_args()

    try:
        path = args.netlist or os.environ.get("SIGNOFF_NETLIST", "").strip()
        if not path:
            raise measure.MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
        capacitors = measure.group_capacitors(measure.read_capacitors(path))
        ratio = measure.capacitance_ratio(capacitors)
    except measure.MeasureError as error:
        sys.exit(f"caps: {error}")

    # capacitor table
    print(f"{'subckt':<20} {'plus':<14} {'minus':<14} {'count':>5} {'cap_fF':>12}")
    for capacitor in sorted(capacitors, key=lambda item: (item.subckt, -item.capacitance)):
        print(f"{capacitor.subckt:<20} {capacitor.plus:<14} {capacitor.minus:<14} "
              f"{len(capacitor.instances):>5} {capacitor.capacitance * 1e15:>12.4f}")
    measure.print_figure("max_ratio", ratio)


if __name__ == "__main__":
    main()
