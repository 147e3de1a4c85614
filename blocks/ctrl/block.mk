# blocks/ctrl: adaptation controller (Verilog), its Icarus cases, Python reference, planted fault.
# Cases: tests/cases/ctrl/<name>.case (pattern statistics + expect.*/ctrl.*/tb.* keys),
# all against the synthetic curve tests/cases/ctrl/curve_synth.txt.
CTRL_DIR   := $(ROOT)/blocks/ctrl
CTRL_BUILD := $(BUILD)/ctrl
CTRL_RTL   := $(CTRL_DIR)/rtl/amtrell_ctrl.v
CTRL_TB    := $(CTRL_DIR)/tb/tb_ctrl.v
CTRL_REFPY := $(CTRL_DIR)/ref/ctrl_ref.py
CTRL_CURVE := $(ROOT)/tests/cases/ctrl/curve_synth.txt
CTRL_CASES := $(sort $(basename $(notdir $(wildcard $(ROOT)/tests/cases/ctrl/*.case))))
# Cases the inverted-overflow fault must break (they need coarse steps up and down).
CTRL_FAULT_CASES := pos_multi neg_multi
IVERILOG   := iverilog -g2005 -Wall

.PHONY: ctrl-lint ctrl-sim ctrl-ref ctrl-fault ctrl-test
ctrl-lint:  ## ctrl: verilator -Wall lint, iverilog -g2005 compile, d_cosim pin order in doc/ctrl.md
	verilator --lint-only -Wall $(CTRL_RTL)
	@mkdir -p $(CTRL_BUILD) && $(IVERILOG) -o $(CTRL_BUILD)/lint.vvp $(CTRL_RTL)
	@verilator --cc --Mdir $(CTRL_BUILD)/vlhdr $(CTRL_RTL) >/dev/null
	python3 $(CTRL_DIR)/tb/check_pins.py $(CTRL_BUILD)/vlhdr/Vamtrell_ctrl.h $(CTRL_DIR)/doc/ctrl.md

ctrl-ref: $(CTRL_CASES:%=$(CTRL_BUILD)/%.ref)  ## ctrl: Python reference predictions per case (build/ctrl/*.ref)
	@for c in $(CTRL_CASES); do printf '%-14s %s\n' $$c "$$(tr '\n' ' ' < $(CTRL_BUILD)/$$c.ref)"; done

$(CTRL_BUILD)/%.ref $(CTRL_BUILD)/%.vh: $(ROOT)/tests/cases/ctrl/%.case $(CTRL_CURVE) $(CTRL_REFPY)
	@mkdir -p $(CTRL_BUILD)
	python3 $(CTRL_REFPY) $(CTRL_CURVE) $< --vh $(CTRL_BUILD)/$*.vh > $(CTRL_BUILD)/$*.ref.tmp
	@mv $(CTRL_BUILD)/$*.ref.tmp $(CTRL_BUILD)/$*.ref

# One compile and run per case; the log must end in "CASE PASS".
$(CTRL_BUILD)/%.pass: $(CTRL_BUILD)/%.vh $(CTRL_RTL) $(CTRL_TB)
	$(IVERILOG) -DCASE_VH='"$<"' -o $(CTRL_BUILD)/$*.vvp $(CTRL_RTL) $(CTRL_TB)
	vvp -n $(CTRL_BUILD)/$*.vvp > $(CTRL_BUILD)/$*.log
	@sed 's/^/  $*: /' $(CTRL_BUILD)/$*.log
	@grep -q '^CASE PASS' $(CTRL_BUILD)/$*.log && ! grep -q '^CASE FAIL' $(CTRL_BUILD)/$*.log && touch $@

ctrl-sim: $(CTRL_CASES:%=$(CTRL_BUILD)/%.pass)  ## ctrl: self-checking Icarus cases of tests/cases/ctrl
	@echo "ctrl-sim: $(words $(CTRL_CASES)) cases passed"

# The faulty copy lives in build/ctrl/fault/; each fault case must NOT pass.
ctrl-fault: $(CTRL_FAULT_CASES:%=$(CTRL_BUILD)/%.vh)  ## ctrl: planted inverted-overflow fault must fail the Icarus check
	@mkdir -p $(CTRL_BUILD)/fault
	python3 $(CTRL_DIR)/tb/plant_fault.py $(CTRL_RTL) $(CTRL_BUILD)/fault/amtrell_ctrl.v
	@for c in $(CTRL_FAULT_CASES); do \
	  $(IVERILOG) -DCASE_VH="\"$(CTRL_BUILD)/$$c.vh\"" -o $(CTRL_BUILD)/fault/$$c.vvp \
	    $(CTRL_BUILD)/fault/amtrell_ctrl.v $(CTRL_TB) || exit 1; \
	  vvp -n $(CTRL_BUILD)/fault/$$c.vvp > $(CTRL_BUILD)/fault/$$c.log; sed "s/^/  fault $$c: /" $(CTRL_BUILD)/fault/$$c.log; \
	  if grep -q '^CASE PASS' $(CTRL_BUILD)/fault/$$c.log || ! grep -q '^CASE FAIL' $(CTRL_BUILD)/fault/$$c.log; then \
	    echo "ctrl-fault: ERROR: case $$c passed with the planted fault"; exit 1; fi; \
	done; echo "ctrl-fault: planted fault caught by $(CTRL_FAULT_CASES)"

ctrl-test: ctrl-lint ctrl-sim ctrl-fault  ## ctrl: all controller checks (lint, cases, fault)
TEST_TARGETS += ctrl-test
