#!/usr/bin/env bash
# netlist every xschem leaf that has a symbol into build/xschem/CELL.spice
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/xschem
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc
mkdir -p "$out" "${HOME:?}/.xschem"

# one run at a time: parallel starts can exit 1 with no netlist
status=0
for schematic in "$root"/xschem/*.sch; do
    cell=$(basename "$schematic" .sch)
    [ -f "$root/xschem/$cell.sym" ] || continue
    rm -f "$out/$cell.spice"
    (cd "$root/xschem" && xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$out" --netlist_filename "$cell.spice" "$schematic" >/dev/null)
    if ! grep -q "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null; then
        echo "netlist: no subcircuit $cell in $out/$cell.spice" >&2
        status=1
    fi
done
exit $status
