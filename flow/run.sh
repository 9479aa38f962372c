#!/usr/bin/env bash
# Walspar sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# Work apart from the testbenches' netlist under signoff, which runs other
# benches beside this one
if [[ -n ${FLOW_BUILD:-} ]]; then
  work=$FLOW_BUILD
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
simulated=${FLOW_SIMULATED-$root/build/rtl/walspar_ctrl.spice}
cores=${NUM_CORES:-2}
python=${PYTHON:-python3}
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ports=(clk rst_n ce we addr din repair pre_n wle sae wde shift a d)
# The array-line drivers draw from the supply of the line that they drive
supplies=(VDD_ARRAY=pre_n_driver VDD_SENSE=sae_driver
  VDD_WRITE='g_window_*_driver' VDD_WRITE='g_wde_*_driver'
  VDD_WRITE='g_data_*_data_driver' VDD_WRITE='g_data_*_shift_driver'
  VDD_DECODE=wle_driver VDD_DECODE='g_address_*_driver')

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
  "$cells" "$root/rtl/walspar_ctrl.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc"; do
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
  FLOW_RESULTS=$results SLACK_LIBERTY=$liberty WALSPAR_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/port_timing.tcl" \
    >"$work/ports_$corner.log" 2>&1 ||
    { tail -30 "$work/ports_$corner.log" >&2; fail "input timing at $corner failed"; }
done

# Write the routed sequencer for the testbenches
# The clock tree's load cells leave their outputs open on purpose.
"$python" "$root/scripts/netlist_to_spice.py" "$results/6_final.v" --spef "$results/6_final.spef" \
  --cells "$cells" --top walspar_ctrl --ports "${ports[@]}" --supply "${supplies[@]}" \
  --load-cells 'clkload*' -o "$work/walspar_ctrl.spice" >"$work/spice.log" 2>&1 ||
  { cat "$work/spice.log" >&2; fail "the routed netlist could not be written as SPICE"; }

# Check that the testbenches simulate this netlist
if [[ -n $simulated ]]; then
  [[ -s $simulated ]] || fail "missing $simulated (make sequencer writes it)"
  cmp -s "$work/walspar_ctrl.spice" "$simulated" ||
    fail "the routed sequencer differs from $simulated, which the testbenches simulate; run make sequencer"
  echo "flow: the testbenches simulate this netlist"
fi

# Print the figures
"$python" "$root/flow/report.py" --route-log "$logs/5_2_route.log" \
  --drc-report "$reports/5_route_drc.rpt" \
  --slow "$work/slack_slow.log" --fast "$work/slack_fast.log" \
  --ports-slow "$work/ports_slow.log" --ports-fast "$work/ports_fast.log" \
  --netlist "$results/6_final.v" --liberty "$lib/sg13g2_stdcell_slow_1p08V_125C.lib"
