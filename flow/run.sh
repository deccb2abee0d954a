#!/usr/bin/env bash
set -euo pipefail

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD-flow-scripts at $FLOW_HOME" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow

# Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

# Called from the project's make, the flow would inherit its jobserver and command-line variables.
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work"

# Extraction leaves scratch files in the current folder, so the flow runs from inside build/flow.
cd "$work"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base)

"${flow[@]}" finish

# TIMING BY CORNER
for corner in slow fast; do
  SLACK_CORNER=$corner "${flow[@]}" run \
    RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM="6_slack_$corner"
done
