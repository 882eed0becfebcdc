#!/usr/bin/env bash
# ==============================================================================
# build_cosim.sh    alcap_ctrl for ngspice's d_cosim, compiled by Icarus
# ==============================================================================

set -euo pipefail

usage="usage: build_cosim.sh FOLDER [RST_CYCLES FAST_CYCLES]"
[ $# -eq 1 ] || [ $# -eq 3 ] || { echo "$usage" >&2; exit 2; }
command -v iverilog >/dev/null || { echo "build_cosim: iverilog is not on PATH" >&2; exit 1; }

root="$(cd "$(dirname "$0")/.." && pwd)"
folder="$1"
overrides=()
if [ $# -eq 3 ]; then
  for value in "$2" "$3"; do
    [[ "$value" =~ ^[0-9]+$ ]] || { echo "build_cosim: '$value' is not a cycle count" >&2; exit 2; }
  done
  overrides=(-Palcap_ctrl_cosim.RST_CYCLES="$2" -Palcap_ctrl_cosim.FAST_CYCLES="$3")
fi

mkdir -p "$folder"

# The wrapper comes first, so its timescale covers alcap_ctrl too.
iverilog -g2012 -Wall -Wno-timescale "${overrides[@]}" -s alcap_ctrl_cosim -o "$folder/alcap_ctrl.vvp" \
  "$root/rtl/alcap_ctrl_cosim.v" "$root/rtl/alcap_ctrl.sv"
