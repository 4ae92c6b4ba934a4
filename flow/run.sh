#!/bin/sh
# Honquad count logic flow

set -e
flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow/../build/flow}

# Start from a clean work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"
echo "flow: honquad_count in $work with NUM_CORES=${NUM_CORES:-2}"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" NUM_CORES="${NUM_CORES:-2}" finish drc
