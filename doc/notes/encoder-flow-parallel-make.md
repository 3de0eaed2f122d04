# Encoder flow under a parallel make

`make -j4 all` stopped in the encoder's flow with "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc". `make flow` alone had run through.

Cause: flow/run.sh calls the stock ORFS Makefile from inside our own make. The inner make joined the outer job server and ran the flow's steps in parallel, and the flow's rules for the floorplan do not hold up under that.

Fix: run.sh clears MAKEFLAGS and MFLAGS and calls the flow with -j1. The flow itself runs on one thread anyway, so the build is no slower, and `make -j4 all` now builds everything in about two minutes.
