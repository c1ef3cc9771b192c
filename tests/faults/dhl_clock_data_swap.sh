#!/usr/bin/env bash
# Planted fault: DHLx1_ASAP7_75t_R with its CLK and D ports swapped
# usage: tests/faults/dhl_clock_data_swap.sh FOLDER
# Deliberate test bug. It writes FOLDER/DHLx1_ASAP7_75t_R.sp, a copy of the kit's cell whose pin
# CLK reaches the devices that the kit's D reaches and the other way round, so the latch is clocked
# by its data. ibra takes ports by name, so the two names are swapped where the cell's body uses
# them; swapping them on the .subckt line alone would change nothing. The kit's netlist is read,
# never changed.
set -euo pipefail
folder=${1:?usage: dhl_clock_data_swap.sh FOLDER}
root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/asap7/netlist/asap7sc7p5t_28_R.sp
cell=DHLx1_ASAP7_75t_R

# cut the cell and its parasitic children
mkdir -p "$folder"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
awk -v out="$scratch" -f "$root/scripts/cut_cells.awk" "$kit" 2>/dev/null
[ -f "$scratch/$cell.sp" ] || { echo "dhl_clock_data_swap: $cell not found in $kit" >&2; exit 1; }

# swap the two pin names in the cell's body
awk -v cell="$cell" '
    NR == 1 { print "* " cell " with its CLK and D pins swapped: a deliberate test bug written by tests/faults/dhl_clock_data_swap.sh"; next }
    tolower($1) == ".subckt" { inside = ($2 == cell); print; next }
    tolower($1) == ".ends" { inside = 0 }
    inside && $1 !~ /^\*/ {
        for (k = 2; k <= NF; k++) {
            if ($k == "CLK") { $k = "D"; swapped++ }
            else if ($k == "D") { $k = "CLK"; swapped++ }
        }
    }
    { print }
    END { if (swapped != 2) { print "dhl_clock_data_swap: the body does not name CLK and D once each" > "/dev/stderr"; exit 1 } }' "$scratch/$cell.sp" > "$folder/$cell.sp"
echo "dhl_clock_data_swap: wrote $folder/$cell.sp (CLK and D swapped)"
