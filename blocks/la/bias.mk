# la_bias sub-block: the PTAT bias cell of the LA (blocks/la/xschem/la_bias.sch,
# datasheet blocks/la/cace/la_bias.yaml, report blocks/la/doc/la_bias.md).
LA_BIAS_FLOW := $(TCLSH) $(LA_DIR)/cace/la_bias_flow.tcl

.PHONY: la-bias-sim la-bias-test la-bias-corners la-bias-doc
la-bias-sim: tools  ## la_bias: every bench at typical, rewrites blocks/la/doc/la_bias.md
	$(LA_BIAS_FLOW) sim

la-bias-test: tools  ## la_bias: CI form, spec set ci + 30-seed MC + start-up negative control (about 2 min on 2 cores)
	$(LA_BIAS_FLOW) test

la-bias-corners: tools  ## la_bias: spec set full_mos (cap corner dropped), rewrites the report (about 1 h on 8 cores)
	$(LA_BIAS_FLOW) corners

la-bias-doc: tools  ## la_bias: rewrite blocks/la/doc/la_bias.md from build/results
	$(LA_BIAS_FLOW) doc

ALL_TARGETS  += la-bias-sim
TEST_TARGETS += la-bias-test
