#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh    OpenROAD flow of alcap_ctrl and its final figures
# ==============================================================================

set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not name the OpenROAD flow"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "the flow has no ihp-sg13g2 platform"

root="$(pwd)"
work="${SIGNOFF_DIR:-build/flow-run}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/scripts/flow_metrics.py" "$work/orfs/logs/ihp-sg13g2/alcap_ctrl/base"
