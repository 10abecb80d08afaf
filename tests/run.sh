#!/usr/bin/env bash
# FAGLO project tests
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
missed=()

run() {
    local name=$1
    shift
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        missed+=("$name")
    fi
}

run "bench figures" python3 -m unittest -v tests.test_figures
run "length review tests" python3 -m unittest -v tests.test_lengths
run "level shifter summary" python3 -m unittest -v tests.test_level_up_summary
run "corner table" python3 -m unittest -v tests.test_corners
run "crossed corner record" python3 -m unittest -v tests.test_crossings_record
run "DAC transfer summary" python3 -m unittest -v tests.test_dac_transfer
run "SAR flow figures" python3 -m unittest -v tests.test_sar_flow
run "model fit and figures" python3 -m unittest -v tests.test_model_fit
run "power-up summary" python3 -m unittest -v tests.test_power_up
run "pixel wake-up summary" python3 -m unittest -v tests.test_pixel_wake
run "datasheet plot readers" python3 -m unittest -v tests.test_plots
run "SAR netlist writer" python3 -m unittest -v tests.test_sar_netlist
run "wake-up record" python3 -m unittest -v tests.test_wake_record
run "finger merge" python3 -m unittest -v tests.test_merge_fingers
run "HV length review of spice/" python3 tests/check_lengths.py spice/*.spice

for name in "${missed[@]}"; do
    echo "failed: $name"
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
