#!/usr/bin/env bash
# Stock OpenROAD flow on homtrap_logic in build/flow, from the RTL to the DRC of the final GDS
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/homtrap_logic/base
reports=$work/reports/ihp-sg13g2/homtrap_logic/base
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# flow steps, timed as one command below
if [ "${1:-}" = steps ]; then
    make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_CORES="${FLOW_CORES:-2}" finish

    # The deck's density rules hold for a whole chip after its own fill, not for a block
    # inside it, so they are turned off.
    klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
        -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
        -rd densityRules=false
    exit
fi

rm -rf "$work"
mkdir -p "$work"

# A parent make's flags (-j, -s, its variables) must not reach the flow's own makefiles. The
# flow's output goes to a log, because the bench's output must hold only its figures.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! /usr/bin/time -f 'wall_s %e\nuser_s %U\nsys_s %S' -o "$work/flow_time.txt" \
        "$0" steps > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

touch "$work/flow.done"
