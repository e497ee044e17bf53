#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ $# -ne 1 ]]; then
  echo "usage: flow/run_flow.sh RUN_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
flow_home=$(realpath "$FLOW_HOME")

run=$(realpath -m "$1")
case "$run/" in
  "$flow_home"/*)
    echo "run folder $run is inside FLOW_HOME" >&2
    exit 2
    ;;
esac
mkdir -p "$run"

# a clean start, so that the RTL and constraints of today are read
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# one core: the machine is shared
make -C "$run" -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/orfs/config.mk" \
  WORK_HOME="$run" \
  NUM_CORES="${FLOW_CORES:-1}" \
  finish
