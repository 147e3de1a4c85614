# blocks/ctrl: adaptation controller (Verilog), its Icarus cases, Python reference, planted fault,
# and the d_cosim co-simulation with the transistor-level LA and supervisor (cosim/).
# Cases: tests/cases/ctrl/<name>.case (pattern statistics + expect.*/ctrl.*/tb.* keys),
# all against the synthetic curve tests/cases/ctrl/curve_synth.txt (RTL defaults, CB=4);
# tests/cases/ctrl_la/<name>.case against curve_la_synth.txt: the LA's configuration
# (CB=2, MAX_CSTEPS=2, as the cosim instantiates it).
CTRL_DIR   := $(ROOT)/blocks/ctrl
CTRL_BUILD := $(BUILD)/ctrl
CTRL_RTL   := $(CTRL_DIR)/rtl/amtrell_ctrl.v
CTRL_TB    := $(CTRL_DIR)/tb/tb_ctrl.v
CTRL_REFPY := $(CTRL_DIR)/ref/ctrl_ref.py
CTRL_CURVE := $(ROOT)/tests/cases/ctrl/curve_synth.txt
CTRL_CASES := $(sort $(basename $(notdir $(wildcard $(ROOT)/tests/cases/ctrl/*.case))))
CTRL_LA_CURVE := $(ROOT)/tests/cases/ctrl_la/curve_la_synth.txt
CTRL_LA_CASES := $(sort $(basename $(notdir $(wildcard $(ROOT)/tests/cases/ctrl_la/*.case))))
# Cases the inverted-overflow fault must break (they need coarse steps up and down).
CTRL_FAULT_CASES := pos_multi neg_multi
CTRL_LA_FAULT_CASES := la_pos_one la_neg_one
IVERILOG   := iverilog -g2005 -Wall

.PHONY: ctrl-lint ctrl-sim ctrl-ref ctrl-fault ctrl-test
ctrl-lint:  ## ctrl: verilator -Wall lint, iverilog -g2005 compile, d_cosim pin order in doc/ctrl.md
	verilator --lint-only -Wall $(CTRL_RTL)
	@mkdir -p $(CTRL_BUILD) && $(IVERILOG) -o $(CTRL_BUILD)/lint.vvp $(CTRL_RTL)
	@verilator --cc --Mdir $(CTRL_BUILD)/vlhdr $(CTRL_RTL) >/dev/null
	python3 $(CTRL_DIR)/tb/check_pins.py $(CTRL_BUILD)/vlhdr/Vamtrell_ctrl.h $(CTRL_DIR)/doc/ctrl.md

ctrl-ref: $(CTRL_CASES:%=$(CTRL_BUILD)/%.ref) $(CTRL_LA_CASES:%=$(CTRL_BUILD)/la/%.ref)  ## ctrl: Python reference predictions per case (build/ctrl/*.ref)
	@for c in $(CTRL_CASES); do printf '%-14s %s\n' $$c "$$(tr '\n' ' ' < $(CTRL_BUILD)/$$c.ref)"; done
	@for c in $(CTRL_LA_CASES); do printf '%-14s %s\n' $$c "$$(tr '\n' ' ' < $(CTRL_BUILD)/la/$$c.ref)"; done

$(CTRL_BUILD)/%.ref $(CTRL_BUILD)/%.vh: $(ROOT)/tests/cases/ctrl/%.case $(CTRL_CURVE) $(CTRL_REFPY)
	@mkdir -p $(CTRL_BUILD)
	python3 $(CTRL_REFPY) $(CTRL_CURVE) $< --vh $(CTRL_BUILD)/$*.vh > $(CTRL_BUILD)/$*.ref.tmp
	@mv $(CTRL_BUILD)/$*.ref.tmp $(CTRL_BUILD)/$*.ref

$(CTRL_BUILD)/la/%.ref $(CTRL_BUILD)/la/%.vh: $(ROOT)/tests/cases/ctrl_la/%.case $(CTRL_LA_CURVE) $(CTRL_REFPY)
	@mkdir -p $(CTRL_BUILD)/la
	python3 $(CTRL_REFPY) $(CTRL_LA_CURVE) $< --vh $(CTRL_BUILD)/la/$*.vh > $(CTRL_BUILD)/la/$*.ref.tmp
	@mv $(CTRL_BUILD)/la/$*.ref.tmp $(CTRL_BUILD)/la/$*.ref

# One compile and run per case; the log must end in "CASE PASS".
$(CTRL_BUILD)/%.pass: $(CTRL_BUILD)/%.vh $(CTRL_RTL) $(CTRL_TB)
	$(IVERILOG) -DCASE_VH='"$<"' -o $(CTRL_BUILD)/$*.vvp $(CTRL_RTL) $(CTRL_TB)
	vvp -n $(CTRL_BUILD)/$*.vvp > $(CTRL_BUILD)/$*.log
	@sed 's/^/  $*: /' $(CTRL_BUILD)/$*.log
	@grep -q '^CASE PASS' $(CTRL_BUILD)/$*.log && ! grep -q '^CASE FAIL' $(CTRL_BUILD)/$*.log && touch $@

$(CTRL_BUILD)/la/%.pass: $(CTRL_BUILD)/la/%.vh $(CTRL_RTL) $(CTRL_TB)
	$(IVERILOG) -DCASE_VH='"$<"' -o $(CTRL_BUILD)/la/$*.vvp $(CTRL_RTL) $(CTRL_TB)
	vvp -n $(CTRL_BUILD)/la/$*.vvp > $(CTRL_BUILD)/la/$*.log
	@sed 's/^/  $*: /' $(CTRL_BUILD)/la/$*.log
	@grep -q '^CASE PASS' $(CTRL_BUILD)/la/$*.log && ! grep -q '^CASE FAIL' $(CTRL_BUILD)/la/$*.log && touch $@

ctrl-sim: $(CTRL_CASES:%=$(CTRL_BUILD)/%.pass) $(CTRL_LA_CASES:%=$(CTRL_BUILD)/la/%.pass)  ## ctrl: self-checking Icarus cases of tests/cases/ctrl and ctrl_la
	@echo "ctrl-sim: $(words $(CTRL_CASES) $(CTRL_LA_CASES)) cases passed"

# The faulty copy lives in build/ctrl/fault/; each fault case must NOT pass.
ctrl-fault: $(CTRL_FAULT_CASES:%=$(CTRL_BUILD)/%.vh) $(CTRL_LA_FAULT_CASES:%=$(CTRL_BUILD)/la/%.vh)  ## ctrl: planted inverted-overflow fault must fail the Icarus check
	@mkdir -p $(CTRL_BUILD)/fault
	python3 $(CTRL_DIR)/tb/plant_fault.py $(CTRL_RTL) $(CTRL_BUILD)/fault/amtrell_ctrl.v
	@for c in $(CTRL_FAULT_CASES) $(CTRL_LA_FAULT_CASES:%=la/%); do n=$$(basename $$c); \
	  $(IVERILOG) -DCASE_VH="\"$(CTRL_BUILD)/$$c.vh\"" -o $(CTRL_BUILD)/fault/$$n.vvp \
	    $(CTRL_BUILD)/fault/amtrell_ctrl.v $(CTRL_TB) || exit 1; \
	  vvp -n $(CTRL_BUILD)/fault/$$n.vvp > $(CTRL_BUILD)/fault/$$n.log; sed "s/^/  fault $$n: /" $(CTRL_BUILD)/fault/$$n.log; \
	  if grep -q '^CASE PASS' $(CTRL_BUILD)/fault/$$n.log || ! grep -q '^CASE FAIL' $(CTRL_BUILD)/fault/$$n.log; then \
	    echo "ctrl-fault: ERROR: case $$n passed with the planted fault"; exit 1; fi; \
	done; echo "ctrl-fault: planted fault caught by $(CTRL_FAULT_CASES) $(CTRL_LA_FAULT_CASES)"

ctrl-test: ctrl-lint ctrl-sim ctrl-fault  ## ctrl: all controller checks (lint, cases, fault)
TEST_TARGETS += ctrl-test

# ---- co-simulation: ngspice d_cosim (Verilator) with the transistor-level LA and supervisor ----
# blocks/ctrl/cosim/cosim.tcl writes and runs every deck under build/ctrl/cosim*/ and prints one
# PASS/FAIL line per check (exit 1 on a failed check, 2 on a simulator or set-up error).
# Cases: tests/cases/ctrl_cosim/*.cosim (offset_mV, window_bits, optional expect.done/fail).
# CI short form: short.cosim (one offset, window 4: a coarse step 2 -> 3 and a landing).
# One single-threaded ngspice per core (AMTRELL_JOBS, from the top Makefile).
COSIM_JOBS  ?= $(AMTRELL_JOBS)
COSIM       := AMTRELL_JOBS=$(COSIM_JOBS) $(TCLSH) $(CTRL_DIR)/cosim/cosim.tcl -cachedir $(CTRL_BUILD)/cosim_cache
COSIM_CASES := $(ROOT)/tests/cases/ctrl_cosim
COSIM_ALL   := $(sort $(wildcard $(COSIM_CASES)/*.cosim))

.PHONY: cosim-short cosim-fault cosim cosim-record
# The noise records are test inputs (tests/cases/ctrl_cosim/noise_record_*.txt): drawn once by
# ngspice trnoise, which cannot be seeded, so a CI run replays the same noise every time.
cosim-record: tools  ## ctrl: draw the cosim noise records anew with ngspice trnoise (changes test inputs)
	$(COSIM) -out $(CTRL_BUILD)/cosim_record -record 1

COSIM_SHORT := $(COSIM_CASES)/short.cosim
cosim-short: tools  ## ctrl: CI co-simulation: one offset, small window, static noise check, reset on a supply ramp
	$(COSIM) -out $(CTRL_BUILD)/cosim -cases "$(COSIM_SHORT)" -static 1 -reset 1

# The planted fault (overflow direction inverted, applied to a copy) must make
# cosim-short's search check FAIL, and by its symptom: exit status 1 with the
# search check failing on the coarse path (a wrong-way coarse step), not merely
# on the landing (which would also fail with a good RTL on a bad day).
cosim-fault: tools  ## ctrl: planted inverted-overflow fault must fail the cosim-short search check
	@mkdir -p $(CTRL_BUILD)/cosim_fault
	python3 $(CTRL_DIR)/tb/plant_fault.py $(CTRL_RTL) $(CTRL_BUILD)/cosim_fault/amtrell_ctrl.v
	@$(COSIM) -out $(CTRL_BUILD)/cosim_fault -rtl $(CTRL_BUILD)/cosim_fault/amtrell_ctrl.v \
	  -cases $(COSIM_CASES)/short.cosim > $(CTRL_BUILD)/cosim_fault/run.log 2>&1; rc=$$?; \
	  sed 's/^/  fault: /' $(CTRL_BUILD)/cosim_fault/run.log; \
	  if [ $$rc -ne 1 ] || ! grep -q '^cosim: FAIL search_short.*coarse path' $(CTRL_BUILD)/cosim_fault/run.log; then \
	    echo "cosim-fault: ERROR: the planted fault was not caught (exit $$rc)"; exit 1; fi; \
	  echo "cosim-fault: planted fault caught by the cosim-short search check"

cosim: tools  ## ctrl: full co-simulation: every offset of tests/cases/ctrl_cosim, reset and its negative control, fault run to its end
	$(COSIM) -out $(CTRL_BUILD)/cosim_full -cases "$(COSIM_ALL)" -static 1 -reset 1 -resetneg 1
	@mkdir -p $(CTRL_BUILD)/cosim_full_fault
	python3 $(CTRL_DIR)/tb/plant_fault.py $(CTRL_RTL) $(CTRL_BUILD)/cosim_full_fault/amtrell_ctrl.v
	@$(COSIM) -out $(CTRL_BUILD)/cosim_full_fault -rtl $(CTRL_BUILD)/cosim_full_fault/amtrell_ctrl.v -earlystop 0 \
	  -cases "$(COSIM_CASES)/short.cosim $(COSIM_CASES)/neg_one.cosim" > $(CTRL_BUILD)/cosim_full_fault/run.log 2>&1; rc=$$?; \
	  sed 's/^/  fault: /' $(CTRL_BUILD)/cosim_full_fault/run.log; \
	  if [ $$rc -ne 1 ] || grep -q '^cosim: PASS search_' $(CTRL_BUILD)/cosim_full_fault/run.log; then \
	    echo "cosim: ERROR: the planted fault was not caught (exit $$rc)"; exit 1; fi

TEST_TARGETS += cosim-short cosim-fault
