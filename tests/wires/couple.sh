#!/bin/sh
# Test-wire couplings: sh tests/wires/couple.sh GDS OUT CASE...
# The cell is the GDS file's name, and its held or sensitive nets are read. A wire that lands
# on the VSS shield joins VSS and is reported as such.
set -e
gds=$(realpath "$1")
cell=$(basename "$gds" .gds)
out=$2
shift 2
case $cell in
    lithe_hold) nets="HOLD"; labels="" ;;
    lithe_bandgap) nets="VBGF VBG x a b"; labels=$(${PYTHON_EXE:-python3} tests/wires/risers.py "$gds") ;;
    *) echo "couple.sh: no nets known for $cell"; exit 2 ;;
esac
mkdir -p "$out"
cd "$out"
for case in "$@"; do
    WIRE_GDS=$gds WIRE_CELL=$cell WIRE_CASE=$case WIRE_LABELS=$labels magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
        "$OLDPWD/tests/wires/couple.tcl" > "$case.log" 2>&1 </dev/null
    awk -v case="$case" -v nets="$nets" '
    BEGIN { split(nets, list, " ") }
    /^C/ {
        if ($2 == "AGGR" || $3 == "AGGR") seen = 1
        other = $2 == "AGGR" ? $3 : ($3 == "AGGR" ? $2 : "")
        if (other == "") next
        value = $4; unit = substr(value, length(value)); number = value + 0
        if (unit == "a") number /= 1000; else if (unit != "f") number *= 1e15
        total[other] += number
    }
    /^\.subckt/ { for (k = 3; k <= NF; k++) port[$k] = 1 }
    / AGGR( |$)/ { seen = 1 }
    END {
        if (case != "none" && !seen) { printf "%s lands on the shield (AGGR joins VSS)\n", case; exit }
        for (k = 1; k in list; k++) printf "%s aggr_%s_ff = %.4g\n", case, list[k], total[list[k]]
    }' "$case.spice"
done
