#!/usr/bin/env bash
# Reset test of the logic in Icarus; RTL from rtl/ unless given another folder
set -euo pipefail
cd "$(dirname "$0")/../.."
rtl=${1:-rtl}
work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"
iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -s reset_test -o "$work/reset_test.vvp" \
    "$rtl"/*.sv benches/reset/reset_test.sv > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; exit 1; }
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1
grep -v '\$finish called' "$work/reset_test.log"

# Both figures must be there, or the run has failed
grep -q '^unknown_bits = [0-9]*$' "$work/reset_test.log" && grep -q '^checked_bits = [0-9]*$' "$work/reset_test.log"
