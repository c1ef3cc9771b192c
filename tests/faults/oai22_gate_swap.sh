#!/usr/bin/env bash
# Planted fault: OAI22xp5_ASAP7_75t_R with the gates of M0 and M2 swapped
# usage: tests/faults/oai22_gate_swap.sh FOLDER
# Deliberate test bug. It writes FOLDER/OAI22xp5_ASAP7_75t_R.sp, a copy of the kit's cell whose
# nmos M0 takes M2's gate net and M2 takes M0's. The kit's netlist is read, never changed.
set -euo pipefail
folder=${1:?usage: oai22_gate_swap.sh FOLDER}
root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/asap7/netlist/asap7sc7p5t_28_R.sp
cell=OAI22xp5_ASAP7_75t_R

# cut the cell and its parasitic children
mkdir -p "$folder"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
awk -v out="$scratch" -f "$root/scripts/cut_cells.awk" "$kit" 2>/dev/null
[ -f "$scratch/$cell.sp" ] || { echo "oai22_gate_swap: $cell not found in $kit" >&2; exit 1; }

# swap the gate nets (third field) of M0 and M2 inside the cell
awk -v cell="$cell" '
    $1 == ".subckt" { inside = ($2 == cell) }
    inside && ($1 == "M0" || $1 == "M2") { gate[$1] = $3; line[NR] = $0 }
    { text[NR] = $0 }
    END {
        if (!("M0" in gate) || !("M2" in gate)) { print "oai22_gate_swap: M0 or M2 missing" > "/dev/stderr"; exit 1 }
        text[1] = "* " cell " with the gates of M0 and M2 swapped: a deliberate test bug written by tests/faults/oai22_gate_swap.sh"
        for (n = 1; n <= NR; n++) {
            if (n in line) {
                split(text[n], field, " ")
                other = field[1] == "M0" ? gate["M2"] : gate["M0"]
                sub(" " field[3] " ", " " other " ", text[n])
            }
            print text[n]
        }
    }' "$scratch/$cell.sp" > "$folder/$cell.sp"
echo "oai22_gate_swap: wrote $folder/$cell.sp (gates of M0 and M2 swapped)"
