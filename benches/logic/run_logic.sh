#!/usr/bin/env bash
# ==============================================================================
# run_logic.sh    Verilator bench and Icarus reset test of alcap_ctrl
# ==============================================================================

set -euo pipefail

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in verilator iverilog vvp make c++; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

root="$(pwd)"
work="${SIGNOFF_DIR:-build/logic-run}"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Verilator bench
# ------------------------------------------------------------------------------

# Registers start random, and their first values count as edges, as X to 0
# and X to 1 do in an event simulator; without it a lane that comes up with
# the reset synchroniser at 0 sees no reset edge until CLK runs.
verilator --cc --exe --build -j 2 -Wall \
  --x-assign unique --x-initial unique --x-initial-edge \
  --top-module alcap_ctrl_bench -o alcap_ctrl_bench --Mdir "$work/verilator" \
  "$root/benches/logic/alcap_ctrl_bench.sv" "$root/rtl/alcap_ctrl.sv" \
  "$root/benches/logic/alcap_ctrl_bench.cpp" \
  > "$work/verilator.log" 2>&1 || {
  tail -n 40 "$work/verilator.log" >&2
  fail "the Verilator build failed, see $work/verilator.log"
}

"$work/verilator/alcap_ctrl_bench" | tee "$work/bench.log" || fail "the Verilator bench stopped"
grep -Eq '^bench_failures = [0-9]+$' "$work/bench.log" || fail "the bench printed no bench_failures"

# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_test.vvp" \
  "$root/benches/logic/reset_test.sv" "$root/rtl/alcap_ctrl.sv" \
  || fail "the Icarus build of the reset test failed"

vvp -n "$work/reset_test.vvp" | tee "$work/reset.log" || fail "the reset test stopped"
grep -Eq '^reset_unknowns = [0-9]+$' "$work/reset.log" || fail "the reset test printed no reset_unknowns"
