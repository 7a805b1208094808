#!/bin/sh
# ---------------------------------------------------------------------------
# logic.sh  runs one sar_cal bench in Icarus
# ---------------------------------------------------------------------------
# usage: sh benches/logic.sh bench|reset, from the project's root

set -u
name=$1
out=${SIGNOFF_DIR:-build/logic/$name}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/logic_$name.vvp" "benches/logic_$name.sv" rtl/sar_cal.sv || exit 1
vvp -n "$out/logic_$name.vvp" > "$out/logic_$name.log" 2>&1
status=$?
cat "$out/logic_$name.log"

# a run that stops before its result line has failed
[ $status -eq 0 ] || exit 1
grep -Eq '^(failures|unknown_outputs) = [0-9]+$' "$out/logic_$name.log"
