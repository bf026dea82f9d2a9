#!/bin/sh
# saat_ctrl from RTL to a routed layout in the stock flow; the first argument is the work folder
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# abc hangs with a long TMPDIR or no terminal type
export TMPDIR=/tmp TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

# always a whole run, since the flow does not see a changed configuration; one thread, which routed
# the same result in 734 CPU-s against 809 and 877 with two, and still ends well before loop64
cd "$work"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" SAAT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}
