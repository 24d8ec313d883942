#!/usr/bin/env bash
# The reset test on a copy of the RTL with a deliberate unreset flop: it must count unknown bits
set -euo pipefail
cd "$(dirname "$0")/../.."
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT
cp -r rtl "$copy/rtl"
patch -s -d "$copy" -p1 < benches/reset/unreset_band.patch
figures=$(SIGNOFF_DIR="$copy/work" bash benches/reset/run.sh "$copy/rtl")
unknown=$(sed -n 's/^unknown_bits = \([0-9]*\)$/\1/p' <<< "$figures")
echo "planted unreset band register: unknown_bits = $unknown"
[ -n "$unknown" ] && [ "$unknown" -gt 0 ]
