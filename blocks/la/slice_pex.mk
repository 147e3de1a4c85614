# blocks/la: post-layout sign-off of the layout slice (stages 1-2 with one
# middle-bank unit, stage 3 as load).  Magic RC extraction of the slice
# layout (build/la/layout/la_slice.mag or .gds, drawn by the slice layout
# flow) with wiring resistance carried to every npn13G2 terminal, the
# la_slice_ac bench on the schematic and on the extracted netlist at the ci
# corners, the slice's bandwidth budget derived from the spec's bw row, and
# blocks/la/doc/slice_signoff.md.  A slice figure under its budget prints
# "UNMET ..." and does not fail the target; any other failure does.
SLICE_PEX := $(TCLSH) $(LA_DIR)/pex/slice_pex.tcl

.PHONY: la-slice-pex la-slice-pex-fault

la-slice-pex: tools  ## la: extract the slice layout (Magic RC), la_slice_ac on both netlists at the ci corners, write blocks/la/doc/slice_signoff.md
	@test -f $(LA_BUILD)/layout/la_slice.mag || $(MAKE) --no-print-directory la-slice-layout
	$(SLICE_PEX) extract
	$(SLICE_PEX) sim
	$(SLICE_PEX) report

la-slice-pex-fault: tools  ## la: a capacitance on o2p sized just past the slice's bandwidth budget must be flagged, one just inside must not
	@test -f $(LA_BUILD)/pex/results/la_slice_ac_rc.internal || $(MAKE) --no-print-directory la-slice-pex
	$(SLICE_PEX) fault

TEST_TARGETS += la-slice-pex la-slice-pex-fault
