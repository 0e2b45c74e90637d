#!/usr/bin/env bash
# posvid_logic through the kit's stock OpenROAD flow: flow/run.sh WORK_DIR [ORFS_TARGET [VAR=VALUE ...]]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
test -n "${1:-}" || { echo "usage: flow/run.sh WORK_DIR [ORFS_TARGET [VAR=VALUE ...]]"; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)
target=${2:-finish}
shift $(( $# < 2 ? $# : 2 ))

# Yosys's abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# ORFS runs its tools in the current folder, so we run make from the work folder to keep
# their side files out of FLOW_HOME and the source tree.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base NUM_CORES=2 "$target" "$@"
