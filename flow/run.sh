#!/bin/bash
# Calibration logic through the stock OpenROAD flow, then its slack and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
variant=base
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Yosys's abc hangs under a long TMPDIR or with no usable TERM, and the
# tools want a HOME they can write, so every run gets a short TMPDIR and
# a home of its own inside the build.
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then export TERM=xterm; fi
export HOME=$work/home
export XDG_RUNTIME_DIR=$HOME/run

# A parallel make above (make -j test) hands its jobserver down, and the stock flow's
# Makefile loses its own order under it, so the flow runs as a make of its own.
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$HOME"
mkdir -m 700 "$XDG_RUNTIME_DIR"
cd "$work"

# Stock flow
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=$variant > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow finished in $((SECONDS - start)) s" >> flow.log

results=$work/results/sky130hd/noosig_cal/$variant
reports=$work/reports/sky130hd/noosig_cal/$variant
route_log=$work/logs/sky130hd/noosig_cal/$variant/5_2_route.log
rc_rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
for file in "$results/6_final.odb" "$reports/5_route_drc.rpt" "$route_log"; do
    [[ -f $file ]] || { echo "run.sh: $file is missing" >&2; exit 1; }
done

# One number after "NAME = " in a log, or a failure
figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$2" | tail -n 1)
    [[ -n $value ]] || { echo "run.sh: no $1 in $2" >&2; exit 1; }
    echo "$value"
}

# Sign-off timing, one corner per session
for corner in slow fast; do
    case $corner in
        slow) lib=${liberty}__ss_n40C_1v60.lib rc=$rc_rules.max.calibre ;;
        fast) lib=${liberty}__ff_100C_1v95.lib rc=$rc_rules.min.calibre ;;
    esac
    if ! NOOSIG_CORNER=$corner NOOSIG_LIBERTY=$lib NOOSIG_RC_RULES=$rc \
            NOOSIG_RESULTS=$results NOOSIG_SDC=$root/flow/noosig_cal.sdc \
            openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "sta_$corner.log" 2>&1; then
        tail -n 20 "sta_$corner.log" >&2
        echo "run.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
    if grep -q '^\[ERROR' "sta_$corner.log"; then
        echo "run.sh: errors in $work/sta_$corner.log" >&2
        exit 1
    fi
done
slow=$(figure worst_slack_ns sta_slow.log)
fast=$(figure worst_slack_ns sta_fast.log)

# Violations: the markers in the router's last DRC report (empty when
# clean), the nets that the last antenna check after routing found, and
# signal nets left without a wire in the final database.
drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drc_logged=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9]*\)\./\1/p' "$route_log" | tail -n 1)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\./\1/p' "$route_log" | tail -n 1)
unrouted=$(figure unrouted_nets sta_slow.log)
[[ -n $drc_logged && -n $antenna ]] || { echo "run.sh: no DRC or antenna count in $route_log" >&2; exit 1; }

# A report that disagrees with the router's own last count is stale.
if ((drc != drc_logged)); then
    echo "run.sh: $reports/5_route_drc.rpt has $drc markers, the router logged $drc_logged" >&2
    exit 1
fi

echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "violations = $((drc + antenna + unrouted))"
