#!/usr/bin/env bash
# The gain decoder (rtl/gain_decoder.sv) through the kit's stock OpenROAD flow on ihp-sg13g2, and
# the figures that judge it: the `flow` command bench of signoff/pilnoa.toml, and `make flow`.
#
#   flow/run.sh [WORKDIR]     WORKDIR: default $SIGNOFF_DIR/flow under signoff, else build/flow
#
# 1. $FLOW_HOME's Makefile with DESIGN_CONFIG=flow/config.mk and WORK_HOME=WORKDIR: synthesis to
#    the final routed design, CORNERS slow and fast; nothing is written to $FLOW_HOME or the sources.
# 2. route_violations: the detailed router's final DRC count (its metrics, and its report).
# 3. slack_slow_ns, slack_fast_ns: the worst setup or hold slack of the routed netlist with its
#    extracted SPEF, one corner's Liberty loaded at a time (flow/sta.tcl, 5% derate in the SDC).
# 4. chain_mismatches: the chain's kit-cell decoder (build/netlists/gain_decoder.spice from
#    `make netlist`, and its copy in pilnoa.spice that the benches simulate) against the flow's
#    final netlist over all four codes (flow/chain_equal.py).
# Prints "name = number" lines; exits non-zero when a step fails or a figure can't be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=${work:-$root/build/flow}
lib=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
fail() { echo "error: $*" >&2; exit 1; }
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold ORFS's flow"
for t in make openroad yosys sta iverilog vvp python3; do command -v $t >/dev/null || fail "$t is not on PATH"; done

# A fresh run each time, so that no figure comes from an older one.
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results,chain,xdg} "$work"/flow.log "$work"/sta_*.log
mkdir -m 700 "$work/xdg"
results=$work/results/ihp-sg13g2/gain_decoder/base
logs=$work/logs/ihp-sg13g2/gain_decoder/base
start=$(date +%s)
XDG_RUNTIME_DIR=$work/xdg make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=1 >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; fail "the flow failed (log: $work/flow.log)"; }
wall=$(( $(date +%s) - start ))
for f in 6_final.odb 6_final.v 6_final.spef; do [[ -s $results/$f ]] || fail "the flow wrote no $f"; done

# The detailed router's final count, from its metrics; its report must agree.
metrics=$logs/5_2_route.json
drc=$(python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$metrics") \
  || fail "no detailedroute__route__drc_errors in $metrics"
rpt=$work/reports/ihp-sg13g2/gain_decoder/base/5_route_drc.rpt
[[ -f $rpt ]] || fail "no $rpt"
in_rpt=$(grep -c "violation type" "$rpt" || true)
(( in_rpt <= drc )) || fail "$rpt lists $in_rpt violations, the metrics $drc"

# Sign-off timing, one corner at a time.
figure() { sed -n "s/^$1 = \(-\?[0-9.eE+-]*\)$/\1/p" "$2" | tail -1; }
declare -A slack
for corner in slow fast; do
  [[ $corner == slow ]] && liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib || liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
  log=$work/sta_$corner.log
  STA_LIB=$liberty STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$log" 2>&1 || { cat "$log" >&2; fail "OpenSTA failed at $corner"; }
  ! grep -q "^Error\|^\[ERROR\|^error:" "$log" || { cat "$log" >&2; fail "OpenSTA reported an error at $corner"; }
  [[ $(figure unchecked_ports "$log") == 0 ]] || { cat "$log" >&2; fail "a port without a setup or hold check at $corner"; }
  setup=$(figure setup_slack_ns "$log"); hold=$(figure hold_slack_ns "$log")
  [[ -n $setup && -n $hold ]] || { cat "$log" >&2; fail "no slack read at $corner"; }
  slack[$corner]=$(python3 -c "print(min(float('$setup'), float('$hold')))")
  echo "setup_${corner}_ns = $setup"
  echo "hold_${corner}_ns = $hold"
done

# Size of the routed design, from the flow's final report.
read -r cells area < <(python3 -c 'import json,sys; d=json.load(open(sys.argv[1]));
print(d["finish__design__instance__count__stdcell"], d["finish__design__instance__area__stdcell"])' "$logs/6_report.json") \
  || fail "no cell count or area in $logs/6_report.json"

# The chain's decoder against the flow's netlist.
chain=$(python3 "$root/flow/chain_equal.py" "$results/6_final.v" "$work/chain" \
  "$root/build/netlists/gain_decoder.spice" "$root/build/netlists/pilnoa.spice") \
  || fail "the chain's decoder could not be compared with the flow's netlist"

echo "route_violations = $drc"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "$chain"
echo "cells = $cells"
echo "cell_area_um2 = $area"
echo "flow_wall_s = $wall"
