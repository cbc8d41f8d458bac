#!/usr/bin/env bash
# Study helper: bash run.sh NAME JOBS "BENCHES" [CORNER] [SAMPLES]
name=$1; j=$2; benches=$3; corner=$4; samples=${5:-0}
cd "$(dirname "$0")/../.."
tclsh study/startup/variant.tcl $name || exit 1
rm -rf study/startup/$name/out
extra=""; [ -n "$corner" ] && extra="--corner $corner"
signoff sim study/startup/$name/$name.toml $benches --schematic --samples $samples -j $j $extra --out study/startup/$name/out > study/startup/$name/sim.txt 2>&1
tclsh study/startup/table.tcl study/startup/$name/out > study/startup/$name/table.txt
cat study/startup/$name/table.txt
