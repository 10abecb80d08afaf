#!/usr/bin/env bash
# SAR place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/sar_flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
design=$root/flow/faglo_sar
work=$run/orfs
results=$work/results/ihp-sg13g2/faglo_sar/base
export TMPDIR=/tmp

# Check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "sar_flow: FLOW_HOME has no ORFS Makefile" >&2; exit 1; }
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "sar_flow: $tool is not installed" >&2; exit 1; }
done

# Start from an empty work folder
rm -rf "$work" "$run/timing"
mkdir -p "$work" "$run/timing"

# Run the stock flow
# make runs in the run folder, so nothing lands in FLOW_HOME or in the project's files.
echo "sar_flow: running ORFS into $work"
cd "$run"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=2)
TIMEFORMAT="sar_flow: the flow took %0R s wall and %0U s user plus %0S s system CPU"
status=0
time "${orfs[@]}" > "$run/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$run/flow.log" >&2
    echo "sar_flow: ORFS stopped with exit $status, see $run/flow.log" >&2
    exit 1
fi

# Time each Liberty corner alone
# With both corners in one session a generated clock's latency mixes them, so each corner gets
# its own session on the final database and its extraction.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$liberty" ] || { echo "sar_flow: ORFS gives no $variable" >&2; exit 1; }
    echo "sar_flow: timing the $corner corner with $liberty"
    SAR_LIBERTY=$liberty SAR_RESULTS=$results SAR_SDC=$design/faglo_sar.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$design/corner_timing.tcl" \
        > "$run/timing/$corner.rpt" 2>&1 || { echo "sar_flow: OpenSTA failed at $corner, see $run/timing/$corner.rpt" >&2; exit 1; }
done

# Print the figures
python3 "$root/scripts/sar_flow_figures.py" \
    --route "$work/logs/ihp-sg13g2/faglo_sar/base/5_2_route.json" \
    --slow "$run/timing/slow.rpt" --fast "$run/timing/fast.rpt"
