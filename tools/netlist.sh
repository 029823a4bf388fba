#!/usr/bin/env bash
# Netlists one xschem leaf cell in batch into build/cells/NAME.spice as a .subckt
# whose port order is the order of the cell's pins in its schematic.
# usage: tools/netlist.sh cells/NAME.sch
set -euo pipefail
sch=$1
name=$(basename "$sch" .sch)
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/cells
mkdir -p "$out" "${HOME:?}/.xschem"
export PDK=ihp-sg13g2
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
cd "$root/cells"
xschem -n -s -q -x --rcfile "$rc" --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$out" "$name.sch" >"$out/$name.xschem.log" 2>&1 || { cat "$out/$name.xschem.log" >&2; exit 1; }
test -s "$out/$name.spice" || { echo "netlist: no netlist for $name" >&2; exit 1; }
grep -q "^\.subckt $name " "$out/$name.spice" || { echo "netlist: $name.spice has no .subckt $name" >&2; exit 1; }
