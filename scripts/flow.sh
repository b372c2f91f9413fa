#!/usr/bin/env bash
# Takes pulser_logic from RTL to a routed layout with the kit's OpenROAD flow, in the folder given.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:?usage: flow.sh FOLDER}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# every run starts from synthesis
mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results

# Yosys's abc hangs with a long TMPDIR or without a usable terminal type.
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
  export TERM=xterm
fi
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/scripts/flow/config.mk" NUM_CORES=2 finish
