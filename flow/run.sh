#!/bin/sh
# Runs the stock ORFS flow on the logic into WORK_DIR, through to the routed and filled 6_final.odb
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_DIR" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work_dir=$(cd "$1" && pwd)

case "$work_dir/" in
    "$FLOW_HOME"/*) echo "flow/run.sh: the work folder must lie outside $FLOW_HOME" >&2; exit 2 ;;
esac

exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work_dir" \
    NUM_CORES=4 \
    finish
