#!/usr/bin/env bash
# Block bench runner
set -euo pipefail

usage() {
    echo "usage: $0 [--config FILE] [--at NAME=VALUE]... [--out DIR] DECK CORNER [SEED]" >&2
    echo "  CORNER is a corner of FILE (default signoff/faglo.toml, which holds tt, ss_cold, ss_hot, ff_cold)" >&2
    echo "  --at sets the corner's temp, vdd or one of its parameters (vddl), as signoff sim does" >&2
    echo "  SEED draws one mismatch sample; without it the nominal models are used" >&2
    exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)
config=signoff/faglo.toml
overrides=()
run=

# Read the options
while [ $# -gt 0 ]; do
    case $1 in
        --config) [ $# -ge 2 ] || usage; config=$2; shift 2 ;;
        --at)     [ $# -ge 2 ] || usage; overrides+=("$2"); shift 2 ;;
        --out)    [ $# -ge 2 ] || usage; run=$2; shift 2 ;;
        -*)       usage ;;
        *)        break ;;
    esac
done
[ $# -ge 2 ] && [ $# -le 3 ] || usage
deck=$1
corner=$2
seed=${3:-}
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 2; }
[[ -z $seed || $seed =~ ^[0-9]+$ ]] || { echo "seed $seed is not a whole number" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# Pick the corner from the configuration
settings=$(python3 "$root/scripts/corners.py" "$config" "$corner" ${overrides[@]+"${overrides[@]}"}) || exit 2
eval "$settings"
end=${seed:+_mismatch}
where=$corner${overrides[*]+ ${overrides[*]}}

# Lay out the run folder
# Overrides go into the folder's name so that crossed runs of one corner can run at once.
name=$(basename "$deck" .sp)
label=$(printf '%s' "${overrides[*]+-${overrides[*]}}" | tr ' =' '-_')
run=${run:-$root/build/blocks/$name-$corner$label${seed:+-$seed}}
mkdir -p "$run"
run=$(cd "$run" && pwd)
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
        echo "osdi $osdi"
    done
} > "$run/.spiceinit"
{
    echo "* $name at $where${seed:+, sample $seed}"
    echo ".lib $models/cornerMOShv.lib mos_$process$end"
    echo ".lib $models/cornerMOSlv.lib mos_$process$end"
    echo ".lib $models/cornerRES.lib res_$res$end"
    echo ".lib $models/cornerCAP.lib cap_$cap$end"
    echo ".option seed=${seed:-1}"
    echo ".temp $temp"
    echo ".param $params"
    sed -e '1d' -e "s#\$ROOT#$root#g" "$deck"
} > "$run/deck.sp"

# Run it
echo "running $name at $where${seed:+, sample $seed} in ${run#$root/}" >&2
cd "$run"
SPICE_USERINIT_DIR=$run ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted' run.log >&2
    exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' run.log || true
