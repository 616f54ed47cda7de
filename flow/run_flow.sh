#!/usr/bin/env bash
# trim_search flow run
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
design=trim_search

# start from an empty working copy
rm -rf "$work"
mkdir -p "$work"

# run the stock flow to the final report
echo "flow: synthesis to final report of $design on $platform in build/flow"
start=$(date +%s)
status=0
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  PROJECT_ROOT="$root" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || status=$?
echo "flow: make finish ended with status $status after $(( $(date +%s) - start )) s"
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  exit "$status"
fi

# read the figures from the reports
python3 "$root/flow/read_reports.py" \
  "$work/reports/$platform/$design/base" \
  "$work/logs/$platform/$design/base"
