#!/bin/sh
# Usage: flow/run.sh WORK_DIR [make arguments]
set -eu

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_DIR [make arguments]" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1/tmp"
work=$(cd "$1" && pwd)
shift

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# Yosys's abc writes its scratch files under TMPDIR
export TMPDIR="$work/tmp"

# the flow drops stray files in its working folder
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$(nproc)" \
  "$@"
