#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/encoder/base

# Every run starts from synthesis, and one thread keeps placement and routing repeatable.
# The flow's own Makefile runs serially: under a parallel make it looks for 2_1_floorplan.sdc
# before it is written.
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports"
CLOMOD_ROOT=$root MAKEFLAGS= MFLAGS= make -j1 -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 finish

for file in 6_final.odb 6_final.v 6_final.spef 6_final.sdc; do
  cp "$results/$file" "$work/encoder_$file"
done
cp "$work/reports/ihp-sg13g2/encoder/base/5_route_drc.rpt" "$work/encoder_route_drc.rpt"
cp "$work/logs/ihp-sg13g2/encoder/base/5_2_route.log" "$work/encoder_route.log"
