# CONTROLLER FLOW
# The stock OpenROAD flow in build/flow, with the figures of the locked flow bench. NUM_CORES=N sets
# the flow's threads (2 by default).
.PHONY: flow

flow:
	tclsh benches/flow.tcl
