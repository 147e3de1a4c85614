# Milestone 1 hand analysis (Tcl driving ngspice): doc/milestone1.md.
ANALYSIS_SRC := $(wildcard $(ROOT)/analysis/*.tcl) $(ROOT)/tcl/amtrell.tcl $(ROOT)/tcl/ngspice.tcl

.PHONY: analysis analysis-short
analysis: tools  ## milestone 1: full hand analysis, rewrites doc/milestone1.md (about 5 min on 8 cores)
	$(TCLSH) $(ROOT)/analysis/m1.tcl

analysis-short: tools  ## milestone 1: short form (CI), build/analysis/milestone1_short.md
	$(TCLSH) $(ROOT)/analysis/m1.tcl -short

TEST_TARGETS += analysis-short
