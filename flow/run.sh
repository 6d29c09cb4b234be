#!/bin/bash
# Test-mode logic through the stock OpenROAD flow into build/flow, from a fresh start
set -euo pipefail
cd "$(dirname "$0")/.."

# Yosys's abc can hang under a long TMPDIR
export TMPDIR=/tmp

rm -rf build/flow
mkdir -p build/flow
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=2 "$@"
