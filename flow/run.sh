#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$root/build/flow}
cores=${NUM_CORES:-2}

rm -rf "$run"
mkdir -p "$run"
cd "$run"

# Yosys's abc hangs with TERM unset or a long TMPDIR.
export TMPDIR=/tmp TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm
export MOCZA_ROOT="$root"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES="$cores" finish > flow.log 2>&1 || {
    tail -n 40 flow.log >&2
    echo "run.sh: the flow failed, see $run/flow.log" >&2
    exit 1
}

export MOCZA_FINAL="$run/results/ihp-sg13g2/mocza_ctrl/base"
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# TIMING, ONE CORNER AT A TIME
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    MOCZA_LIBERTY=$lib/sg13g2_stdcell_$corner.lib openroad -no_init -exit "$root/flow/sta.tcl" > "sta_${corner%%_*}.log" 2>&1 || {
        tail -n 20 "sta_${corner%%_*}.log" >&2
        echo "run.sh: timing at $corner failed" >&2
        exit 1
    }
done

# POWER AT THE TYPICAL CORNER
openroad -no_init -exit "$root/flow/power.tcl" > power.log 2>&1 || {
    tail -n 20 power.log >&2
    echo "run.sh: the power report failed, see $run/power.log" >&2
    exit 1
}
