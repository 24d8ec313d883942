#!/usr/bin/env bash
# Block benches at the corner crossings that CI does not run, one ngspice process at a time.
# usage: benches/crossings/run.sh CROSSING BENCH...   (output in build/crossings/CROSSING/BENCH)
set -u -o pipefail

crossing=$1
shift

case $crossing in
  ss_cold)    corner=ss; at=(--at temp=-40) ;;
  ff_hot_low) corner=ff; at=(--at temp=125 --at vdd=0.665) ;;
  ff_rc_high) corner=ff; at=(--at rfac=1.15 --at cfac=1.15) ;;
  ss_rc_low)  corner=ss; at=(--at rfac=0.85 --at cfac=0.85) ;;
  *) echo "unknown crossing $crossing (ss_cold, ff_hot_low, ff_rc_high, ss_rc_low)"; exit 2 ;;
esac


# One lock for every ngspice run of these benches, so other short decks can wait their turn.
lock=${CROSSINGS_LOCK:-/tmp/tileclock-crossings.lock}

mkdir -p build/crossings
status=0
for bench in "$@"; do
  folder=build/crossings/$crossing/$bench
  mkdir -p "$(dirname "$folder")"

  # The wire load stays at the corner's own value, so the doubled-wire rows add no runs (their lines
  # below then repeat the single-load figure). signoff refuses a parameter that a deck never uses, so a
  # deck gets only the passive factors that it holds.
  case $bench in
    refbuf|bbpd|outbuf) deck=benches/frontend/$bench.sp ;;
    prescaler) deck=benches/prescaler.sp ;;
    swallow|divider) deck=benches/divider/$bench.sp ;;
    *) deck= ;;
  esac
  used=()
  for setting in "${at[@]}" --at cwire=1.5e-16; do
    name=${setting%%=*}
    if [ -n "$deck" ] && [[ $name == @(rfac|cfac|cwire) ]] && ! grep -q "\b$name\b" "$deck"; then
      unset 'used[-1]'
    else
      used+=("$setting")
    fi
  done

  # the loop bench runs its two decks one after the other here
  LOOP_JOBS=1 flock "$lock" /usr/bin/time -f "%U %S" -o "$folder.cpu" \
    signoff sim signoff/tileclock.toml "$bench" --corner "$corner" "${used[@]}" -j 1 --out "$folder" > "$folder.log" 2>&1
  code=$?
  cpu=$(awk 'END { printf "%.1f", ($1 + $2) / 60 }' "$folder.cpu")
  met=$(grep '^row ' "$folder.log" | grep -v '^row [a-z_0-9]*_2w,' | grep -c ', met')
  other=$(grep '^row ' "$folder.log" | grep -v '^row [a-z_0-9]*_2w,' | grep -vc ', met')
  printf '%s %s exit=%s rows_met=%s rows_other=%s cpu_min=%s revision=%s\n' \
    "$crossing" "$bench" "$code" "$met" "$other" "$cpu" "$(git rev-parse --short HEAD)" | tee -a build/crossings/summary.txt
  [ "$code" -eq 0 ] || status=1
done
exit $status
