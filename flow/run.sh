#!/bin/sh
# Runs the stock ORFS flow on the logic into WORK_DIR, up to the final report's routed 6_final.odb and its SPEF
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

# Threads from the cores we may run on, four at most
if [ -z "${NUM_CORES:-}" ]; then
    NUM_CORES=$(nproc)
    [ "$NUM_CORES" -gt 4 ] && NUM_CORES=4
fi

# Waiting OpenMP threads sleep instead of spinning. Beside other runs a
# spinning thread burns CPU while the one it waits for is descheduled, which
# made global placement cost ten times its CPU on a loaded machine.
export OMP_WAIT_POLICY=PASSIVE

# The final report is the last step we need. The finish target would go on to
# merge the GDS in KLayout, which the bench never reads.
exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work_dir" \
    NUM_CORES="$NUM_CORES" \
    "$work_dir/logs/asap7/quadclock_logic/base/6_report.log"
