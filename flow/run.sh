#!/usr/bin/env bash
# Walspar sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${FLOW_BUILD:-$root/build/flow}
cores=${NUM_CORES:-2}
python=${PYTHON:-python3}
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check tools and inputs
for tool in make openroad yosys klayout "$python"; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$FLOW_HOME/Makefile" "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" \
  "$lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  "$root/rtl/walspar_ctrl.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc"; do
  [[ -s $file ]] || fail "missing $file"
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/home"
results=$work/results/ihp-sg13g2/walspar_ctrl/base
logs=$work/logs/ihp-sg13g2/walspar_ctrl/base
reports=$work/reports/ihp-sg13g2/walspar_ctrl/base

# Keep the caller's make and tool settings out of the flow
# A make target of the project exports MAKEFLAGS and its own variables,
# which the flow's Makefile would otherwise take as overrides.
unset MAKEFLAGS MAKELEVEL MFLAGS CORNER
[[ -n ${HOME:-} && -w ${HOME:-/nonexistent} ]] || export HOME=$work/home

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" "$stage" >>"$work/flow.log" 2>&1 ||
    { tail -30 "$work/flow.log" >&2; fail "$stage failed, see $work/flow.log"; }
done

# Time the routed design at each corner, one corner a session
for corner in slow fast; do
  echo "flow: timing at $corner"
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_RESULTS=$results SLACK_LIBERTY=$liberty WALSPAR_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" \
    >"$work/slack_$corner.log" 2>&1 ||
    { tail -30 "$work/slack_$corner.log" >&2; fail "timing at $corner failed"; }
done

# Print the figures
"$python" "$root/flow/report.py" --route-log "$logs/5_2_route.log" \
  --drc-report "$reports/5_route_drc.rpt" \
  --slow "$work/slack_slow.log" --fast "$work/slack_fast.log"
