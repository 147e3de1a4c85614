# blocks/common: the shared layout library (Magic Tcl) and its proof on test
# cells: KLayout DRC and LVS, Magic RC extraction in ngspice, the guard-ring
# rule and planted faults.  Results under build/layout/, the report in
# blocks/common/doc/layout_report.md.
LAYOUT_TCL  := $(TCLSH) blocks/common/layout/flow.tcl
# one layout run at a time in a checkout: runs share build/layout/
LAYOUT_LOCK := mkdir -p $(BUILD) && flock $(BUILD)/layout.lock
# Python that runs the kit's KLayout DRC/LVS drivers (needs the klayout module)
export KLAYOUT_PY ?= /opt/eda/bin/python

.PHONY: layout-cells layout-drc layout-lvs layout-pex layout-guard layout-faults layout-report layout-test

layout-cells:  ## draw the layout test cells (Magic Tcl) into build/layout/cells
	$(LAYOUT_LOCK) $(LAYOUT_TCL) gen

layout-drc: layout-cells  ## KLayout DRC, full SG13G2 deck, of every test cell
	$(LAYOUT_LOCK) $(LAYOUT_TCL) drc

layout-lvs: layout-cells  ## KLayout LVS of every test cell against its xschem schematic
	$(LAYOUT_LOCK) $(LAYOUT_TCL) lvs

layout-pex: layout-cells  ## Magic extraction check, pair RC extraction vs schematic in ngspice
	$(LAYOUT_LOCK) $(LAYOUT_TCL) pex

layout-guard: layout-cells  ## guard-ring rule: every npn13G2 in a closed contacted tap ring
	$(LAYOUT_LOCK) $(LAYOUT_TCL) guard

layout-faults: layout-cells  ## planted faults (short, spacing, open, ring gap, ...) must each fail
	$(LAYOUT_LOCK) $(LAYOUT_TCL) faults

layout-report:  ## write blocks/common/doc/layout_report.md from the last results
	$(LAYOUT_LOCK) $(LAYOUT_TCL) report

layout-test:  ## all layout checks, then the report; fails if any check fails
	$(LAYOUT_LOCK) sh -c 'rc=0; $(LAYOUT_TCL) gen || exit 1; \
	  for c in drc lvs guard pex faults; do $(LAYOUT_TCL) $$c || rc=1; done; \
	  $(LAYOUT_TCL) report || rc=1; exit $$rc'

TEST_TARGETS += layout-test
