#!/usr/bin/env bash
# lawmix_cal through the stock ORFS flow on ihp-sg13g2, one thread, output under build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"

export LAWMIX_ROOT="$root"
export FLOW_HOME
results="$work/results/ihp-sg13g2/lawmix_cal/base"
logs="$work/logs/ihp-sg13g2/lawmix_cal/base"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

step() {
    local name=$1
    shift
    if ! "$@" > "$work/$name.log" 2>&1; then
        tail -n 30 "$work/$name.log"
        echo "Error: the flow step $name failed (log in build/flow/$name.log)"
        exit 1
    fi
}

# synthesis to the final GDS
step orfs make -j 1 -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 finish

# The kit's density rules are left out, since they hold for the whole chip after its fill
# and a block of this size cannot meet them alone.
step drc klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
    -rd threads=1 -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"

# both library corners on the extracted parasitics
export RESULTS_DIR="$results"
step sta openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl"

python3 "$root/flow/report.py" --sta "$work/sta.log" --route "$logs/5_2_route.json" --drc "$work/drc.lyrdb"
