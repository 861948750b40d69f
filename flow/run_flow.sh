#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
threads=${FLOW_THREADS:-2}

for tool in make openroad yosys klayout python3; do
  command -v $tool >/dev/null || { echo "run_flow.sh: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "run_flow.sh: no OpenROAD-flow-scripts at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
lib=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
[ -d "$lib" ] || { echo "run_flow.sh: no IHP SG13G2 standard cells under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 1; }

# STOCK FLOW
# The flow runs from its own work folder, since OpenRCX drops a file into the current one.
# Variables of a calling make are cleared so that none reaches the flow's own.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
(cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$threads" > flow.log 2>&1) ||
  { tail -n 30 "$work/flow.log" >&2; echo "run_flow.sh: the flow failed, see $work/flow.log" >&2; exit 1; }

# SLACK AT EACH CORNER
# Each corner is timed with its own wire RC from the kit's OpenRCX rules (max at slow, min
# at fast) and again with the platform's rules of the stock flow, which give lighter wires
# than the kit's min rules on short nets. The worse of the two stands.
results=$work/results/ihp-sg13g2/wur_logic/base
kit_rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx
platform_rules=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
reports=
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib; own_rules=$kit_rules/ihp-sg13g2.max.magic.rules ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib; own_rules=$kit_rules/ihp-sg13g2.min.magic.rules ;;
  esac
  for wires in kit platform; do
    case $wires in
      kit) rules=$own_rules ;;
      platform) rules=$platform_rules ;;
    esac
    [ -f "$rules" ] || { echo "run_flow.sh: no OpenRCX rules at $rules" >&2; exit 1; }
    name=${corner}_$wires
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIB=$liberty FLOW_RCX_RULES=$rules \
      FLOW_SDC=$root/flow/constraint.sdc FLOW_SPEF=$work/$name.spef \
      FLOW_REPORT=$work/slack_$name.rpt FLOW_PATHS=$work/paths_$name.rpt \
      openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" > "$work/slack_$name.log" 2>&1 ||
      { cat "$work/slack_$name.log" >&2; echo "run_flow.sh: timing at $corner with $wires wires failed" >&2; exit 1; }
    reports="$reports $work/slack_$name.rpt"
  done
done
echo "run_flow.sh: flow and timing took $(( $(date +%s) - start )) s, in $work"

python3 "$root/flow/read_flow.py" \
  --route-log "$work/logs/ihp-sg13g2/wur_logic/base/5_2_route.log" \
  --route-drc "$work/reports/ihp-sg13g2/wur_logic/base/5_route_drc.rpt" \
  $reports
