# Milestone 1 hand analysis (Tcl driving ngspice): doc/milestone1.md.
ANALYSIS_SRC := $(wildcard $(ROOT)/analysis/*.tcl) $(ROOT)/tcl/amtrell.tcl $(ROOT)/tcl/ngspice.tcl

.PHONY: analysis analysis-short
analysis: tools  ## milestone 1: full hand analysis, rewrites doc/milestone1.md (about 5 min on 8 cores)
	$(TCLSH) $(ROOT)/analysis/m1.tcl

analysis-short: tools  ## milestone 1: short form (CI), build/analysis/milestone1_short.md
	$(TCLSH) $(ROOT)/analysis/m1.tcl -short

TEST_TARGETS += analysis-short

# Bandwidth analysis of the LA (Tcl driving ngspice): doc/bandwidth.md.
.PHONY: analysis-bw
analysis-bw: tools  ## la bandwidth: per-stage breakdown, gain spread, per-stage budget, candidates, recommended design; rewrites doc/bandwidth.md (about 10 min on 2 cores)
	$(TCLSH) $(ROOT)/analysis/bw.tcl
