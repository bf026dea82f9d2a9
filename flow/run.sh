#!/bin/sh
# saat_ctrl from RTL to a routed layout in the stock flow; the first argument is the work folder
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# abc hangs with a long TMPDIR or no terminal type
export TMPDIR=/tmp TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

# always a whole run, since the flow does not see a changed configuration
cd "$work"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" SAAT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}
