#!/usr/bin/env bash
# Behavioural closed loop: a 20 ps reference step from lock (both signs) and the cold-start tail
# from a +-0.5 ns phase error in high gear; prints each run's figures as name = value
set -euo pipefail
cd "$(dirname "$0")/../../.."

deck=benches/loop/behavioural.sp
out=build/behavioural
mkdir -p "$out"

# the logic and the count of its clock edges
mkdir -p build/cosim
for build in "lock 5" "cold 0"; do
    read -r name gear <<<"$build"
    iverilog -g2012 -Wno-timescale -s counted_logic -Pcounted_logic.INPUTS=3 -Pcounted_logic.START_GEAR="$gear" \
        -o "build/cosim/behavioural_$name.vvp" rtl/*.sv benches/loop/cosim/loop_cosim.sv benches/loop/counted_logic.sv \
        >"$out/logic_$name.log" 2>&1 || { cat "$out/logic_$name.log"; exit 1; }
done

# name, start gear build, step (ps), initial error (ps)
cases=(
    "step_up lock 20 0"
    "step_down lock -20 0"
    "cold_ahead cold 0 500"
    "cold_behind cold 0 -500"
)

status=0
for entry in "${cases[@]}"; do
    read -r name build step error <<<"$entry"
    variant="$out/$name.sp"
    sed -e "s/^\.param step_ps=20 step_time=17n start_error_ps=0$/.param step_ps=$step step_time=17n start_error_ps=$error/" \
        -e "s#build/cosim/behavioural_lock.vvp#build/cosim/behavioural_$build.vvp#" \
        -e "s#build/behavioural/lock.data#$out/$name.data#" -e "s#build/behavioural/lock_clocks.data#$out/${name}_clocks.data#" \
        "$deck" >"$variant"
    grep -q "step_ps=$step step_time=17n start_error_ps=$error\$" "$variant" || { echo "$name: parameters not set"; exit 1; }
    rm -f "$out/$name.data" "$out/${name}_clocks.data"

    # ngspice can end with exit code 0 after a failure: the data file and its last line decide
    TIMEFORMAT="%U %S"
    { time ngspice -b "$variant" >"$out/$name.log" 2>&1 ; } 2>"$out/$name.time" || { echo "$name: ngspice failed"; status=1; continue; }
    if ! grep -q "behavioural run done" "$out/$name.log" || [ ! -s "$out/$name.data" ]; then
        echo "$name: no data (see $out/$name.log)"
        status=1
        continue
    fi
    read -r user system <"$out/$name.time"
    echo "${name}_cpu_s = $(echo "$user + $system" | bc)"
    python3 benches/loop/behavioural/measure.py "$out/$name.data" --clocks "$out/${name}_clocks.data" --step-time 17e-9 \
        --prefix "${name}_" || status=1
done
exit $status
