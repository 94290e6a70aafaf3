#!/bin/sh
set -eu

cd "$(dirname "$0")/.."
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

orfs="$work/orfs"
results="$orfs/results/ihp-sg13g2/band_control/base"
logs="$orfs/logs/ihp-sg13g2/band_control/base"
library="$FLOW_HOME/platforms/ihp-sg13g2/lib"

# The flow's make rules do not depend on config.mk, so every run starts from an empty tree.
rm -rf "$orfs" "$work"/sta_*.rpt "$work"/sta_*.log "$work"/paths_*.rpt

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 finish \
        > "$work/flow.log" 2>&1; then
    echo "run_flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# SIGN-OFF CORNERS
# Slack comes from OpenSTA on the final netlist and SPEF, one corner a session, with
# the 5 % early and late derates of constraint.sdc.
for corner in slow fast; do
    case $corner in
        slow) liberty="$library/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$library/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    if ! STA_LIBERTY="$liberty" STA_NETLIST="$results/6_final.v" STA_SPEF="$results/6_final.spef" \
            STA_SDC="$root/flow/constraint.sdc" STA_REPORT="$work/sta_$corner.rpt" \
            STA_PATHS="$work/paths_$corner.rpt" \
            sta -no_init -no_splash -exit "$root/flow/sta_corner.tcl" > "$work/sta_$corner.log" 2>&1; then
        echo "run_flow: OpenSTA failed at the $corner corner, see $work/sta_$corner.log" >&2
        exit 1
    fi
done

# FIGURES
exec python3 -m ringfilter.flow_report --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt" \
    --route "$logs/5_2_route.json"
