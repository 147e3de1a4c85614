# Specification table and its checker.
SPEC     := $(ROOT)/spec/amtrell_spec.yaml
CHECK    := $(TCLSH) $(ROOT)/tcl/check.tcl
RESULTS   = $(wildcard $(BUILD)/results/*.res)

.PHONY: spec-check check-cases spec-lint
spec-lint: tools  ## spec: load and validate spec/amtrell_spec.yaml (the requirements' rows present, in order)
	$(TCLSH) $(ROOT)/tests/spec_lint.tcl

check-cases: tools  ## spec: the checker and the unmet list must fail on bad input (tests/cases/check, tests/cases/unmet)
	$(TCLSH) $(ROOT)/tests/check_cases.tcl
	$(TCLSH) $(ROOT)/tests/unmet_cases.tcl

# The list of unmet figures and items not built (tcl/unmet.tcl), from every
# results file under build/results: the last step of make test.
.PHONY: unmet unmet-readme
unmet: tools  ## spec: print the list of unmet figures and items not built; fails on an unregistered failure, a stale register entry, a missing row or an unchecked deliverable
	$(TCLSH) $(ROOT)/tcl/unmet.tcl --targets "$(TEST_TARGETS)"

unmet-readme: tools  ## spec: rewrite the README's unmet list from the last results
	$(TCLSH) $(ROOT)/tcl/unmet.tcl --targets "$(TEST_TARGETS)" --write-readme

spec-check: tools  ## spec: hold every measured figure in build/results against the table
	@mkdir -p $(BUILD)/results
	$(CHECK) --md $(BUILD)/spec_check.md $(if $(RESULTS),$(RESULTS),$(BUILD)/results/none.res)

TEST_TARGETS += spec-lint check-cases
