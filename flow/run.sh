#!/bin/sh
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-$(dirname "$flow")/build/flow}
platform=${FLOW_HOME:?FLOW_HOME must name the flow directory of ORFS}/platforms/ihp-sg13g2

# every run starts from an empty folder, so no step is taken from an earlier one
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# the stock flow, one core
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish > flow.log 2>&1

# slack, power and cells of the routed design with its extracted parasitics
PLATFORM_DIR=$platform RESULTS_DIR=$work/results/ihp-sg13g2/pll_ctrl/base \
    openroad -no_init -threads 1 -exit "$flow/figures.tcl" > figures.rpt 2>&1
