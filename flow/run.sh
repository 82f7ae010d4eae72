#!/bin/sh
# flow/run.sh: the logic (rtl/, top tv_logic) through the kit's stock OpenROAD-flow-scripts at
# $FLOW_HOME, platform sky130hd: synthesis (yosys, its built-in slang front end), floorplan,
# placement, clock trees, global and detailed routing, fill, final report and extraction.
#
#   flow/run.sh [WORK [make targets]]
#
# WORK (default build/flow) holds the flow's logs, objects, reports and results; nothing is
# written under $FLOW_HOME. The configuration is flow/config.mk, the constraints
# flow/constraint.sdc. NUM_CORES (default 2) threads for OpenROAD. Exits with the flow's status.
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the kit's OpenROAD-flow-scripts)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
WORK=${1:-$ROOT/build/flow}
[ $# -gt 0 ] && shift
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
# the stock flow runs its steps one after another: a calling make's -j and jobserver (`make -j3
# check`) must not reach it (with them it asked for 2_1_floorplan.sdc before writing it)
unset MAKEFLAGS MFLAGS MAKELEVEL
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_ROOT="$ROOT" \
  WORK_HOME="$WORK" NUM_CORES="${NUM_CORES:-2}" "$@"
