#!/usr/bin/env bash
# desfuse sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export TMPDIR=/tmp

# Keep a calling make's variables out of the flow's own
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run synthesis to the final reports, without lvs
echo "flow: desfuse_seq on ihp-sg13g2 in $work" >&2
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: failed, see $work/flow.log" >&2; exit 1; }
echo "flow: finished, reports in $work/reports/ihp-sg13g2/desfuse_seq/base" >&2
