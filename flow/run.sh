#!/usr/bin/env bash
# ============================================================================
# run.sh   controller through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$run"

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow} PDK_ROOT=${PDK_ROOT:-/opt/pdk}

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2)
setting() { "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }

# Fresh run
rm -rf logs objects reports results
if ! "${flow[@]}" > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "run.sh: the flow failed, see $run/flow.log" >&2
    exit 1
fi

# Routed design, one corner loaded at a time
results=$(setting RESULTS_DIR)
if [ ! -f "$results/6_final.odb" ] || [ ! -f "$results/6_final.spef" ]; then
    echo "run.sh: no routed design or parasitics in $results" >&2
    exit 1
fi
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    if [ -z "$liberty" ]; then
        echo "run.sh: the flow names no $corner Liberty" >&2
        exit 1
    fi
    if ! FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
         FLOW_SDC=$root/flow/constraint.sdc FLOW_LIBERTY=$liberty \
         openroad -no_init -exit "$root/flow/slack.tcl" > "slack_$corner.log" 2>&1; then
        tail -n 20 "slack_$corner.log"
        echo "run.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

python3 "$root/flow/figures.py" "$run"
