#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk
: "${FLOW_HOME:?is not set}"

# The flow's make must not inherit a calling make's jobs or flags.
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# STOCK FLOW
# finish ends with the GDS. The flow's lvs target fails as installed and is not run.
TIMEFORMAT='flow time: wall %R s, user %U s, system %S s'
if ! { time flow finish > flow.log 2>&1; } 2> time.log; then
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
cat time.log >&2

# FIGURES
export FIGURES_FILE=$work/figures.txt
if ! flow run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures > figures.log 2>&1; then
  echo "figures not read, see $work/figures.log" >&2
  exit 1
fi

pattern='^(setup_slack_ns|hold_slack_ns) = -?[0-9]+\.[0-9]+$|^violations = [0-9]+$'
if [ ! -f "$FIGURES_FILE" ] || [ "$(grep -cE "$pattern" "$FIGURES_FILE")" -ne 3 ] \
    || [ "$(wc -l < "$FIGURES_FILE")" -ne 3 ]; then
  echo "figures incomplete, see $work/figures.log" >&2
  exit 1
fi
cat "$FIGURES_FILE"
