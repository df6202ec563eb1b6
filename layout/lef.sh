#!/usr/bin/env bash
# LEF abstract of a drawn macro, from Magic's lef write -hide.
set -euo pipefail
gds=$(realpath "$1")
lef=$(realpath -m "$2")
cell=$(basename "$lef" .lef)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# -hide obstructs each metal only over the extent of its own paint, which left met3 to met5 open
# over q0's capacitor and part of ft_schmitt. Obstruction paint over the whole boundary on every
# routing metal makes the macro one obstruction but its pins, so an SoC router never passes over a
# floating node. The obstruction types are locked in the kit's tech, so they are unlocked first.
read -r x0 y0 x1 y1 < <(python3 -c "
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.cell(sys.argv[2]).dbbox()
print(box.left, box.bottom, box.right, box.top)" "$gds" "$cell")
cat > "$work/lef.tcl" <<TCL
gds read $gds
load $cell
box ${x0}um ${y0}um ${x1}um ${y1}um
foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5} {
  tech unlock \$layer
  paint \$layer
}
lef write $lef -hide
quit -noprompt
TCL
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" lef.tcl) > "$work/magic.log" 2>&1 || {
  cat "$work/magic.log" >&2; exit 1; }
grep -q "^MACRO $cell\$" "$lef" || { cat "$work/magic.log" >&2; echo "lef.sh: no macro $cell in $lef" >&2; exit 1; }
