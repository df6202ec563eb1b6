#!/usr/bin/env bash
# LEF abstract of a drawn macro, from Magic. -hide makes everything but the pins one obstruction,
# so an SoC router never drops a wire over a floating node such as q0 or a trigger node.
set -euo pipefail
gds=$(realpath "$1")
lef=$(realpath -m "$2")
cell=$(basename "$lef" .lef)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cat > "$work/lef.tcl" <<TCL
gds read $gds
load $cell
lef write $lef -hide
quit -noprompt
TCL
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" lef.tcl) > "$work/magic.log" 2>&1 || {
  cat "$work/magic.log" >&2; exit 1; }
grep -q "^MACRO $cell\$" "$lef" || { cat "$work/magic.log" >&2; echo "lef.sh: no macro $cell in $lef" >&2; exit 1; }
