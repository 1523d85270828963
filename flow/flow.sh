#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
export NUM_CORES=${NUM_CORES:-2}

# yosys-abc hangs where TMPDIR is long
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish 2>&1 | tee flow.log
test -s results/ihp-sg13g2/controller/base/6_final.odb
echo "flow: finished in $(( $(date +%s) - start )) s on $NUM_CORES cores"
