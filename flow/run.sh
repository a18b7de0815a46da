#!/usr/bin/env bash
# Run the start-up logic (top snorel_ctrl) through the kit's stock OpenROAD flow, platform sky130hd.
# Usage: flow/run.sh WORK_DIR [TARGET]   (results under WORK_DIR; TARGET defaults to finish)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${1:?usage: flow/run.sh WORK_DIR [TARGET]}"
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the stock flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

export SNOREL_ROOT="$root"
export NUM_CORES=2
export OPENBLAS_NUM_THREADS=1
exec make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "${2:-finish}"
