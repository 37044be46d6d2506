#!/usr/bin/env bash
# the test logic through the kit's stock ORFS flow (ihp-sg13g2) into build/flow, then its figures:
# setup_ws_ns, hold_ws_ns (worst of slow and fast) and drc_violations after detailed routing
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$work"
mkdir -p "$work"
logs=$work/logs/ihp-sg13g2/ophrel_test/base

# the stock tree is only read: every output goes under WORK_HOME
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/logic/flow/config.mk" LOGIC_HOME="$root/logic" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="${FLOW_CORES:-2}" \
    finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the ORFS run failed (build/flow/flow.log)" >&2
  exit 1
fi

python3 -m ophrel.flowreport "$work/reports/ihp-sg13g2/ophrel_test/base" "$logs"
