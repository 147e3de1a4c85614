# blocks/la: the limiting amplifier.  Benches are the CACE templates in
# cace/templates, run by the Tcl fallback (tcl/run_bench.tcl) over the spec's
# corner sets; `make la-cace` runs the same datasheet through CACE itself.
LA_DIR    := $(ROOT)/blocks/la
LA_BUILD  := $(BUILD)/la
RUNBENCH  := $(TCLSH) $(ROOT)/tcl/run_bench.tcl
LA_PARAMS := la_ac la_ac_vdd la_current la_vce la_offset la_noise la_loop la_banks la_eye_sens la_eye_ovl
# CI: typical plus the measured extremes (spec corner set ci), and
# fixed-seed mismatch Monte Carlo where matching matters; the seed counts
# are the spec's params (seeds 1..N)
LA_MC_CI  := mc_ci
LA_MC_ALL := mc_full

.PHONY: la-sim la-corners la-mc la-test la-feed la-ci la-faults la-datasheet la-cace la-gainfail

la-sim: tools  ## la: every LA bench at typical (build/results/la_*.res); a bench that fails is reported, the rest run
	@for p in $(LA_PARAMS); do $(RUNBENCH) la $$p -set typ || echo "la-sim: bench $$p FAILED at typical (see README Status)"; done

la-corners: tools  ## la: every LA bench over the full corner set (long)
	@for p in $(LA_PARAMS); do $(RUNBENCH) la $$p -set full -out $${p}_full || exit 1; done

la-mc: tools  ## la: mismatch Monte Carlo of offset, banks and gain (the spec's mc_full seeds)
	$(RUNBENCH) la la_offset -set none -mc $(LA_MC_ALL) -out la_offset_mc
	$(RUNBENCH) la la_ac -set none -mc $(LA_MC_ALL) -out la_ac_mc
	$(RUNBENCH) la la_banks -set none -mc $(LA_MC_ALL) -out la_banks_mc

# the supply where the gain reaches its limit, over the ci corners (the
# supervisor's falling trip must sit above it)
la-gainfail: tools  ## la: supply at which the LA gain falls below its limit (build/la/vdd_gainfail.txt, gainfail.md)
	$(TCLSH) $(LA_DIR)/gainfail.tcl

# The full CI form of the LA.  NOT in `make test` yet: the LA is not signed
# off (issue 4 open).  Measured failures: core current 32.7 mA against 30 mA
# at hbt/res bcs, mos ff, 1.65 V, 125 C (PTAT bias); the offset bench does
# not converge for some mismatch seeds.  See README "Status".
la-test: tools  ## la: full CI form: ci corners, mc_ci-seed MC, planted faults, spec check of the LA rows (fails today: see README)
	@for p in la_ac la_current la_vce la_noise la_loop la_banks la_eye_sens la_eye_ovl; do $(RUNBENCH) la $$p -set ci -out $${p}_ci || exit 1; done
	$(RUNBENCH) la la_offset -set none -mc $(LA_MC_CI) -out la_offset_mc
	$(MAKE) --no-print-directory la-feed la-faults
	$(CHECK) --block la --md $(LA_BUILD)/check_ci.md $(BUILD)/results/la_*_ci.res $(BUILD)/results/la_offset_mc.res $(BUILD)/results/la_ac_mc.res

# The inputs of the supervisor's joint yield: the gain MC at 1.35 V,
# typical, seeds 1..mc_ci (the supervisor's trip MC runs the same seeds),
# and the gain-fail supply.  A seed whose run does not converge (after the
# retry variants) is an ERROR line of la_ac_mc.res: the check fails on it
# and yield.tcl counts it as a failure of that seed.
la-feed: tools  ## la: gain MC at 1.35 V, seeds 1..mc_ci (build/results/la_ac_mc.res) and the gain-fail supply (build/la/vdd_gainfail.txt)
	$(RUNBENCH) la la_ac -set none -mc $(LA_MC_CI) -out la_ac_mc -partial 1
	$(TCLSH) $(LA_DIR)/gainfail.tcl

# What `make test` runs of the LA: gain, bandwidth and the offset-loop
# cutoff at the ci corners held against the spec (with the gain MC), the
# AC gain checked against a small-signal transient in the passband, the
# supervisor's inputs (la-feed), and the planted tail fault.
la-ci: tools  ## la: gain, bandwidth, loop cutoff at the ci corners, AC/transient cross-check, gain MC and gain-fail supply against the spec; tail fault must FAIL
	$(RUNBENCH) la la_ac -set ci -out la_ac_ci
	$(RUNBENCH) la la_loop -set ci -out la_loop_ci
	$(TCLSH) $(LA_DIR)/xcheck.tcl
	$(MAKE) --no-print-directory la-feed
	$(CHECK) --rows gain,bw,loop_fc --md $(LA_BUILD)/check_ci.md $(BUILD)/results/la_ac_ci.res $(BUILD)/results/la_loop_ci.res $(BUILD)/results/la_ac_mc.res
	$(TCLSH) $(LA_DIR)/faults.tcl tail

la-faults: tools  ## la: planted faults (fine unit at double width, stage tail undersized) must FAIL
	$(TCLSH) $(LA_DIR)/faults.tcl

la-datasheet: la-sim  ## la: write blocks/la/doc/datasheet.md (typical) with plots in build/la/plots
	$(TCLSH) $(LA_DIR)/plots.tcl
	$(TCLSH) $(ROOT)/tcl/datasheet.tcl la $(LA_DIR)/doc/datasheet.md -plots "$$(ls $(LA_BUILD)/plots/*.png 2>/dev/null | tr '\n' ' ')" $(BUILD)/results/la_*.res

la-cace: venv  ## la: run the LA datasheet through CACE (typical conditions)
	cd $(LA_DIR)/cace && $(CACE) la.yaml -p la_ac la_current --no-progress-bar

ALL_TARGETS  += la-datasheet
TEST_TARGETS += la-ci

# The bias sub-block has its own datasheet and targets.
include $(LA_DIR)/bias.mk
# The layout slice: layout sign-off first, then extraction and the
# post-layout bench (make test runs them in this order).
include $(LA_DIR)/slice.mk
include $(LA_DIR)/slice_pex.mk
