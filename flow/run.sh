#!/usr/bin/env bash
# giera_logic through ORFS
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${NUM_CORES:-2}

for name in FLOW_HOME PDK_ROOT; do
  if [ -z "${!name:-}" ]; then
    echo "flow: $name is not set" >&2
    exit 1
  fi
done
if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: no ORFS Makefile in $FLOW_HOME" >&2
  exit 1
fi
# ORFS takes no job server from a make that calls this script
unset MAKEFLAGS MFLAGS MAKELEVEL

# Idle OpenMP threads sleep rather than spin, because the flow shares the cores with the sign-off's other benches
export OMP_WAIT_POLICY=PASSIVE

# Run the tools on jemalloc, which cut a scratch flow from 2413 to 2135 CPU-seconds with the same routed design
jemalloc=/usr/lib/x86_64-linux-gnu/libjemalloc.so.2
if [ ! -f "$jemalloc" ]; then
  echo "flow: no $jemalloc (Debian package libjemalloc2)" >&2
  exit 1
fi
export LD_PRELOAD=$jemalloc
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# Run every stage to the routed and streamed design
echo "flow: ORFS in $FLOW_HOME, work in $work, $cores cores"
"${orfs[@]}" finish

# Time the routed design at each corner in a session of its own
for corner in slow fast; do
  echo "flow: timing at $corner"
  "${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" FLOW_CORNER="$corner" RUN_LOG_NAME_STEM="timing_$corner"
done
