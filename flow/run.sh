#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"

# The finish stage's picture step makes a runtime folder, and abc stalls on a
# long TMPDIR. Further arguments name the flow's targets.
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime TMPDIR=/tmp PDK_ROOT

# The stock flow's steps must run in order, so the flags of a calling make
# (-j above all) are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-4}" "${@:2}"
