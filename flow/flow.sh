#!/usr/bin/env bash
# flow.sh: tdc_enc through the kit's stock OpenROAD flow, then its figures (rows encoder_setup,
# encoder_hold, encoder_routed). Run from the project's root: `make flow`, or the command bench `flow`.
#
# 1. /opt/orfs/flow, unchanged, with flow/config.mk (and the two Tcl files it names, tracks and global-routing
#    layers on the cells' grid): synthesis (yosys, read_slang), floorplan,
#    placement, clock tree and routing (make target route). The flow's own finish stage (GDS) and its
#    `make lvs` are left out: `make lvs` fails as installed, and no row reads the GDS yet.
# 2. One OpenROAD session on the routed database: parasitics extracted by OpenRCX with the platform's
#    rules, flow/tdc_enc.sdc read again (its 5% derate included), and at each Liberty corner (slow,
#    fast) the worst setup and hold slack; then the antenna check, and the detailed router's
#    violations from its report.
# Prints setup_slack_ns and hold_slack_ns (worst of both corners), each corner's slack as
# setup_slack_<corner>_ns and hold_slack_<corner>_ns, and violations (routing DRC plus antenna).
# Exits non-zero when a stage fails or a figure is missing.
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs    # ORFS' WORK_HOME: logs, results, reports
flow_home=/opt/orfs/flow
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" WORK_HOME="$work" \
        route >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the ORFS flow stopped; its log is $work/flow.log" >&2
    exit 1
fi
echo "flow_minutes = $(( ($(date +%s) - start + 30) / 60 ))"

platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/tdc_enc/base
reports=$work/reports/ihp-sg13g2/tdc_enc/base
cat >"$work/report.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/5_route.odb
read_sdc $root/flow/tdc_enc.sdc
source $platform/setRC.tcl
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $work/tdc_enc.spef
read_spef $work/tdc_enc.spef
foreach corner {slow fast} {
    puts "setup_slack_\${corner}_ns = [format %.4f [sta::worst_slack -max -corner \$corner]]"
    puts "hold_slack_\${corner}_ns = [format %.4f [sta::worst_slack -min -corner \$corner]]"
}
check_setup -verbose
puts "antenna_violations = [check_antennas]"
TCL
openroad -no_splash -threads 1 -exit "$work/report.tcl" >"$work/report.log" 2>&1 || {
    tail -n 40 "$work/report.log" >&2; echo "flow: the report session failed" >&2; exit 1; }

figure() {  # the number printed as 'NAME = number' in the report's log, or stop
    local value
    value=$(sed -n "s/^$1 = \(-\?[0-9.]*\)$/\1/p" "$work/report.log" | tail -n 1)
    [[ -n $value ]] || { echo "flow: the report printed no $1" >&2; exit 1; }
    echo "$value"
}
setup_slow=$(figure setup_slack_slow_ns); setup_fast=$(figure setup_slack_fast_ns)
hold_slow=$(figure hold_slack_slow_ns); hold_fast=$(figure hold_slack_fast_ns)
antenna=$(figure antenna_violations)
# The detailed router writes each remaining violation to its report as a 'violation type' line.
[[ -f $reports/5_route_drc.rpt ]] || { echo "flow: no detailed-route report" >&2; exit 1; }
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(python3 -c "print(min($setup_slow, $setup_fast))")"
echo "hold_slack_ns = $(python3 -c "print(min($hold_slow, $hold_fast))")"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "violations = $((drc + antenna))"
