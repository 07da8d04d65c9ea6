#!/bin/bash
# Stock OpenROAD flow on the control logic: flow/run.sh OUTPUT_FOLDER
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
if [ $# -ne 1 ]; then
  echo "usage: $0 OUTPUT_FOLDER" >&2
  exit 2
fi
mkdir -p "$1"
out=$(cd "$1" && pwd)

# The flow writes every file under its work folder, so it may lie in the project's build/ alone.
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*|"$FLOW_HOME"/*)
    echo "$0: the output folder must lie under $root/build or outside $root and $FLOW_HOME" >&2
    exit 2
    ;;
esac

# Yosys's abc hangs with a long TMPDIR. NUM_CORES is fixed because CI runs benches side by side.
export TMPDIR=/tmp
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=2 finish
