#!/usr/bin/env bash
# Crossed corner run
set -uo pipefail

if [ $# -lt 7 ]; then
    echo "usage: $0 CONFIG BUILD STEP signoff|block BENCH CROSSING CORNER [--at NAME=VALUE]..." >&2
    exit 2
fi
config=$1
build=$2
step=$3
kind=$4
bench=$5
crossing=$6
corner=$7
shift 7
folder=$build/$bench-$crossing
rm -rf "$folder"
mkdir -p "$folder"

# Run the bench, keeping its CPU time
echo "crossings: [$step] running $bench at $crossing ($corner${*:+ $*})"
case $kind in
    signoff)
        /usr/bin/time -o "$folder/cpu.txt" -f "%U %S" \
            signoff sim "$config" "$bench" --corner "$corner" "$@" -j 1 --out "$folder/signoff" \
            > "$folder/signoff.log" 2>&1
        status=$? ;;
    block)
        /usr/bin/time -o "$folder/cpu.txt" -f "%U %S" \
            scripts/run_block.sh --config "$config" "$@" --out "$folder/run" "benches/blocks/$bench.sp" "$corner" \
            > "$folder/figures.txt" 2>&1
        status=$?
        [ $status -eq 0 ] || echo "run_failed = 1" >> "$folder/figures.txt" ;;
    *)
        echo "crossings: unknown bench kind $kind" >&2
        exit 2 ;;
esac

# Report it
cpu=$(awk 'NF == 2 { total = $1 + $2 } END { printf "%.0f", total }' "$folder/cpu.txt" 2>/dev/null)
echo "crossings: [$step] $bench at $crossing ended with status $status after ${cpu:-?} s of CPU time"
exit 0
