#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

if [ $# -ne 1 ]; then
	echo "usage: flow/run.sh WORK_FOLDER" >&2
	exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "$1")"
case "$work/" in
	"$root"/build/*) ;;
	"$root"/* | "$(dirname "$FLOW_HOME")"/* | "$PDK_ROOT"/*)
		echo "work folder must lie outside the sources, ORFS and the PDK: $work" >&2
		exit 2 ;;
esac

# Start from an empty run
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/flow.log
mkdir -p "$work"

# Run the flow in the work folder
# ORFS writes some scratch files into the current folder, so make starts there
# and never in FLOW_HOME. abc hangs when TMPDIR is long. One make call costs
# about 4 s before any step runs, so every stage goes in one call.
cd "$work"
echo "flow: running, log in $work/flow.log" >&2
set +e
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish 2>&1 \
	| tee "$work/flow.log" | sed -nu 's/^Running .*, stage \(.*\)$/flow: \1/p' >&2
status=${PIPESTATUS[0]}
set -e

if [ "$status" -ne 0 ]; then
	tail -n 40 "$work/flow.log" >&2
	echo "flow: failed with exit status $status" >&2
	exit 1
fi
echo "flow: done in $work" >&2
