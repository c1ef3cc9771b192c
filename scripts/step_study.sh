#!/usr/bin/env bash
# Step study: candidate time step rules against the reference step
# usage: scripts/step_study.sh REFERENCE_LIBS [OUT.md]   (make step-study)
# REFERENCE_LIBS holds cells/ci.txt in flavour R at TT made with --step reference (make bench leaves
# them in build/bench/reference/lib). Each candidate characterises the same cells from an empty
# cache, and every entry of its libraries is compared with the reference.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
ibra=${IBRA:-$root/target/release/ibra}
reference=${1:?usage: step_study.sh REFERENCE_LIBS [OUT.md]}
report=${2:-$root/build/study/report.md}
study=$root/build/study
jobs=$(nproc)
candidates=(trap/20 trap/14 trap/10 gear/20 gear/40 trap/20+ramp)
[ -x "$ibra" ] || { echo "step study: $ibra is not built" >&2; exit 1; }

# two small cells for the reference at a quarter of its step
mkdir -p "$study"
printf 'INVx1\nNAND2xp5\n' > "$study/finer.txt"

# run one rule on a list from an empty cache; a failed job is recorded, not fatal
run() {
    local tag=$1 step=$2 list=$3
    rm -rf "$study/$tag"
    mkdir -p "$study/$tag"
    echo "step study: $step on $jobs workers"
    (cd "$study/$tag" && "$ibra" char --cells "$list" --flavours R --corner TT --jobs "$jobs" \
        --out "$study/$tag/lib" --cache "$study/$tag/cache" --step "$step" > char.log 2>&1) || true
}

# sum one rule's figures and compare its libraries
summarise() {
    local tag=$1 step=$2 list=$3
    local points=0 cpu=0 reruns=0 outside=0 entries=0 worst="0" worst_item="" failed=""
    for base in $(grep -v '^#' "$list"); do
        local cell=${base}_ASAP7_75t_R
        local line
        line=$(grep -h "^$cell: written" "$study/$tag"/build/run/w*/"$cell".tt.log 2>/dev/null | tail -n 1 || true)
        if [ -z "$line" ]; then
            local reason
            reason=$(grep -h "^ibra: " "$study/$tag"/build/run/w*/"$cell".tt.log 2>/dev/null | tail -n 1 | cut -c1-160 || true)
            failed="$failed $base (${reason:-no log})"
            continue
        fi
        points=$(( points + $(echo "$line" | sed -E 's/.* ([0-9]+) time points,.*/\1/') ))
        reruns=$(( reruns + $(echo "$line" | sed -E 's/.* ([0-9]+) reruns at the reference step.*/\1/') ))
        cpu=$(awk -v a="$cpu" -v b="$(echo "$line" | sed -E 's/.* cpu ([0-9.]+) s,.*/\1/')" 'BEGIN { print a + b }')
        local compared
        compared=$("$ibra" compare "$reference/$cell.lib" "$study/$tag/lib/$cell.lib" 2>/dev/null | head -n 1 || true)
        [ -n "$compared" ] || { echo "step study: no comparison for $cell under $step" >&2; exit 1; }
        entries=$(( entries + $(echo "$compared" | sed -E 's/^[^:]*: ([0-9]+) entries.*/\1/') ))
        outside=$(( outside + $(echo "$compared" | sed -E 's/.* ([0-9]+) outside.*/\1/') ))
        local share
        share=$(echo "$compared" | sed -E 's/.*worst ([0-9.]+)% at.*/\1/')
        if awk -v a="$share" -v b="$worst" 'BEGIN { exit !(a > b) }'; then
            worst=$share
            worst_item="$base $(echo "$compared" | sed -E 's/.*worst [0-9.]+% at (.*) \([-0-9.e]+ against [-0-9.e]+\)$/\1/')"
        fi
    done
    echo "| $step | $points | $cpu | $reruns | $entries | $outside | $worst% ($worst_item) | ${failed:-none} |"
}

# reference figures come from the reference run's own logs
for candidate in "${candidates[@]}"; do
    run "$(echo "$candidate" | tr '/+' '__')" "$candidate" "$root/cells/ci.txt"
done
run finer reference/4 "$study/finer.txt"

mkdir -p "$(dirname "$report")"
{
    echo "| rule | time points | CPU s | reruns | entries | outside 0.5% or 0.2 ps | worst relative deviation | failed cells |"
    echo "|---|---:|---:|---:|---:|---:|---|---|"
    for candidate in "${candidates[@]}"; do
        summarise "$(echo "$candidate" | tr '/+' '__')" "$candidate" "$root/cells/ci.txt"
    done
    summarise finer reference/4 "$study/finer.txt"
} > "$report"
cat "$report"
echo "step study: table written to $report ($jobs workers, commit $(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo none))"
