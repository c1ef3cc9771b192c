#!/usr/bin/env bash
# Yosys mapping check per flavour
# usage: scripts/map.sh [--flavours R,L,SL] [--pending FILE] LIB...   (make map)
# A flavour that fails while FILE lists it as ibra:miss:map_FLAVOUR is reported and does not fail.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/map
design=$root/tests/cases/small.v
flavours=R,L,SL
pending=
while [ $# -gt 0 ]; do
    case $1 in
        --flavours) flavours=${2:?map: --flavours needs a list such as R,L,SL}; shift 2 ;;
        --pending) pending=${2:?map: --pending needs a file}; shift 2 ;;
        *) break ;;
    esac
done
[ -z "$pending" ] || [ -f "$pending" ] || { echo "map: pending list $pending not found" >&2; exit 2; }
[ $# -gt 0 ] || { echo "usage: scripts/map.sh [--flavours R,L,SL] LIB..." >&2; exit 2; }
command -v yosys > /dev/null || { echo "map: yosys is not on PATH" >&2; exit 1; }
[ -f "$design" ] || { echo "map: $design is missing" >&2; exit 1; }
mkdir -p "$work"

# copy the header and one flavour's cells
# Cell groups are cut by brace depth rather than by indentation, so any layout of the merged file works.
cut_flavour() {
    awk -v flavour="$1" '
        depth == 1 && !in_cell && /^[ \t]*cell[ \t]*\(/ {
            name = $0
            sub(/^[ \t]*cell[ \t]*\([ \t]*"?/, "", name)
            sub(/"?[ \t]*\).*/, "", name)
            keep = name ~ ("_" flavour "$")
            in_cell = 1
            entered = 0
        }
        !in_cell || keep { print }
        {
            depth += gsub(/\{/, "{") - gsub(/\}/, "}")
        }
        in_cell && depth > 1 { entered = 1 }
        in_cell && entered && depth == 1 { in_cell = 0 }
        END { if (depth != 0) exit 3 }
    ' "$2"
}

# list the cell names of a library
cell_names() {
    sed -n 's/^[ \t]*cell[ \t]*([ \t]*"\{0,1\}\([^") \t]*\).*/\1/p' "$1"
}

# name what a library lacks of a buffer and an inverter
# ABC's &nf mapper in Yosys 0.69 fails on a library without a buffer or without an inverter, often by
# crashing (status B) with nothing in the log. The failure line names what is missing instead.
missing_basics() {
    awk '
        /^[ \t]*cell[ \t]*\(/ { cell = $0; inputs[cell] = 0; outputs[cell] = 0 }
        /^[ \t]*pg_pin[ \t]*\(/ { pin = "" }
        /^[ \t]*pin[ \t]*\(/ { pin = $0; sub(/^[ \t]*pin[ \t]*\([ \t]*"?/, "", pin); sub(/"?[ \t]*\).*/, "", pin) }
        /^[ \t]*direction[ \t]*:[ \t]*input/ && pin != "" { inputs[cell]++; input[cell] = pin }
        /^[ \t]*function[ \t]*:/ {
            function_text = $0
            sub(/^[^:]*:[ \t]*"/, "", function_text)
            sub(/"[ \t]*;.*/, "", function_text)
            gsub(/[ \t()]/, "", function_text)
            outputs[cell]++
            logic[cell] = function_text
        }
        END {
            for (cell in inputs) {
                if (inputs[cell] != 1 || outputs[cell] != 1) continue
                if (logic[cell] == input[cell]) buffer = 1
                if (logic[cell] == "!" input[cell] || logic[cell] == input[cell] "\047") inverter = 1
            }
            if (!buffer && !inverter) print "holds no buffer and no inverter"
            else if (!buffer) print "holds no buffer"
            else if (!inverter) print "holds no inverter"
        }
    ' "$1"
}

# map the design onto one flavour library; print the summary or the reason for failure
map_flavour() {
    local source=$1 flavour=$2
    local stem=$work/$(basename "${source%.lib}")_$flavour
    local library=$stem.lib log=$stem.log netlist=$stem.v
    local label="map: $(basename "$source") $flavour"

    cut_flavour "$flavour" "$source" > "$library" || { echo "$label: unbalanced braces in $source"; return 1; }
    local count=$(cell_names "$library" | wc -l)
    [ "$count" -gt 0 ] || { echo "$label: no cell ends in _$flavour"; return 1; }

    # Turn off the SCL cache of Yosys 0.69, which writes converted libraries to /tmp outside build/map.
    cat > "$stem.ys" <<EOF
libcache -scl -disable
read_liberty -lib $library
read_verilog $design
synth -top small
abc -liberty $library
opt_clean
stat -liberty $library
write_verilog -noexpr -noattr $netlist
EOF
    yosys -s "$stem.ys" > "$log" 2>&1
    local status=$?
    if [ $status -ne 0 ]; then
        local error=$(grep -m1 '^ERROR:' "$log" | sed 's/^ERROR: *//; s/\.$//')
        local reason=$(grep -i -E '^ABC: .*(error|cannot)' "$log" | tail -1 | sed 's/^ABC: *//; s/^Error: *//; s/\.$//')
        case $error in
            *ABC*)
                local lacking=$(missing_basics "$library")
                echo "$label: ABC failed: ${reason:-$error}${lacking:+, and the library $lacking} (log ${log#$root/})"
                ;;
            *) echo "$label: Yosys failed: ${error:-exit status $status} (log ${log#$root/})" ;;
        esac
        return 1
    fi

    # check every instance against the library
    # write_verilog -noexpr writes internal cells as instances too, with an escaped name such as \$_AND_.
    local instances=$(awk '/^[ \t]*module /,/\);/ { next } /^[ \t]+[^ \t(]+[ \t]+[^ \t(]+[ \t]*\($/ { sub(/^\\/, "", $1); print $1 }' "$netlist")
    local used=$(echo "$instances" | sed '/^$/d' | sort -u)
    [ -n "$used" ] || { echo "$label: mapped to no library cell"; return 1; }
    local foreign=$(comm -23 <(echo "$used") <(cell_names "$library" | sort -u) | tr '\n' ' ')
    if [ -n "$foreign" ]; then
        echo "$label: mapped netlist holds cells that are not in the library: ${foreign% }"
        return 1
    fi

    # read the count and area from stat
    local cells=$(sed -n 's/^ *\([0-9][0-9]*\) .*cells$/\1/p' "$log" | tail -1)
    local area=$(sed -n "s/^ *Chip area for module '.small': *\([0-9.]*\)$/\1/p" "$log" | tail -1)
    [ -n "$cells" ] && [ -n "$area" ] || { echo "$label: no cell count or area in the stat output of ${log#$root/}"; return 1; }
    local parsed=$(echo "$instances" | sed '/^$/d' | wc -l)
    [ "$parsed" -eq "$cells" ] || { echo "$label: stat counts $cells cells but ${netlist#$root/} holds $parsed instances"; return 1; }
    echo "$label: $cells cells of $(echo "$used" | wc -l) types, area $area um2"
}

failed=0
for source in "$@"; do
    [ -f "$source" ] || { echo "map: $source: no such file"; failed=1; continue; }
    source=$(realpath "$source")
    for flavour in ${flavours//,/ }; do
        if ! map_flavour "$source" "$flavour"; then
            if [ -n "$pending" ] && grep -q "^ibra:miss:map_$flavour[[:space:]]" "$pending"; then
                echo "map: $(basename "$source") $flavour: listed miss on $pending, not counted"
            else
                failed=1
            fi
        fi
    done
done
exit $failed
