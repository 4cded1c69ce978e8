#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf logs objects reports results

export THALIX_ROOT=$root
export THALIX_SDC=$root/flow/constraint.sdc
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

export THALIX_RESULTS=$work/results/ihp-sg13g2/thalix_cal/base
drc=$work/reports/ihp-sg13g2/thalix_cal/base/5_route_drc.rpt
for file in "$THALIX_RESULTS/6_final.odb" "$THALIX_RESULTS/6_final.spef" "$drc"; do
    if [ ! -f "$file" ]; then
        echo "missing $file" >&2
        exit 1
    fi
done

# routed result, one corner a session
timing() {
    if ! THALIX_CHECK=$2 THALIX_LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/$3 \
            openroad -no_init -threads 1 -exit "$root/flow/figures.tcl" > "$1.log" 2>&1; then
        tail -n 20 "$1.log" >&2
        echo "timing at the $1 corner failed, see $work/$1.log" >&2
        exit 1
    fi
}
timing slow setup sg13g2_stdcell_slow_1p08V_125C.lib
timing fast hold sg13g2_stdcell_fast_1p32V_m40C.lib

figure() {
    local value
    value=$(sed -n "s/^figure $1 \(\S*\)$/\1/p" "$2")
    if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
        echo "no number for $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

setup=$(figure setup_slack_ns slow.log)
hold=$(figure hold_slack_ns fast.log)
antennas=$(figure antenna_violations fast.log)
unrouted=$(figure unrouted_nets fast.log)
drc_count=$(grep -c '^\s*violation type' "$drc" || true)

echo "violations = $((drc_count + antennas + unrouted))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
