#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    stock ORFS flow on rx_logic, results under build/flow
# ---------------------------------------------------------------------------

set -euo pipefail

# Every path stays relative to the project root, so a copy of the project
# writes into its own build folder.
cd "$(dirname "$0")/.."

export TMPDIR=/tmp
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
NUM_CORES=${NUM_CORES:-2}

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG=flow/config.mk \
    WORK_HOME=build/flow \
    NUM_CORES="$NUM_CORES" \
    "${@:-finish}"
