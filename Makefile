# Ervolt build

SET ?= sample
FLAVOURS := R L SL
CORNERS := tt0p70 tt0p65 tt0p60
# corners written by supply interpolation between the direct ones, with no run
INTERPOLATED := tt0p675 tt0p625
ALL_CORNERS := $(CORNERS) $(INTERPOLATED)
ERVOLT := bin/ervolt

# the set's cells as FLAVOUR/CELL words, read from signoff/cells-$(SET).toml
MEMBERS := $(shell $(ERVOLT) cells $(SET))
ifeq ($(strip $(MEMBERS)),)
$(error cell set '$(SET)' is unknown or bin/ervolt does not start)
endif
cells_of = $(patsubst $(1)/%,%,$(filter $(1)/%,$(MEMBERS)))

MAKEFLAGS += -j$(shell nproc) --no-print-directory

# every device fit as PROCESS/FLAVOUR:PRIOR, the prior's PROCESS/FLAVOUR empty
# for the one that chooses the terms, named before the rules that need the fits
DEVICE_FITS := $(shell $(ERVOLT) priors)
fit_of = $(firstword $(subst :, ,$(1)))
prior_of = $(word 2,$(subst :, ,$(1)))
DEVICE_FOLDERS := $(foreach entry,$(DEVICE_FITS),build/devices/$(call fit_of,$(entry)))
FITS := $(addsuffix /fit.tcl,$(DEVICE_FOLDERS))

# signoff compares the libraries of its [[rebuilt]] tables with their
# committed copies whatever the set, so a library there of another set is
# assembled from this set's fragments, which must hold its cells.
REBUILT := $(shell $(ERVOLT) rebuilt)
OTHER_REBUILT := $(filter-out $(SET)/%,$(REBUILT))
rebuilt_field = $(word $(2),$(subst /, ,$(1)))
rebuilt_path = build/lib/$(call rebuilt_field,$(1),1)/$(call rebuilt_field,$(1),2)/ervolt_$(call rebuilt_field,$(1),3)_$(call rebuilt_field,$(1),2).lib
define rebuilt_rules
REBUILT_CELLS := $$(patsubst $(3)/%,%,$$(filter $(3)/%,$$(shell $(ERVOLT) cells $(1))))
$$(if $$(filter $(2),$(CORNERS)),,$$(error the rebuilt library $(4) is not at a direct corner ($(CORNERS))))
$$(if $$(filter-out $$(call cells_of,$(3)),$$(REBUILT_CELLS)),$$(error set $(SET) lacks the $(3) cells \
	$$(filter-out $$(call cells_of,$(3)),$$(REBUILT_CELLS)) of the rebuilt library $(4)))
$(4): $$(foreach cell,$$(REBUILT_CELLS),build/cells/$(2)/$(3)/$$(cell).lib) tcl/ervolt/cells/assemble.tcl signoff/pending
	$(ERVOLT) assemble $(3) $(2) $(1)
endef

# the sources that shape each step's output, so that a change elsewhere reruns no ngspice job
NETLIST_SOURCES := tcl/ervolt/kit.tcl tcl/ervolt/cells/netlist.tcl
RUN_SOURCES := $(NETLIST_SOURCES) $(addprefix tcl/ervolt/,util.tcl liberty.tcl lef.tcl ngspice.tcl \
	cells/arcs.tcl cells/deck.tcl cells/characterise.tcl cells/jobs.tcl) templates/arc.sp templates/leakage.sp

.PHONY: all libs devices runs report findings test fault-build step-check fusion-study cv-study clean
.SECONDARY:
all: libs devices

# one library per flavour and corner, from one fragment per cell
LIBS := $(foreach corner,$(ALL_CORNERS),$(foreach flavour,$(FLAVOURS),build/lib/$(SET)/$(corner)/ervolt_$(flavour)_$(corner).lib))
MAPS := $(foreach corner,$(ALL_CORNERS),$(foreach flavour,$(FLAVOURS),build/map/$(SET)/$(corner)/$(flavour)/add4.proved \
	$(if $(filter $(flavour)/FAx1,$(MEMBERS)),build/map/$(SET)/$(corner)/$(flavour)/add4_fa.proved)))
libs: $(LIBS) $(MAPS) build/reports/scaling-findings.md build/reports/paths-$(SET).md \
		$(foreach entry,$(OTHER_REBUILT),$(call rebuilt_path,$(entry)))
	@$(ERVOLT) runs $(SET) $(CORNERS)

define flavour_rules
build/netlists/$(1)/%.sp: $(NETLIST_SOURCES)
	$(ERVOLT) prepare $$* $(1)
endef
$(foreach flavour,$(FLAVOURS),$(eval $(call flavour_rules,$(flavour))))

