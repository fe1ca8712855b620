#!/bin/sh
# Slitx logic through the stock flow

set -eu
if [ $# -lt 1 ] || [ $# -gt 2 ]; then
  echo "usage: flow/run.sh RUN_FOLDER [ORFS_TARGET]" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Set TMPDIR to /tmp, because Yosys's abc hangs otherwise
export TMPDIR=/tmp

echo "flow: slitx_ctrl into $work"
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" "${2:-finish}"
