#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
  echo "usage: flow/run.sh WORK_DIR [ft_wake_counter|ft_trim_search]" >&2
  exit 2
fi
design=${2:-ft_wake_counter}
case "$design" in
  ft_wake_counter|ft_trim_search) ;;
  *) echo "unknown design '$design', expected ft_wake_counter or ft_trim_search" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

project=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
case "$work/" in
  "$FLOW_HOME"/*) echo "the work folder must lie outside FLOW_HOME" >&2; exit 2 ;;
  "$project"/build/*) ;;
  "$project"/*) echo "the work folder must lie outside the source tree, or in build/" >&2; exit 2 ;;
esac

# STOCK FLOW
# Each run starts clean, so no stage is taken from an earlier configuration.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/timing_*.log "$work/flow.log"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" FLOW_DESIGN="$design" WORK_HOME="$work")
start=$SECONDS
if ! timeout 900 "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  echo "the flow failed or timed out, see $work/flow.log" >&2
  exit 1
fi

# CORNER TIMING
# One session a corner, with that corner's Liberty alone, the SDC and the routed design's parasitics.
results=$work/results/sky130hd/$design/base
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  if [ "$(wc -w <<< "$liberty")" -ne 1 ] || [ ! -f "$liberty" ]; then
    echo "$variable must name one Liberty file: '$liberty'" >&2
    exit 1
  fi
  if ! FLOW_RESULTS=$results FLOW_SDC=$project/flow/$design.sdc CORNER_LIBERTY=$liberty \
      timeout 300 openroad -no_init -threads 2 -exit "$project/flow/corner_timing.tcl" \
      > "$work/timing_$corner.log" 2>&1; then
    echo "$corner timing failed or timed out, see $work/timing_$corner.log" >&2
    exit 1
  fi
done

# FIGURES
python3 "$project/scripts/flow_figures.py" \
  --route-log "$work/logs/sky130hd/$design/base/5_2_route.log" \
  --route-report "$work/reports/sky130hd/$design/base/5_route_drc.rpt" \
  --slow "$work/timing_slow.log" --fast "$work/timing_fast.log"
echo "flow and corner timing took $((SECONDS - start)) s, logs in $work" >&2