# A cell's plan writes the make rules of its side-state jobs and its
# fragment, so one job runs one arc and side state.
define corner_rules
build/cells/$(1)/$(2)/%/plan.tcl build/cells/$(1)/$(2)/%/jobs.mk: build/netlists/$(2)/%.sp \
		tcl/ervolt/cells/grids/%-$(2).tcl tcl/ervolt/cells/grids.tcl $(RUN_SOURCES)
	$(ERVOLT) plan $$* $(2) $(1)

build/lib/$(SET)/$(1)/ervolt_$(2)_$(1).lib: $(foreach cell,$(call cells_of,$(2)),build/cells/$(1)/$(2)/$(cell).lib) \
		tcl/ervolt/cells/assemble.tcl signoff/pending
	$(ERVOLT) assemble $(2) $(1) $(SET)

endef
$(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS),$(eval $(call corner_rules,$(corner),$(flavour)))))
$(foreach entry,$(OTHER_REBUILT),$(eval $(call rebuilt_rules,$(call rebuilt_field,$(entry),1),$(call rebuilt_field,$(entry),2),$(call rebuilt_field,$(entry),3),$(call rebuilt_path,$(entry)))))

# A library at an interpolated corner comes from the fragments of the direct
# corners (through their libraries) and the flavour's device fit, with no run.
SUPPLY_SOURCES := $(addprefix tcl/ervolt/,supply/scaling.tcl supply/library.tcl cells/assemble.tcl cells/writer.tcl)
vdd_of = $(subst p,.,$(patsubst tt%,%,$(1)))
define interpolated_rules
build/lib/$(SET)/$(1)/ervolt_$(2)_$(1).lib: $(foreach corner,$(CORNERS),build/lib/$(SET)/$(corner)/ervolt_$(2)_$(corner).lib) \
		build/devices/tt/$(2)/fit.tcl $(SUPPLY_SOURCES) signoff/pending
	$(ERVOLT) library -vdd $(call vdd_of,$(1)) -flavour $(2) -set $(SET)
endef
$(foreach corner,$(INTERPOLATED),$(foreach flavour,$(FLAVOURS),$(eval $(call interpolated_rules,$(corner),$(flavour)))))

# Map the adder with each library and prove it equal to its RTL. Where the
# set holds FAx1 in the flavour, the same run maps it onto FAx1 as well, so
# both stamps are one grouped target.
define map_rules
build/map/$(SET)/$(1)/$(2)/add4.proved $(if $(filter $(2)/FAx1,$(MEMBERS)),build/map/$(SET)/$(1)/$(2)/add4_fa.proved) &: \
		build/lib/$(SET)/$(1)/ervolt_$(2)_$(1).lib designs/add4.v \
		$(if $(filter $(2)/FAx1,$(MEMBERS)),designs/fa_map.v) tcl/ervolt/paths/mapping.tcl
	$(ERVOLT) map $(2) $(1) $(SET)
endef
$(foreach corner,$(ALL_CORNERS),$(foreach flavour,$(FLAVOURS),$(eval $(call map_rules,$(corner),$(flavour)))))

# each entry's supply scaling against a straight line in tau, and the spot check at 0.66 V
build/reports/scaling-findings.md: $(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS),build/lib/$(SET)/$(corner)/ervolt_$(flavour)_$(corner).lib)) \
		$(FITS) $(SUPPLY_SOURCES) templates/device_tau.sp
	$(ERVOLT) scaling $@ $(SET)

# Path correlation: each mapped adder's three worst paths, written by
# write_path_spice, corrected and run in ngspice, and each of their gates run
# alone, then the report over every corner.
PATH_SOURCES := $(addprefix tcl/ervolt/paths/,timing.tcl stage.tcl path_deck.tcl correlation.tcl \
	extrapolation.tcl) designs/add4.sdc $(RUN_SOURCES)
mappings_of = abc $(if $(filter $(1)/FAx1,$(MEMBERS)),fa)
mapped_of = build/map/$(SET)/$(1)/$(2)/$(if $(filter fa,$(3)),add4_fa,add4)
define path_rules
build/paths/$(SET)/$(1)/$(2)/$(3)/paths.tcl: $(call mapped_of,$(1),$(2),$(3)).proved \
		build/lib/$(SET)/$(1)/ervolt_$(2)_$(1).lib $(PATH_SOURCES)
	$(ERVOLT) paths -set $(SET) -corner $(1) -flavour $(2) -mapping $(3)

