# blocks/la: layout of the amplifier slice (la_slice: stages 1-3, one
# middle-bank unit and the bank reference), drawn by Magic Tcl from
# blocks/common/layout, checked with the kit's KLayout decks.  Results in
# build/la/layout/results/ (<check>.txt, signoff.txt).
SLICE_FLOW := $(TCLSH) $(LA_DIR)/layout/slice_flow.tcl
# one slice layout run at a time in a checkout: runs share build/la/layout/
SLICE_LOCK := mkdir -p $(LA_BUILD) && flock $(LA_BUILD)/layout.lock

.PHONY: la-slice-layout la-slice-drc la-slice-lvs la-slice-guard la-slice-faults la-slice-signoff

la-slice-layout:  ## la: draw the slice (Magic): build/la/layout/la_slice.gds and a .mag per cell
	$(SLICE_LOCK) $(SLICE_FLOW) layout

la-slice-drc: la-slice-layout  ## la: KLayout DRC of the slice, full deck + antenna rules, device count
	$(SLICE_LOCK) sh -c '$(SLICE_FLOW) drc; rc=$$?; $(SLICE_FLOW) signoff >/dev/null; exit $$rc'

la-slice-lvs: la-slice-layout  ## la: KLayout LVS of the slice against its xschem netlist, device count, MOS fingers
	$(SLICE_LOCK) sh -c '$(SLICE_FLOW) lvs; rc=$$?; $(SLICE_FLOW) signoff >/dev/null; exit $$rc'

la-slice-guard: la-slice-layout  ## la: guard-ring rule on the slice (every npn13G2, dummies included)
	$(SLICE_LOCK) sh -c '$(SLICE_FLOW) guard; rc=$$?; $(SLICE_FLOW) signoff >/dev/null; exit $$rc'

la-slice-faults: la-slice-layout  ## la: planted slice layout faults (short, open, pin, spacing, size, ring gap...) must each be caught
	$(SLICE_LOCK) sh -c '$(SLICE_FLOW) faults; rc=$$?; $(SLICE_FLOW) signoff >/dev/null; exit $$rc'

la-slice-signoff:  ## la: slice layout, DRC, LVS, guard ring and faults in one parallel batch; build/la/layout/results/signoff.txt
	$(SLICE_LOCK) $(SLICE_FLOW) all

TEST_TARGETS += la-slice-signoff
