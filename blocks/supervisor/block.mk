# blocks/supervisor: power-on reset / brown-out supervisor.  Benches are the
# CACE templates in cace/templates, run by the Tcl fallback over the spec's
# corner sets and this block's measured extremes (sup.tcl); `make sup-cace`
# runs the same datasheet through CACE itself.
SUP_DIR   := $(ROOT)/blocks/supervisor
SUP_BUILD := $(BUILD)/supervisor
SUP_TCL   := $(TCLSH) $(SUP_DIR)/sup.tcl
SUP_CHECK := $(TCLSH) $(ROOT)/tcl/check.tcl --block supervisor
# seed counts: the spec's params (seeds 1..N); the LA's gain MC (la-feed)
# runs the same mc_ci seeds, and the joint yield needs both
SUP_MC_CI  := mc_ci
SUP_MC_ALL := mc_full
SUP_CI_RES  = $(BUILD)/results/sup_ramp_ci.res $(BUILD)/results/sup_power_ci.res \
              $(BUILD)/results/sup_dip_ci.res $(BUILD)/results/sup_ramp_mc.res $(BUILD)/results/yield.res

.PHONY: sup-sim sup-corners sup-mc sup-yield sup-fault sup-datasheet sup-test sup-cace

sup-sim: tools  ## supervisor: slow ramp, power-on and dip benches at typical
	$(SUP_TCL) typ

sup-corners: tools  ## supervisor: benches over full_mos (hbt, res, cap, hv MOS, VDD, T; long)
	$(SUP_TCL) full

sup-mc: tools  ## supervisor: mismatch MC of the trips and hysteresis (the spec's mc_full seeds)
	$(SUP_TCL) mc -mc $(SUP_MC_ALL)

sup-yield: tools  ## supervisor: joint yield at 1.35 V from the LA's gain MC and the supervisor's trip MC (seeds 1..mc_ci; needs la-feed)
	$(TCLSH) $(SUP_DIR)/yield.tcl

sup-fault: tools  ## supervisor: planted fault (divider bottom leg at half length) must FAIL the trip check
	$(TCLSH) $(SUP_DIR)/fault.tcl

sup-datasheet: tools  ## supervisor: typical + ci corners + mc_ci-seed MC, joint yield (needs la-feed), writes blocks/supervisor/doc/datasheet.md
	AMTRELL_JOBS=$(SUP_JOBS) $(SUP_TCL) typ
	AMTRELL_JOBS=$(SUP_JOBS) $(SUP_TCL) ci -mc $(SUP_MC_CI)
	-$(TCLSH) $(SUP_DIR)/yield.tcl
	$(TCLSH) $(SUP_DIR)/doc.tcl

# CI: spec ci corners + this block's extremes, seeds 1..mc_ci (the same as
# the LA's gain MC), the joint yield against the LA's results, the planted
# fault, the check.  The joint yield needs build/results/la_ac_mc.res and
# build/la/vdd_gainfail.txt from la-feed, which `make test` runs inside
# la-ci before sup-test (sorted block order); yield.tcl FAILS if they are
# missing.  AMTRELL_JOBS defaults to the number of cores here (one ngspice
# per core; the benches are small).
SUP_JOBS = $${AMTRELL_JOBS:-$$(nproc)}
sup-test: tools  ## supervisor: CI short form: ci + extreme corners, mc_ci-seed MC, joint yield with the LA's gain MC, fault, check
	AMTRELL_JOBS=$(SUP_JOBS) $(SUP_TCL) ci -mc $(SUP_MC_CI)
	$(TCLSH) $(SUP_DIR)/yield.tcl
	AMTRELL_JOBS=$(SUP_JOBS) $(TCLSH) $(SUP_DIR)/fault.tcl
	$(SUP_CHECK) --md $(SUP_BUILD)/check_ci.md $(SUP_CI_RES)

sup-cace: venv  ## supervisor: run the supervisor datasheet through CACE (typical conditions)
	cd $(SUP_DIR)/cace && $(CACE) supervisor.yaml --no-progress-bar

ALL_TARGETS  += sup-datasheet
TEST_TARGETS += sup-test
