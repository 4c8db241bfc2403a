# Ervolt build

SET ?= sample
FLAVOURS := R L SL
CORNERS := tt0p70
ERVOLT := bin/ervolt
CELLS := $(shell $(ERVOLT) cells $(SET))
ifeq ($(strip $(CELLS)),)
$(error cell set '$(SET)' is unknown or bin/ervolt does not start)
endif

MAKEFLAGS += -j$(shell nproc) --no-print-directory
SOURCES := $(wildcard tcl/ervolt/*.tcl) $(wildcard templates/*.sp)

.PHONY: all libs test fault-build clean
.SECONDARY:
all: libs

# one library per flavour and corner, from one fragment per cell
LIBS := $(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS),build/lib/$(SET)/$(corner)/ervolt_$(flavour)_$(corner).lib))
MAPS := $(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS),build/map/$(SET)/$(corner)/$(flavour)/add4.proved))
libs: $(LIBS) $(MAPS)

define flavour_rules
build/netlists/$(1)/%.sp: tcl/ervolt/kit.tcl tcl/ervolt/netlist.tcl
	$(ERVOLT) prepare $$* $(1)
endef
$(foreach flavour,$(FLAVOURS),$(eval $(call flavour_rules,$(flavour))))

define corner_rules
build/cells/$(1)/$(2)/%.lib: build/netlists/$(2)/%.sp $(SOURCES)
	$(ERVOLT) characterise $$* $(2) $(1)

build/lib/$(SET)/$(1)/ervolt_$(2)_$(1).lib: $(foreach cell,$(CELLS),build/cells/$(1)/$(2)/$(cell).lib)
	$(ERVOLT) assemble $(2) $(1) $(SET)

# map the adder with the library and prove it equal to its RTL
build/map/$(SET)/$(1)/$(2)/add4.proved: build/lib/$(SET)/$(1)/ervolt_$(2)_$(1).lib designs/add4.v
	$(ERVOLT) map $(2) $(1) $(SET)
endef
$(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS),$(eval $(call corner_rules,$(corner),$(flavour)))))

# Rebuild one cell's jobs and its library with no dependency check, for a planted fault.
fault-build:
	$(ERVOLT) prepare $(CELL) $(FLAVOUR)
	$(ERVOLT) characterise $(CELL) $(FLAVOUR) $(CORNER)
	$(ERVOLT) assemble $(FLAVOUR) $(CORNER) $(SET)

test:
	sta -no_splash -no_init -exit tests/all.tcl

clean:
	rm -rf build
