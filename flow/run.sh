#!/usr/bin/env bash
# Controller place and route
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}
cores=${FLOW_CORES:-2}

for tool in openroad yosys; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done

# Kit library and blanking gap of each corner
# The gaps are the branch bench's gap_ns in ns. Read them again whenever phases changes.
declare -A library=(
    [ss_cold]=sky130_fd_sc_hd__ss_n40C_1v60
    [ss_hot]=sky130_fd_sc_hd__ss_100C_1v60
    [ff_cold]=sky130_fd_sc_hd__ff_n40C_1v95
    [ff_hot]=sky130_fd_sc_hd__ff_100C_1v95
)
declare -A gap=(
    [ss_cold]=3.216
    [ss_hot]=3.446
    [ff_cold]=1.534
    [ff_hot]=1.958
)

# Place and route with the stock flow
rm -rf "$work"
mkdir -p "$work"
echo "flow: synthesis, placement and routing ($cores cores)"
if ! GAP_NS=${gap[ss_cold]} make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
        PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "flow: the stock flow failed, log in $work/flow.log" >&2
    exit 1
fi

export RESULTS=$work/results/sky130hd/elvaquad_ctrl/base
export REPORTS=$work/reports/sky130hd/elvaquad_ctrl/base
export FLOW_DIR=$root/flow
export NETS=$work/nets.txt

# Check the routing
echo "flow: routing checks"
openroad -exit -no_splash -no_init -threads 1 "$root/flow/checks.tcl" > "$work/checks.log" 2>&1

# Time the routed design at each corner
for corner in ss_cold ss_hot ff_cold ff_hot; do
    echo "flow: timing at $corner, gap ${gap[$corner]} ns"
    LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/${library[$corner]}.lib \
        GAP_NS=${gap[$corner]} CORNER=$corner \
        openroad -exit -no_splash -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1
done

python3 "$root/flow/figures.py" --drc "$REPORTS/5_route_drc.rpt" --nets "$NETS" \
    "$work/checks.log" "$work"/sta_*.log
