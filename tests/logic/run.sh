#!/usr/bin/env bash
# Unit benches of the loop logic (Icarus); exits non-zero on any failed or broken bench
set -u
cd "$(dirname "$0")/../.."
work=${TMPDIR:-/tmp}/tileclock-logic-tests.$$
mkdir -p "$work"
trap 'rm -rf "$work"' EXIT

passed=0
failed=0
for bench in tests/logic/tb_*.sv; do
    name=$(basename "$bench" .sv)
    log="$work/$name.log"
    if ! iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -I tests/logic -s "$name" -o "$work/$name.vvp" rtl/*.sv "$bench" >"$log" 2>&1; then
        cat "$log"
        echo "FAIL $name: does not compile"
        failed=$((failed + 1))
        continue
    fi
    timeout 600 vvp -n "$work/$name.vvp" >"$log" 2>&1
    grep -v '\$finish called' "$log"

    # A bench that stops before its END line has failed, whatever it printed
    cases_passed=$(grep -c '^PASS ' "$log")
    misses=$((${misses:-0} + $(grep -c '^MISS ' "$log")))
    cases_failed=$(grep -c '^FAIL ' "$log")
    if ! grep -q '^END [0-9]* checks, 0 failed$' "$log" || [ "$cases_passed" -eq 0 ]; then
        echo "FAIL $name: did not finish with every check passed"
        cases_failed=$((cases_failed + 1))
    fi
    passed=$((passed + cases_passed))
    failed=$((failed + cases_failed))
done

# A planted bug in a copy of the RTL that a check must see
planted() {
    if bash "$2"; then
        echo "PASS $1"
        passed=$((passed + 1))
    else
        echo "FAIL $1"
        failed=$((failed + 1))
    fi
}

# The reset test must see a deliberately unreset flop, the model bench's unknown-output
# count a deliberately undriven output
planted reset_test_catches_an_unreset_flop benches/reset/planted.sh
planted model_bench_counts_an_undriven_output benches/model/planted_unknown.sh

echo "listed misses = ${misses:-0}"
echo "cases = $((passed + failed))"
echo "failures = $failed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
