#!/usr/bin/env bash
# Usage: flow/run.sh [RUN_FOLDER]   (default build/flow)
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

# The flow writes a few files into its working folder, so it runs from the run folder.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