build/paths/$(SET)/$(1)/$(2)/$(3)/extrapolation.tcl: $(call mapped_of,$(1),$(2),$(3)).proved \
		build/lib/$(SET)/$(1)/ervolt_$(2)_$(1).lib $(PATH_SOURCES)
	$(ERVOLT) extrapolation -liberty build/lib/$(SET)/$(1)/ervolt_$(2)_$(1).lib \
		-verilog $(call mapped_of,$(1),$(2),$(3)).v -top add4 -output $$@
endef
PATHS := $(foreach corner,$(ALL_CORNERS),$(foreach flavour,$(FLAVOURS),$(foreach mapping,$(call mappings_of,$(flavour)),\
	$(addprefix build/paths/$(SET)/$(corner)/$(flavour)/$(mapping)/,paths.tcl extrapolation.tcl))))
$(foreach corner,$(ALL_CORNERS),$(foreach flavour,$(FLAVOURS),$(foreach mapping,$(call mappings_of,$(flavour)),\
	$(eval $(call path_rules,$(corner),$(flavour),$(mapping))))))

build/reports/paths-$(SET).md: $(PATHS) tcl/ervolt/paths/path_report.tcl
	$(ERVOLT) paths-report $@ $(SET) $(ALL_CORNERS)

# device sweeps, one ngspice session per flavour and process, and their study
SWEEP_SOURCES := $(addprefix tcl/ervolt/,kit.tcl util.tcl ngspice.tcl cells/netlist.tcl cells/deck.tcl \
	devices/sweep.tcl devices/model.tcl) templates/device_sweep.sp signoff/ervolt.devices.corners.toml
SWEEP_FILES := $(foreach polarity,nmos pmos,$(foreach grid,training heldout probe,$(polarity).$(grid).sweep))
SWEEPS := $(foreach folder,$(DEVICE_FOLDERS),$(addprefix $(folder)/,$(SWEEP_FILES)))
devices: build/reports/devices-sweeps.md build/reports/devices.md

build/reports/devices-sweeps.md: $(SWEEPS) tcl/ervolt/devices/sweep_study.tcl
	$(ERVOLT) sweep-report $@

# device fits, each after its prior
FIT_SOURCES := $(addprefix tcl/ervolt/,numerics.tcl devices/surface.tcl devices/fit.tcl devices/model.tcl)
FUSION_SOURCES := tcl/ervolt/fusion.tcl tcl/ervolt/devices/transfer.tcl

# each fit as ngspice subcircuits, played back beside the kit's transistors
PLAYBACKS := $(addsuffix /playback.tcl,$(DEVICE_FOLDERS))
PLAYBACK_SOURCES := tcl/ervolt/devices/spice.tcl tcl/ervolt/devices/playback.tcl \
	templates/device_playback.sp templates/device_swap.sp

define device_rules
$(addprefix build/devices/$(1)/$(2)/,$(SWEEP_FILES)) &: $(SWEEP_SOURCES)
	$(ERVOLT) sweep $(2) $(1)

build/devices/$(1)/$(2)/fit.tcl: build/devices/$(1)/$(2)/nmos.training.sweep build/devices/$(1)/$(2)/pmos.training.sweep \
		build/reports/devices-sweeps.md $(FIT_SOURCES) $(if $(3),build/devices/$(3)/fit.tcl $(FUSION_SOURCES))
	$(ERVOLT) fit $(2) $(1)

build/devices/$(1)/$(2)/fit.sp: build/devices/$(1)/$(2)/fit.tcl tcl/ervolt/devices/spice.tcl
	$(ERVOLT) device-spice $(2) $(1)

build/devices/$(1)/$(2)/playback.tcl: build/devices/$(1)/$(2)/fit.sp $(PLAYBACK_SOURCES)
	$(ERVOLT) playback $(2) $(1)
endef
$(foreach entry,$(DEVICE_FITS),$(eval $(call device_rules,$(word 1,$(subst /, ,$(call fit_of,$(entry)))),$(word 2,$(subst /, ,$(call fit_of,$(entry)))),$(call prior_of,$(entry)))))

build/reports/devices.md: $(FITS) $(SWEEPS) $(PLAYBACKS) tcl/ervolt/devices/gates.tcl tcl/ervolt/devices/device_report.tcl \
		signoff/pending
	$(ERVOLT) device-report $@

# Fit every fused device by fusion and by least squares on nested subsets of
# its training points, a finding that CI does not run (make fusion-study).
FUSED := $(foreach entry,$(DEVICE_FITS),$(if $(call prior_of,$(entry)),build/devices/$(call fit_of,$(entry))))
FUSION_STUDIES := $(foreach folder,$(FUSED),$(foreach polarity,nmos pmos,$(folder)/fusion_study.$(polarity).tcl))
define fusion_study_rule
build/devices/$(1)/$(2)/fusion_study.$(3).tcl: $(FITS) build/devices/$(1)/$(2)/$(3).heldout.sweep \
		tcl/ervolt/devices/transfer_study.tcl
	$(ERVOLT) fusion-study $(2) $(1) $(3)
