#!/bin/sh
# Stock ORFS flow of oliphase_logic on ASAP7, into build/flow or the folder given, up to the
# flow's target given second (finish by default)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
target=${2:-finish}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
mkdir -p "$work"

# Yosys's abc hangs where TMPDIR is long and TERM is unset, as in CI.
export TMPDIR=/tmp

exec make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$(cd "$work" && pwd)" "$target"
