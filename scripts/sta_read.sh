#!/usr/bin/env bash
# OpenSTA Liberty read check
# usage: scripts/sta_read.sh LIB...   (make sta-read)
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/sta
script=$root/sta/read.tcl
[ $# -gt 0 ] || { echo "usage: scripts/sta_read.sh LIB..." >&2; exit 2; }
command -v sta > /dev/null || { echo "sta_read: sta is not on PATH" >&2; exit 1; }
[ -f "$script" ] || { echo "sta_read: $script is missing" >&2; exit 1; }
mkdir -p "$work"

# read one file; print the summary or the first line that is not ours
# Each file is read by its own sta, because a library name that an earlier file has defined
# raises a warning against the later file.
read_one() {
    local file=$1
    local log=$work/$(basename "${file%.lib}").log
    STA_READ_FILES=$file sta -no_init -no_splash -exit "$script" > "$log" 2>&1
    local status=$?

    local messages=$(grep -v -E '^sta_read: (reading |library )' "$log" | sed '/^$/d')
    local summary=$(grep -E '^sta_read: library .*, [1-9][0-9]* cells?$' "$log" | sed 's/^sta_read: //')
    if [ -n "$messages" ]; then
        local count=$(echo "$messages" | wc -l)
        local first=$(echo "$messages" | head -1)
        [ "$count" -eq 1 ] || first="$first ($((count - 1)) more in ${log#$root/})"
        echo "sta_read: $file: ${first#sta_read: }"
        return 1
    fi
    [ $status -eq 0 ] || { echo "sta_read: $file: sta exited with status $status (log ${log#$root/})"; return 1; }
    [ -n "$summary" ] || { echo "sta_read: $file: no library with cells was read (log ${log#$root/})"; return 1; }
    echo "sta_read: $file: $summary"
}

failed=0
for file in "$@"; do
    [ -f "$file" ] || { echo "sta_read: $file: no such file"; failed=1; continue; }
    read_one "$file" || failed=1
done
exit $failed
