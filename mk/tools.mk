# Tool check and set-up, inside make so a fresh machine needs nothing else.
TOOLS := ngspice xschem magic klayout openvaf verilator iverilog tclsh
VENV  := $(ROOT)/.venv
CACE  := $(VENV)/bin/cace

.PHONY: tools venv
tools: $(BUILD)/.tools-ok  ## check every tool and the kit are present
$(BUILD)/.tools-ok: mk/tools.mk
	@missing=""; for t in $(TOOLS); do command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	if [ -n "$$missing" ]; then echo "ERROR: missing tool(s):$$missing (see README, Set-up)"; exit 1; fi
	@echo 'package require yaml' | tclsh >/dev/null 2>&1 || { echo "ERROR: tcllib missing (apt-get install tcllib)"; exit 1; }
	@test -f $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit || { echo "ERROR: kit $(PDK) not found under $(PDK_ROOT)"; exit 1; }
	@mkdir -p $(BUILD) && touch $@

# CACE from the registry, in a venv made on first use.
venv: $(CACE)  ## make the Python venv with CACE
$(CACE):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q 'cace==2.13.0'
