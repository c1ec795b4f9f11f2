#!/bin/sh
# Coupling from each test wire into HOLD: sh tests/wires/couple.sh GDS OUT CASE...
set -e
gds=$(realpath "$1")
out=$2
shift 2
mkdir -p "$out"
cd "$out"
for case in "$@"; do
    WIRE_GDS=$gds WIRE_CASE=$case magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
        "$OLDPWD/tests/wires/couple.tcl" > "$case.log" 2>&1 </dev/null
    awk -v case="$case" '/^C/ && (($2 == "AGGR" && $3 == "HOLD") || ($2 == "HOLD" && $3 == "AGGR")) {
        value = $4; unit = substr(value, length(value)); number = value + 0
        if (unit == "f") number *= 1; else if (unit == "a") number /= 1000; else number *= 1e15
        total += number
    } END { printf "%s aggr_hold_ff = %.4g\n", case, total }' "$case.spice"
done
