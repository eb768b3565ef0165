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

# Run with the delay cells at the fast and at the slow figure
total=0
for cells in fast slow; do
  echo "reset: running with the $cells delay cells"
  vvp -n "$work/reset_tb.vvp" "+dlygate=$cells" | tee "$work/reset_$cells.log"

  # A run that stopped early has no count
  last=$(tail -n 1 "$work/reset_$cells.log")
  case "$last" in
    "unknowns = "[0-9]*) ;;
    *)
      echo "reset: the run with the $cells delay cells did not finish with a count of unknowns" >&2
      exit 1
      ;;
  esac
  total=$((total + ${last#unknowns = }))
done
echo "reset_unknowns = $total"
