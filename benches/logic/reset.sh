#!/bin/sh
# Reset test of the control logic in Icarus
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# Compile
echo "reset: compiling with $(iverilog -V 2>&1 | head -n 1)"
cd "$root"
iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb -c rtl/sim.f benches/logic/reset_tb.sv

# Run
echo "reset: running"
vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"

# A run that stopped early has no final figure
if ! tail -n 1 "$work/reset.log" | grep -Eq '^reset_unknowns = [0-9]+$'; then
  echo "reset: the simulation did not finish" >&2
  exit 1
fi
