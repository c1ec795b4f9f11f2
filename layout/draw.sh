#!/bin/sh
# Draws the hold and bandgap cores into build/layout, GDS and LEF abstract each, and the
# bandgap core's netlist for simulation
set -e
mkdir -p build/layout
cd build/layout
for cell in lithe_hold lithe_bandgap; do
    rm -f $cell.gds $cell.lef
    magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
        ../../layout/$cell.tcl > $cell.log 2>&1 </dev/null
    test -s $cell.gds -a -s $cell.lef || { tail -20 $cell.log; exit 1; }
done

# Magic writes rppd without its EXTBlock layer, which the kit's decks need
${PYTHON_EXE:-python3} ../../layout/extblock.py lithe_bandgap.gds

# The benches simulate Magic's extraction as reduced by layout/reduce.py. Where the extraction
# refuses the drawing, no netlist is written and sign-off's LVS says why.
cd ../..
rm -f build/layout/lithe_bandgap.spice build/extracted/lithe_bandgap.spice
if signoff extract signoff/lithe_bandgap.toml lithe_bandgap -D netlist= > build/layout/extract.log 2>&1; then
    ${PYTHON_EXE:-python3} layout/reduce.py build/extracted/lithe_bandgap.spice build/layout/lithe_bandgap.spice
else
    echo "draw.sh: no bandgap netlist, the extraction refused the drawing:"
    tail -3 build/layout/extract.log
fi
