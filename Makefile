# Amtrell top Makefile -- read the targets as a checklist.
#   make            characterise every block at typical, write the datasheets
#   make test       the CI form: short benches, corners, MC, faults, DRC/LVS
#   make help       list targets
# The shell's default kit is another one: pin ours here, for every recipe.
export PDK_ROOT := /opt/pdk
export PDK      := ihp-sg13g2
ROOT            := $(CURDIR)
BUILD           := $(ROOT)/build
export TCLLIBPATH := $(ROOT)/tcl
# benches call tcl/ scripts from ngspice's .control (shell tclsh ...)
export AMTRELL_ROOT := $(ROOT)
TCLSH           := tclsh
# One ngspice per core, each single-threaded: ngspice's OpenMP threads next to
# parallel decks oversubscribe the cores (a 2-core CI machine ran the cosim
# 4x slower).  nproc follows OMP_NUM_THREADS, so it is read without it first.
export AMTRELL_JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
export OMP_NUM_THREADS := 1

.DEFAULT_GOAL := all
.PHONY: all test help clean

# The CI form: a block.mk asks `ifeq ($(IN_TEST),1)` for what differs in it
# (make test runs each target in a sub-make with AMTRELL_IN_TEST=1).
IN_TEST := $(if $(filter test,$(MAKECMDGOALS)),1,$(AMTRELL_IN_TEST))

# Blocks and shared parts add themselves to these lists in their block.mk.
ALL_TARGETS  :=
TEST_TARGETS :=
HELP_LINES   :=

include mk/tools.mk
include mk/spec.mk
include mk/analysis.mk
include $(sort $(wildcard blocks/*/block.mk))
# last: the list of unmet figures and items not built, from all results
TEST_TARGETS += unmet

all: tools $(ALL_TARGETS)   ## characterise every block at typical, write datasheets
# make test runs the checks one after the other (each fills the cores with
# its own ngspice runs), goes on past a failed one so that one run shows
# every failure, prints each target's time, and fails if any target failed.
test: tools ## CI form: every check that must pass on a landing
	@mkdir -p $(BUILD); rm -f $(BUILD)/test_times.txt; fail=""; \
	for t in $(TEST_TARGETS); do s=$$(date +%s); \
	  if $(MAKE) --no-print-directory $$t AMTRELL_IN_TEST=1; then r=ok; else r=FAILED; fail="$$fail $$t"; fi; \
	  printf '  %-16s %6d s  %s\n' $$t $$(( $$(date +%s) - s )) $$r >> $(BUILD)/test_times.txt; \
	done; \
	echo "make test: time per target"; cat $(BUILD)/test_times.txt; \
	if [ -n "$$fail" ]; then echo "make test: FAILED:$$fail"; exit 1; fi; \
	echo "make test: all checks passed"

help:
	@echo "Amtrell targets:"
	@grep -hE '^[a-zA-Z0-9_.-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([^:]+):.*## (.*)/  \1\t\2/' | expand -t 24

clean:  ## remove build/
	rm -rf $(BUILD)
