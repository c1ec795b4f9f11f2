#!/bin/sh
# Draws the hold core into build/layout/lithe_hold.gds and its abstract lithe_hold.lef
set -e
mkdir -p build/layout
cd build/layout
rm -f lithe_hold.gds lithe_hold.lef
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ../../layout/lithe_hold.tcl > draw.log 2>&1 </dev/null
test -s lithe_hold.gds -a -s lithe_hold.lef || { tail -20 draw.log; exit 1; }
