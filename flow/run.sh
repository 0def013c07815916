#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

export PROJECT_ROOT=$root
export WORK_HOME=$work
export NUM_CORES=${NUM_CORES:-1}
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1 || {
    tail -40 flow.log >&2
    echo "error: the flow failed" >&2
    exit 1
}

results=$work/results/ihp-sg13g2/tm_ctrl/base
logs=$work/logs/ihp-sg13g2/tm_ctrl/base
odb=$results/6_final.odb
[ -f "$odb" ] || { echo "error: no final database" >&2; exit 1; }

# routing violations after the detailed router's last iteration
route_log=$logs/5_2_route.log
violations=$(grep -o "Number of violations = [0-9]*" "$route_log" | tail -1 | grep -o "[0-9]*$" || true)
[ -n "$violations" ] || { echo "error: no violation count in $route_log" >&2; exit 1; }
echo "route_violations = $violations"

# slack at each corner with the derate of the constraints
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
worst_setup=""
worst_hold=""
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    line=$(STA_CORNER=$corner STA_LIB=$lib STA_ODB=$odb STA_SDC=$root/flow/tm_ctrl.sdc \
        STA_SPEF=$results/6_final.spef openroad -no_init -no_splash -exit "$root/flow/sta.tcl" 2>&1 \
        | grep "^slack $corner" || true)
    [ -n "$line" ] || { echo "error: no slack read at $corner" >&2; exit 1; }
    echo "$line"
    setup=$(echo "$line" | awk '{print $4}')
    hold=$(echo "$line" | awk '{print $6}')
    worst_setup=$(python3 -c "print(min(float(x) for x in '$worst_setup $setup'.split()))")
    worst_hold=$(python3 -c "print(min(float(x) for x in '$worst_hold $hold'.split()))")
done
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"
