#!/bin/sh
set -e
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
work=build/flow

# Start from an empty work folder, because the stock Makefile does not rebuild a stage when only
# flow/config.mk or the hooks change.
rm -rf "$work"
mkdir -p "$work"

make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2 \
    "${@:-finish}"
