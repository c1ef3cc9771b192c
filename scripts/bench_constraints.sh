#!/usr/bin/env bash
# Constraint search benchmark
# usage: scripts/bench_constraints.sh [--tabulate] [OUT.md]   (make bench)
# Characterises DFFHQNx1, DFFLQNx1, DHLx1 and DLLx1 in flavour R at TT from an empty cache, one
# worker a cell, and prints per setup, hold and pulse width table its entries, trials, trials per
# entry, nominal runs and seconds. Each job runs on one core, so a table's seconds are core-seconds.
# --tabulate reads the logs of the last run again without running anything.
set -euo pipefail
tabulate_only=false
if [ "${1:-}" = "--tabulate" ]; then
    tabulate_only=true
    shift
fi
root=$(cd "$(dirname "$0")/.." && pwd)
ibra=${IBRA:-$root/target/release/ibra}
report=${1:-$root/build/bench/constraints.md}
bench=$root/build/bench/constraints
cells="DFFHQNx1 DFFLQNx1 DHLx1 DLLx1"
[ -x "$ibra" ] || { echo "bench: $ibra is not built" >&2; exit 1; }

# characterise the four cells from an empty cache
if ! $tabulate_only; then
    rm -rf "$bench"
    mkdir -p "$bench"
    printf '%s\n' $cells > "$bench/cells.txt"
    echo "bench: characterising $cells in R at TT on 4 workers"
    started=$(date +%s)
    (cd "$bench" && "$ibra" char --cells cells.txt --flavours R --corner TT --jobs 4 --constraints \
        --out "$bench/lib" --cache "$bench/cache" > char.log 2>&1) || {
        cat "$bench/char.log" >&2
        echo "bench: the characterisation failed" >&2
        exit 1
    }
    echo "bench: took $(( $(date +%s) - started )) s of wall time"
fi

# pair each table's start line with its summary line
mkdir -p "$(dirname "$report")"
{
    echo "| cell | check | table | entries | trials | trials per entry | nominal runs | seconds |"
    echo "|---|---|---|---:|---:|---:|---:|---:|"
    for cell in $cells; do
        log=$(ls "$bench"/build/run/w*/"${cell}_ASAP7_75t_R.tt.log" 2>/dev/null | head -n 1)
        [ -n "$log" ] || { echo "bench: no log for $cell" >&2; exit 1; }
        awk -v cell="$cell" '
            match($0, /^ *[0-9.]+ s  [A-Za-z0-9_]+ (setup|hold|min_pulse_width)[a-z_]* (rise|fall) of [A-Z]+/) {
                stamp = $1
                check = $4; edge = $5
                key = check " " edge
                if ($0 ~ /entries in/) {
                    n = split($0, words, " ")
                    for (i = 1; i <= n; i++) {
                        if (words[i] == "entries") entries = words[i - 1]
                        if (words[i] == "trials") trials = words[i - 1]
                        if (words[i] == "nominal") nominal = words[i - 1]
                    }
                    if (!(key in began)) { print "bench: " cell " " key " has no start line" > "/dev/stderr"; exit 1 }
                    printf "| %s | %s | %s | %d | %d | %.2f | %d | %.1f |\n", cell, check, edge, entries, trials, trials / entries, nominal, stamp - began[key]
                    delete began[key]
                    count++
                } else if (!(key in began)) {
                    began[key] = stamp
                }
            }
            END { if (count == 0) { print "bench: no constraint table for " cell > "/dev/stderr"; exit 1 } }
        ' "$log"
    done
} > "$report"
cat "$report"
