#!/usr/bin/env bash
# Leaf cells for benches/crossings/dco_bias_proto.toml: the project's netlists with a prototype in place of dco_bias.
# usage: benches/crossings/proto_cells.sh PROTOTYPE.spice SUBCKT
set -eu
prototype=$1
name=$2
folder=build/crossings/proto_cells

rm -rf "$folder"
mkdir -p "$folder"
cp build/xschem/*.spice "$folder"/
sed "s/^\.subckt $name /.subckt dco_bias /" "$prototype" > "$folder/dco_bias.spice"
grep -q '^\.subckt dco_bias ' "$folder/dco_bias.spice" || { echo "no .subckt $name in $prototype"; exit 1; }
