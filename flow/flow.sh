#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh  Loop logic through the stock ORFS flow
# ----------------------------------------------------------------------------
# usage: flow/flow.sh WORK_FOLDER [MAKE_TARGET [VARIABLE=VALUE ...]]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -ge 2 ] || set -- "$1" finish
mkdir -p "$1"
work=$(cd "$1" && pwd)

# constraints with a 5% derate on every cell and net delay
sdc=$work/clockgen_ctrl.sdc
{
  cat "$root/flow/clockgen_ctrl.sdc"
  echo
  echo "# derate of flow.sh"
  echo "set_timing_derate -early 0.95"
  echo "set_timing_derate -late 1.05"
} > "$sdc.new"

# an SDC rewritten with the same text would make the flow start again
if cmp -s "$sdc.new" "$sdc"; then rm "$sdc.new"; else mv "$sdc.new" "$sdc"; fi

# four threads, a fixed count, so the routed block does not depend on the
# host: two runs gave the same database after global routing and at the
# end. On one thread the flow had not finished after the bench's 55 minutes
# on a host whose benches ran at half the speed of the run of 77f40e7; on
# four it took 29 (doc/failures.rst note 74)
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  PROJECT_ROOT="$root" \
  CLOCKGEN_SDC="$sdc" \
  NUM_CORES=4 \
  "${@:2}"
