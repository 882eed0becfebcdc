#!/usr/bin/env python3
# ==============================================================================
# block_bench.py    run a block testbench at one corner
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alcap import kit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="run a block testbench with the kit's models")
    parser.add_argument("deck", help="testbench deck, for example benches/blocks/lpf.sp")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck)
    if not deck.is_file():
        sys.exit(f"block_bench: no deck {deck}")
    lines = deck.read_text().splitlines()
    if not lines:
        sys.exit(f"block_bench: {deck} is empty")

    # kit header after the title line, corner overrides after the header
    header = kit.header(args.corner)
    if args.temp is not None:
        header += f".temp {args.temp}\n"
    if args.vdd is not None:
        header += f".param vdd={args.vdd}\n"
    text = lines[0] + "\n" + header + "\n".join(lines[1:]) + "\n"

    tag = args.corner
    if args.temp is not None:
        tag += f"_t{args.temp:g}"
    if args.vdd is not None:
        tag += f"_v{args.vdd:g}"
    folder = ROOT / "build" / "blocks" / f"{deck.stem}_{tag}"
    try:
        log = kit.run_deck(text, folder, root=ROOT)
    except kit.KitError as error:
        sys.exit(f"block_bench: {error}")
    for line in log.splitlines():
        if " = " in line and not line.startswith(("Warning", "Note")):
            print(line.strip())
    print(f"run folder: {folder}")


if __name__ == "__main__":
    main()
