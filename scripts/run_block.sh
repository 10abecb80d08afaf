#!/usr/bin/env bash
# Block bench runner
set -euo pipefail

usage() {
    echo "usage: $0 DECK CORNER [SEED]" >&2
    echo "  CORNER is tt, ss_cold, ss_hot, ff_cold or ss_cross (ss, 3.6 V, 1.08 V, 0 C)" >&2
    echo "  SEED draws one mismatch sample; without it the nominal models are used" >&2
    exit 2
}

[ $# -ge 2 ] || usage
deck=$1
corner=$2
seed=${3:-}
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# Pick the corner
case $corner in
    tt)       process=tt; vdd=3.3; vddl=1.2;  temp=27; passive=typ ;;
    ss_cold)  process=ss; vdd=3.0; vddl=1.08; temp=0;  passive=wcs ;;
    ss_hot)   process=ss; vdd=3.0; vddl=1.08; temp=70; passive=wcs ;;
    ff_cold)  process=ff; vdd=3.6; vddl=1.32; temp=0;  passive=bcs ;;
    ss_cross) process=ss; vdd=3.6; vddl=1.08; temp=0;  passive=wcs ;;
    *) usage ;;
esac
end=${seed:+_mismatch}

# Lay out the run folder
name=$(basename "$deck" .sp)
run=$root/build/blocks/$name-$corner${seed:+-$seed}
mkdir -p "$run"
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
        echo "osdi $osdi"
    done
} > "$run/.spiceinit"
{
    echo "* $name at $corner${seed:+, sample $seed}"
    echo ".lib $models/cornerMOShv.lib mos_$process$end"
    echo ".lib $models/cornerMOSlv.lib mos_$process$end"
    echo ".lib $models/cornerRES.lib res_$passive$end"
    echo ".lib $models/cornerCAP.lib cap_$passive$end"
    echo ".option seed=${seed:-1}"
    echo ".temp $temp"
    echo ".param vdd=$vdd vddl=$vddl"
    sed -e '1d' -e "s#\$ROOT#$root#g" "$deck"
} > "$run/deck.sp"

# Run it
echo "running $name at $corner${seed:+, sample $seed} in ${run#$root/}" >&2
cd "$run"
SPICE_USERINIT_DIR=$run ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted' run.log >&2
    exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* += ' run.log || true
