#!/usr/bin/env bash
# test-mode logic: the self-checking bench around the model and the reset test, in icarus;
# prints failures and reset_x, and fails if a build, a run or a figure line is missing
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# run NAME FIGURE SOURCES...: the log goes to stderr, the figure line to stdout
run() {
  local name=$1 figure=$2
  shift 2
  iverilog -g2012 -o "$out/$name.vvp" "$@"
  vvp -n "$out/$name.vvp" > "$out/$name.log"
  cat "$out/$name.log" >&2
  local line
  line=$(grep -E "^$figure = [0-9]+\$" "$out/$name.log" | tail -n 1) || true
  if [ -z "$line" ]; then
    echo "logic: $name printed no $figure line" >&2
    return 1
  fi
  echo "$line"
}

run bench failures model/ophrel_model.sv logic/ophrel_test.sv logic/tb/ophrel_test_tb.sv
run reset reset_x logic/ophrel_test.sv logic/tb/ophrel_test_reset_tb.sv
