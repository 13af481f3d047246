#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/run}")
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")
setting() { "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }

# STOCK FLOW
if ! "${orfs[@]}" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

# TIMING AT EACH CORNER
results=$(setting RESULTS_DIR)
for corner in slow fast; do
  if ! LIBERTY=$(setting "${corner^^}_LIB_FILES") RESULTS="$results" SDC="$root/flow/constraint.sdc" \
      openroad -exit -no_init "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1; then
    tail -n 30 "sta_$corner.log" >&2
    echo "timing at $corner failed, log in $work/sta_$corner.log" >&2
    exit 1
  fi
done

# GDS CHECK
if ! "${orfs[@]}" drc > drc.log 2>&1; then
  tail -n 30 drc.log >&2
  echo "KLayout DRC failed, log in $work/drc.log" >&2
  exit 1
fi

cd "$root"
python3 -m measure.flow_report "$work"
