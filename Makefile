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

# Blocks and shared parts add themselves to these lists in their block.mk.
ALL_TARGETS  :=
TEST_TARGETS :=
HELP_LINES   :=

include mk/tools.mk
include mk/spec.mk
include mk/analysis.mk
include $(sort $(wildcard blocks/*/block.mk))

all: tools $(ALL_TARGETS)   ## characterise every block at typical, write datasheets
test: tools $(TEST_TARGETS) ## CI form: every check that must pass on a landing
	@echo "make test: all checks passed"

help:
	@echo "Amtrell targets:"
	@grep -hE '^[a-zA-Z0-9_.-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([^:]+):.*## (.*)/  \1\t\2/' | expand -t 24

clean:  ## remove build/
	rm -rf $(BUILD)
