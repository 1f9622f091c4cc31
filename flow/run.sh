#!/usr/bin/env bash
# usage: flow/run.sh WORK_FOLDER, with NUM_CORES or CAHRINGCDR_JOBS for the threads (default a quarter of the cores)
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: $0 WORK_FOLDER" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
case "$work/" in "$(cd "$FLOW_HOME" && pwd)"/*) echo "the work folder must lie outside $FLOW_HOME" >&2; exit 2 ;; esac

cores=${NUM_CORES:-${CAHRINGCDR_JOBS:-$(( $(nproc) / 4 ))}}
[ "$cores" -ge 1 ] || cores=1

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
