#!/bin/sh
# The control logic through the kit's stock flow, timed at the slow and fast corners
# usage: sh flow/run.sh [WORK]   (default build/flow)
set -e
: "${FLOW_HOME:?is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "${1:-$root/build/flow}"
work=$(cd "${1:-$root/build/flow}" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2

# place and route from a clean folder
cd "$work"
rm -rf logs objects reports results
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FLOW_VARIANT=base > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 flow.log >&2
  echo "flow: make stopped with exit $status, see $work/flow.log" >&2
  exit 1
fi

# timing, one corner at a time
results=$work/results/ihp-sg13g2/gigtune_pcl/base
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_LIB=$lib FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -no_splash "$root/flow/slack.tcl" > "slack_$corner.txt" 2>&1 || {
      tail -n 20 "slack_$corner.txt" >&2
      echo "flow: timing at $corner failed" >&2
      exit 1
    }
done

cd "$root"
exec python3 -m gigtune.flow "$work"