endef
$(foreach folder,$(FUSED),$(foreach polarity,nmos pmos,$(eval $(call fusion_study_rule,$(word 3,$(subst /, ,$(folder))),$(word 4,$(subst /, ,$(folder))),$(polarity)))))
fusion-study: $(FUSION_STUDIES)
	$(ERVOLT) fusion-report build/reports/fusion-vs-ls.md

# Cross-validate every flavour's pursuit at every term count, the study that
# sets how far past its least error the R fit's cross-validation runs, which
# CI does not run (make cv-study).
CV_STUDIES := $(foreach flavour,$(FLAVOURS),$(foreach polarity,nmos pmos,build/devices/tt/$(flavour)/cv_study.$(polarity).tcl))
define cv_study_rule
build/devices/tt/$(1)/cv_study.$(2).tcl: build/devices/tt/$(1)/$(2).training.sweep build/reports/devices-sweeps.md \
		$(FIT_SOURCES) tcl/ervolt/devices/cv_study.tcl
	$(ERVOLT) cv-study $(1) $(2)
endef
$(foreach flavour,$(FLAVOURS),$(foreach polarity,nmos pmos,$(eval $(call cv_study_rule,$(flavour),$(polarity)))))
cv-study: $(CV_STUDIES)
	$(ERVOLT) cv-report build/reports/cv-study.md

# the sign-off report whose on-grid offsets the grid study adds, named before
# the job rules that depend on it are read
STUDY_REPORT ?= build/signoff/ervolt/report.json
JOB_RULES := $(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS),$(foreach cell,$(call cells_of,$(flavour)),build/cells/$(corner)/$(flavour)/$(cell)/jobs.mk)))
ifeq ($(filter test clean fault-build runs report findings devices fusion-study cv-study grid-refine grid-report build/venv/ready,$(MAKECMDGOALS)),)
include $(JOB_RULES)
endif

# The grid study, one target per direct supply so that a run can stop and
# resume: every side state at the centres of its index, checked against
# bilinear interpolation and the on-grid offsets of the last sign-off report
# of the set (make grid-study-tt0p70 SET=full). grid-refine adds the points
# that the checks at every direct supply ask for, and the targets run again on
# the arcs whose index changed; grid-report writes the study's report.
$(foreach corner,$(CORNERS),$(eval grid-study-$(corner): $(GRID_CHECKS_$(corner))))
.PHONY: $(addprefix grid-study-,$(CORNERS)) grid-refine grid-report
grid-refine:
	$(ERVOLT) grid-refine $(SET) $(CORNERS)

grid-report:
	$(ERVOLT) grid-report build/reports/grid-study.md $(SET) $(CORNERS)

# Rebuild one cell's jobs and its library with no dependency check, for a planted fault.
fault-build:
	$(ERVOLT) prepare $(CELL) $(FLAVOUR)
	$(ERVOLT) characterise $(CELL) $(FLAVOUR) $(CORNER)
	$(ERVOLT) assemble $(FLAVOUR) $(CORNER) $(SET)

runs:
	$(ERVOLT) runs $(SET) $(CORNERS)

# summarise the last sign-off run of this set
report:
	$(ERVOLT) report build/signoff/ervolt/report.json build/reports/signoff-$(SET).md $(SET) $(ALL_CORNERS)

# findings against the shipped tables, from the last sign-off run of this set;
# AUDIT=kit audits every shipped TT file instead of those of the set's cells
AUDIT ?= set
findings:
	$(ERVOLT) findings -set $(SET) -audit $(AUDIT)

# the Python environment of the numerics references, made once from tests/requirements.txt
VENV := build/venv
PYTHON ?= python3
$(VENV)/ready: tests/requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r tests/requirements.txt
	touch $@

test: $(VENV)/ready
	ERVOLT_PYTHON=$(abspath $(VENV))/bin/python sta -no_splash -no_init -exit tests/all.tcl

clean:
	rm -rf build

# Check the deck's step against a fixed step four times finer, on one flavour of
# every cell of the set, at the corners and centre of each grid (make step-check SET=full).
STEP_FLAVOUR ?= R
STEP_CORNER ?= tt0p70
step-check: $(filter build/cells/$(STEP_CORNER)/$(STEP_FLAVOUR)/%,$(STEP_CHECKS))
	$(ERVOLT) step-report build/reports/step-check-$(STEP_CORNER)-$(STEP_FLAVOUR).md \
		$(STEP_CORNER) $(STEP_FLAVOUR) $(call cells_of,$(STEP_FLAVOUR))
