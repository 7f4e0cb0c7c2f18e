#!/bin/sh
# pa_ctrl from rtl/pa_ctrl.sv to GDS through ORFS on sky130hd, then its slack and violations
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-2}
flow="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$run/config.mk WORK_HOME=$run NUM_CORES=$cores"
results=$run/results/sky130hd/pa_ctrl/base
reports=$run/reports/sky130hd/pa_ctrl/base

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# run folder: the design as it stands in the work tree, nothing left from an earlier run
mkdir -p "$run"
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects" "$run"/sta_* "$run"/antenna.*
cp "$root/flow/config.mk" "$root/flow/pa_ctrl.sdc" "$root/rtl/pa_ctrl.sv" "$run/"
cd "$run"

echo "pa_ctrl: ORFS on sky130hd in $run"
$flow > flow.log 2>&1 || fail "the flow failed, see $run/flow.log"
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "no $results/$file"
done

# one corner loaded at a time, with the Liberty that the flow repaired against
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$($flow -s "print-$variable" 2>/dev/null | sed -n "s/^$variable: *//p")
    [ -n "$lib" ] || fail "config.mk gives no $variable"
    STA_CORNER=$corner STA_LIB=$lib STA_RESULTS=$results STA_SDC=$run/pa_ctrl.sdc \
        STA_REPORT=$run/sta_$corner.rpt \
        openroad -exit -no_init -threads "$cores" "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
        || fail "timing at $corner failed, see $run/sta_$corner.log"
done
STA_RESULTS=$results ANTENNA_REPORT=$run/antenna.rpt \
    openroad -exit -no_init "$root/flow/antenna.tcl" > antenna.log 2>&1 \
    || fail "the antenna check failed, see $run/antenna.log"

echo "pa_ctrl: routed; timing at slow and fast, DRC and antenna reports read"
python3 "$root/flow/figures.py" --sta "slow=$run/sta_slow.rpt" --sta "fast=$run/sta_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --antenna "$run/antenna.log"
