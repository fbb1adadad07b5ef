#!/usr/bin/env bash
# crest_ladder_seq through ORFS to GDS, then timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}
lib_dir=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# Flow, started from the work folder so that nothing is written under FLOW_HOME
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 OR_SEED=42 > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/crest_ladder_seq/base
reports=$work/reports/sky130hd/crest_ladder_seq/base
route_log=$work/logs/sky130hd/crest_ladder_seq/base/5_2_route.log
for file in "$results/6_final.gds" "$results/6_final.odb" "$results/6_final.spef" \
    "$reports/5_route_drc.rpt" "$route_log"; do
  [[ -s $file || ( $file == *.rpt && -f $file ) ]] || { echo "missing $file" >&2; exit 1; }
done

# Routing violations
# The router leaves an empty DRC report for a clean route, so the report's count is
# checked against the router's own last total.
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
drc_log=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\./\1/p' "$route_log" | tail -n 1)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\./\1/p' "$route_log" | tail -n 1)
[[ $drc_log =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || { echo "no violation counts in $route_log" >&2; exit 1; }
[[ $drc == "$drc_log" ]] || { echo "route DRC report has $drc, router log $drc_log" >&2; exit 1; }

# Timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! LIB=$lib ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
      REPORT=$work/timing_$corner.rpt openroad -exit -no_init -no_splash "$root/flow/sta.tcl" \
      > "sta_$corner.log" 2>&1; then
    tail -n 20 "sta_$corner.log"
    exit 1
  fi
done

# Worst slack over both corners
worst() {
  sed -n "s/^$1 = //p" sta_slow.log sta_fast.log | awk -v name="$1" '
    $1 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ && $1 < 1000 && $1 > -1000 { n++; if (n == 1 || $1 < w) w = $1 }
    END { if (n != 2) { print "no " name " in both corners" > "/dev/stderr"; exit 1 }
          printf "%.3f\n", w }'
}
setup=$(worst setup_slack)
hold=$(worst hold_slack)

echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
