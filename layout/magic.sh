#!/bin/sh
# Draw one block with its Magic script, then add the marker layers that Magic leaves out of the GDS.
# usage: sh layout/magic.sh CELL   (writes build/layout/CELL.gds and CELL.instances, the
# transistor instances that the script placed)
set -eu
cell=$1
root=$(pwd)
out=$root/build/layout
rm -rf "$out/$cell" "$out/$cell.raw.gds" "$out/$cell.instances"
mkdir -p "$out/$cell"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic works in its own folder, since it writes a .mag for every generated device
cd "$out/$cell"
GIGTUNE_GDS=$out/$cell.raw.gds GIGTUNE_INSTANCES=$out/$cell.instances magic -dnull -noconsole -rcfile "$rc" "$root/layout/$cell.tcl" </dev/null > magic.log 2>&1 || {
  tail -20 magic.log; echo "layout: magic failed on $cell"; exit 1; }
[ -s "$out/$cell.raw.gds" ] || { tail -20 magic.log; echo "layout: magic wrote no GDS for $cell"; exit 1; }
[ -s "$out/$cell.instances" ] || { tail -20 magic.log; echo "layout: magic wrote no instance list for $cell"; exit 1; }
cd "$root"
${PYTHON_EXE:-python3} layout/finish_gds.py "$out/$cell.raw.gds" "$out/$cell.gds" "$cell"
