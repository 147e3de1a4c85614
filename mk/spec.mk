# Specification table and its checker.
SPEC     := $(ROOT)/spec/amtrell_spec.yaml
CHECK    := $(TCLSH) $(ROOT)/tcl/check.tcl
RESULTS   = $(wildcard $(BUILD)/results/*.res)

.PHONY: spec-check check-cases spec-lint
spec-lint: tools  ## spec: load and validate spec/amtrell_spec.yaml (brief rows present, in order)
	$(TCLSH) $(ROOT)/tests/spec_lint.tcl

check-cases: tools  ## spec: the checker must fail on bad results (tests/cases/check)
	$(TCLSH) $(ROOT)/tests/check_cases.tcl

spec-check: tools  ## spec: hold every measured figure in build/results against the table
	@mkdir -p $(BUILD)/results
	$(CHECK) --md $(BUILD)/spec_check.md $(if $(RESULTS),$(RESULTS),$(BUILD)/results/none.res)

TEST_TARGETS += spec-lint check-cases
