#!/usr/bin/env bash
# Trim search through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/trim_search/base
logs=$work/logs/sky130hd/trim_search/base
reports=$work/reports/sky130hd/trim_search/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# check the tools and the kit
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
[ -d "$liberty" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

# give the tools writable scratch and home folders
# Yosys keeps a Liberty cache under TMPDIR and KLayout writes its settings under HOME, and
# either may be empty or read-only in a clean CI shell.
if [ -z "${TMPDIR:-}" ] || [ ! -d "$TMPDIR" ] || [ ! -w "$TMPDIR" ]; then
    export TMPDIR=/tmp
fi
rm -rf "$work"
mkdir -p "$work/home"
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
    export HOME=$work/home
fi

# synthesise, place and route
started=$(date +%s)
echo "flow: stock flow into $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" 2>&1 \
    | tee "$work/make.log" | sed -un 's/^Running .*, stage \(.*\)$/flow: stage \1/p' \
    || { tail -40 "$work/make.log"; fail "the flow failed, see $work/make.log"; }
echo "flow: routed in $(( $(date +%s) - started )) s"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# count routing and antenna violations
violations=$(python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
if drc == 0 and open(sys.argv[2]).read().strip():
    sys.exit("flow: the metrics give no DRC error but the router's report lists some")
print(f"flow: {drc} DRC errors and {antenna} antenna nets after detailed routing", file=sys.stderr)
print(drc + antenna)
EOF
) || fail "routing reports could not be read"

# time each corner alone, 5% derate
setup=""
hold=""
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: OpenSTA at $(basename "$lib" .lib)"
    STA_LIBERTY=$lib STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc STA_CORNER=$corner \
        openroad -exit -no_init "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log"; fail "OpenSTA failed at the $corner corner"; }
    corner_setup=$(sed -n "s/^sta $corner setup_slack_ns \([-0-9.]*\)$/\1/p" "$work/sta_$corner.log")
    corner_hold=$(sed -n "s/^sta $corner hold_slack_ns \([-0-9.]*\)$/\1/p" "$work/sta_$corner.log")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack in $work/sta_$corner.log"
    echo "flow: $corner setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(python3 -c "import sys; print(min(float(value) for value in sys.argv[1:]))" $setup "$corner_setup")
    hold=$(python3 -c "import sys; print(min(float(value) for value in sys.argv[1:]))" $hold "$corner_hold")
done

echo "flow: finished in $(( $(date +%s) - started )) s"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
