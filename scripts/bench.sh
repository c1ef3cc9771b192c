#!/usr/bin/env bash
# Characterisation cost benchmark
# usage: scripts/bench.sh [--tabulate] [OUT.md]   (make bench)
# Characterises cells/ci.txt in flavour R at TT twice, with --step reference and with the default
# step, each from an empty cache with one worker a core, and prints per cell the transients, time
# points and CPU seconds of both, their ratios, and the worst deviation between the two libraries.
# --tabulate reads the logs of the last run again without running anything.
set -euo pipefail
tabulate_only=false
if [ "${1:-}" = "--tabulate" ]; then
    tabulate_only=true
    shift
fi
root=$(cd "$(dirname "$0")/.." && pwd)
ibra=${IBRA:-$root/target/release/ibra}
report=${1:-$root/build/bench/report.md}
cells=$root/cells/ci.txt
jobs=$(nproc)
bench=$root/build/bench
[ -x "$ibra" ] || { echo "bench: $ibra is not built" >&2; exit 1; }

# run one setting from an empty cache in its own folder
run() {
    local tag=$1
    shift
    rm -rf "$bench/$tag"
    mkdir -p "$bench/$tag"
    echo "bench: characterising $tag on $jobs workers"
    local started=$(date +%s)
    (cd "$bench/$tag" && "$ibra" char --cells "$cells" --flavours R --corner TT --jobs "$jobs" \
        --out "$bench/$tag/lib" --cache "$bench/$tag/cache" "$@" > char.log 2>&1) || {
        cat "$bench/$tag/char.log" >&2
        echo "bench: $tag failed" >&2
        exit 1
    }
    echo "bench: $tag took $(( $(date +%s) - started )) s of wall time"
}
if ! $tabulate_only; then
    run reference --step reference
    run default
fi

# read one figure of a cell's worker log: seconds, cpu, transients, points or reruns
figure() {
    local tag=$1 cell=$2 name=$3
    local line
    line=$(grep -h "^$cell: written" "$bench/$tag"/build/run/w*/"$cell".tt.log | tail -n 1)
    [ -n "$line" ] || { echo "bench: no summary line for $cell in $tag" >&2; exit 1; }
    case $name in
        cpu) echo "$line" | sed -E 's/.* cpu ([0-9.]+) s,.*/\1/' ;;
        transients) echo "$line" | sed -E 's/.* ([0-9]+) transients,.*/\1/' ;;
        points) echo "$line" | sed -E 's/.* ([0-9]+) time points,.*/\1/' ;;
        reruns) echo "$line" | sed -E 's/.* ([0-9]+) reruns at the reference step.*/\1/' ;;
    esac
}

# tabulate
mkdir -p "$(dirname "$report")"
{
    echo "| cell | transients | time points, reference | time points, default | ratio | CPU s, reference | CPU s, default | ratio | reruns | worst deviation | entries outside 0.5% or 0.2 ps |"
    echo "|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|"
    total_points=(0 0)
    total_cpu=(0 0)
    for base in $(grep -v '^#' "$cells"); do
        cell=${base}_ASAP7_75t_R
        points_reference=$(figure reference "$cell" points)
        points_default=$(figure default "$cell" points)
        cpu_reference=$(figure reference "$cell" cpu)
        cpu_default=$(figure default "$cell" cpu)
        compared=$("$ibra" compare "$bench/reference/lib/$cell.lib" "$bench/default/lib/$cell.lib" 2>/dev/null | head -n 1 || true)
        [ -n "$compared" ] || { echo "bench: no comparison for $cell" >&2; exit 1; }
        outside=$(echo "$compared" | sed -E 's/.* ([0-9]+) outside.*/\1/')
        worst=$(echo "$compared" | sed -E 's/.*worst ([0-9.]+%) at (.*) \([-0-9.e]+ against [-0-9.e]+\)$/\1 (\2)/')
        ratio_points=$(awk -v a="$points_reference" -v b="$points_default" 'BEGIN { printf "%.2f", (b > 0 ? a / b : 0) }')
        ratio_cpu=$(awk -v a="$cpu_reference" -v b="$cpu_default" 'BEGIN { printf "%.2f", (b > 0 ? a / b : 0) }')
        echo "| $cell | $(figure default "$cell" transients) | $points_reference | $points_default | $ratio_points | $cpu_reference | $cpu_default | $ratio_cpu | $(figure default "$cell" reruns) | $worst | $outside |"
        total_points=($(( total_points[0] + points_reference )) $(( total_points[1] + points_default )))
        total_cpu=($(awk -v a="${total_cpu[0]}" -v b="$cpu_reference" 'BEGIN { print a + b }') $(awk -v a="${total_cpu[1]}" -v b="$cpu_default" 'BEGIN { print a + b }'))
    done
    echo "| all | | ${total_points[0]} | ${total_points[1]} | $(awk -v a="${total_points[0]}" -v b="${total_points[1]}" 'BEGIN { printf "%.2f", a / b }') | ${total_cpu[0]} | ${total_cpu[1]} | $(awk -v a="${total_cpu[0]}" -v b="${total_cpu[1]}" 'BEGIN { printf "%.2f", a / b }') | | | |"
} > "$report"
cat "$report"
echo "bench: table written to $report ($jobs workers, $(nproc) cores, commit $(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo none))"
