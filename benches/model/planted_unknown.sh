#!/usr/bin/env bash
# The model bench's unknown-output count on a copy of the RTL with a deliberately undriven ratio_err
set -euo pipefail
cd "$(dirname "$0")/../.."
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
cp -r rtl "$copy/rtl"
patch -s -d "$copy" -p1 < benches/model/undriven_ratio_err.patch
python3 -c "from meas import model; print(model.fit_text(model.read_fit('tests/cases/model_fit_tt.json')), end='')" > "$copy/fit.txt"
iverilog -g2012 -Wno-timescale -Wno-sensitivity-entire-vector -s model_bench -I model -o "$copy/bench.vvp" "$copy"/rtl/*.sv \
    model/dco_model.sv model/divider_model.sv model/detector_model.sv benches/model/model_bench.sv > "$copy/compile.log" 2>&1 \
    || { cat "$copy/compile.log" >&2; exit 1; }
vvp -n "$copy/bench.vvp" +fit="$copy/fit.txt" +case=watch +ratio=22 > "$copy/run.log"
unknown=$(sed -n 's/^result .* unknown=\([0-9]*\) .*$/\1/p' "$copy/run.log")
echo "planted undriven ratio_err: unknown cycles = $unknown"
[ -n "$unknown" ] && [ "$unknown" -gt 0 ]
