#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

# TOOLS
if [ ! -f "$flow_home/Makefile" ]; then
  echo "flow: no OpenROAD-flow-scripts at $flow_home (set FLOW_HOME)" >&2
  exit 1
fi
for tool in make yosys openroad klayout python3; do
  if ! command -v "$tool" > /dev/null; then
    echo "flow: $tool is not on this machine" >&2
    exit 1
  fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
  echo "flow: no sky130_fd_sc_hd Liberty under PDK_ROOT (${PDK_ROOT:-unset})" >&2
  exit 1
fi

# RUN
# Yosys's abc writes its scratch files under TMPDIR, which an empty or odd environment may not give.
export TMPDIR=/tmp
export STRAKE_ROOT=$root
export FLOW_HOME=$flow_home
export NUM_CORES=${NUM_CORES:-2}

rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$flow_home" NUM_CORES="$NUM_CORES" finish drc

gds=$work/results/sky130hd/strake_ctrl/base/6_final.gds
for file in "$gds" "$work/reports/sky130hd/strake_ctrl/base/6_drc.lyrdb"; do
  if [ ! -s "$file" ]; then
    echo "flow: the flow ended without $file" >&2
    exit 1
  fi
done
echo "flow: GDS in $gds"
