# Encoder flow: the derate lost after synthesis

With set_timing_derate in the first SDC, the flow's 6_final.sdc held no derate. ORFS reads the SDC once and passes OpenSTA's write_sdc output from step to step, and write_sdc does not write global derates, so placement, clock tree and routing repaired timing with none. The bench, which applies the 5% derate itself, would then have judged a design that the flow never saw derated.

flow/derate.tcl is now sourced before every step that times (PRE_*_TCL in flow/config.mk), and the logs show it in floorplan, placement, clock tree, routing and the final report. The bench sources the same file after reading the SDC.
