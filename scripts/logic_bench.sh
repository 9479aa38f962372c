#!/usr/bin/env bash
# Walspar logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
models=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=${RTL_NETLIST:-$root/build/rtl/walspar_ctrl.v}
work=${LOGIC_BUILD:-$root/build/logic}

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

# Check tools and inputs
for tool in iverilog vvp awk; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" "$root/rtl/walspar_ctrl.sv" \
  "$root/tests/logic/walspar_ctrl_tb.sv" "$root/tests/logic/reset_tb.sv"; do
  [[ -s $file ]] || fail "missing $file"
done
[[ -s $netlist ]] || fail "missing $netlist (the rtl target writes it)"
mkdir -p "$work"

# Make functional cell models
# Icarus cannot compile the kit's specify blocks, and without them the
# delayed_* nets of $setuphold are left undriven, so the blocks are removed
# and each delayed net is tied to its own pin.
awk '
  /^[ \t]*specify/    { skipping = 1; next }
  /^[ \t]*endspecify/ { skipping = 0; next }
  skipping            { next }
  /^[ \t]*wire[ \t]+delayed_/ {
    print
    line = $0
    sub(/^[ \t]*wire[ \t]+/, "", line)
    sub(/;.*/, "", line)
    count = split(line, names, /[ \t]*,[ \t]*/)
    for (index_ = 1; index_ <= count; index_++) {
      pin = names[index_]
      sub(/^delayed_/, "", pin)
      printf "\tassign %s = %s;\n", names[index_], pin
    }
    next
  }
  { print }
' "$models/sg13g2_stdcell.v" >"$work/sg13g2_stdcell_functional.v"
grep -q "assign delayed_CLK = CLK;" "$work/sg13g2_stdcell_functional.v" ||
  fail "the functional cell models were not written"

failures=0
unknown_outputs=0

# Compile and run one bench, then read its figures
run() {
  local label=$1 top=$2 design=$3
  local log=$work/$label.log
  echo "logic_bench: $label"
  iverilog -g2012 -o "$work/$label.vvp" -s "$top" \
    "$models/sg13g2_udp.v" "$work/sg13g2_stdcell_functional.v" "$design" \
    "$root/tests/logic/$top.sv" >"$log" 2>&1 || { cat "$log" >&2; fail "$label did not compile"; }
  vvp -n "$work/$label.vvp" >>"$log" 2>&1 || { cat "$log" >&2; fail "$label did not run"; }
  grep "^FAIL\|^UNKNOWN" "$log" | head -20 | sed "s/^/  $label: /" || true

  local count
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  [[ -n $count ]] || fail "$label printed no failure count"
  echo "  $label: $count failed checks"
  failures=$((failures + count))
  if [[ $top == reset_tb ]]; then
    count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
    [[ -n $count ]] || fail "$label printed no unknown output count"
    echo "  $label: $count unknown output bits"
    unknown_outputs=$((unknown_outputs + count))
  else
    sed -n 's/^\(checks\|accesses\|ignored_requests\) = \([0-9]*\)$/  '"$label"': \2 \1/p' "$log"
  fi
}

run rtl_sequence walspar_ctrl_tb "$root/rtl/walspar_ctrl.sv"
run gate_sequence walspar_ctrl_tb "$netlist"
run rtl_reset reset_tb "$root/rtl/walspar_ctrl.sv"
run gate_reset reset_tb "$netlist"

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
