# ---------------------------------------------------------------------------
# Makefile    the consize chain, one rule per arrow
# ---------------------------------------------------------------------------

TCLSH    ?= tclsh
MAGIC    ?= magic
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS        := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/sizes.tcl))))
LAYOUT_CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/layout.tcl))))
NETLISTS     := $(foreach c,$(CELLS),cells/$(c)/$(c).spice)
GDS          := $(foreach c,$(LAYOUT_CELLS),build/gds/$(c).gds)
REBUILT      := $(foreach c,$(CELLS),build/netlists/$(c).spice)

JOBS          ?= $(shell nproc)
MODELS        := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
TABLE_DEVICES := nfet_01v8 pfet_01v8
TABLE_CORNERS := $(foreach p,tt ss ff sf fs,$(foreach t,m30 27 85,$(p)_$(t)))
TABLES        := $(foreach d,$(TABLE_DEVICES),$(foreach c,$(TABLE_CORNERS),build/tables/$(d)/$(c).csv))

.PHONY: all sizes netlists rebuilt layouts lef tables table-files test signoff clean

# The chain in order: tables, sizes from the design inputs, netlists, layouts.
all:
	@$(MAKE) --no-print-directory tables
	@$(MAKE) --no-print-directory sizes
	@$(MAKE) --no-print-directory netlists rebuilt layouts

# sizes: cells/csa/sizes.tcl and cells/csa_bias/sizes.tcl from design/csa.tcl; a file is
# rewritten only when its text changes, so that its netlist is not rebuilt for nothing
sizes: tables
	$(TCLSH) bin/consize size design/csa.tcl

netlists: $(NETLISTS)

layouts: $(GDS)

# netlist: cells/<cell>/<cell>.spice from cells/<cell>/sizes.tcl
define netlist_rule
cells/$(1)/$(1).spice: cells/$(1)/sizes.tcl lib/consize/netlist.tcl
	$(TCLSH) bin/consize netlist $$<
endef
$(foreach c,$(CELLS),$(eval $(call netlist_rule,$(c))))

# the same netlists written again under build/, for signoff's [[rebuilt]] comparison
rebuilt: $(REBUILT)

build/netlists/%.spice: cells/%/sizes.tcl lib/consize/netlist.tcl
	@mkdir -p build/netlists
	$(TCLSH) bin/consize netlist -o $@ $<

# layout: build/gds/<cell>.gds and build/lef/<cell>.lef from cells/<cell>/layout.tcl
define layout_rule
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/layout.tcl cells/$(1)/sizes.tcl \
		lib/consize/layout.tcl lib/consize/netlist.tcl
	@mkdir -p build/layout/$(1)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) cells/$(1)/layout.tcl \
		</dev/null >build/layout/$(1)/magic.log 2>&1 \
		|| { tail -n 30 build/layout/$(1)/magic.log; exit 1; }
	@grep -E '^layout:|^drc' build/layout/$(1)/magic.log || true
endef
$(foreach c,$(LAYOUT_CELLS),$(eval $(call layout_rule,$(c))))

# committed LEF views, refreshed from the built ones
lef: layouts
	mkdir -p lef
	for c in $(LAYOUT_CELLS); do cp build/lef/$$c.lef lef/$$c.lef; done

# device tables: build/tables/<device>/<process>_<temp>.csv, one ngspice run each,
# JOBS at a time
tables:
	@$(MAKE) --no-print-directory -j $(JOBS) table-files

table-files: $(TABLES)

build/tables/%.csv: lib/consize/characterise.tcl lib/consize/spice.tcl lib/consize/netlist.tcl \
		$(MODELS)/sky130.lib.spice $(MODELS)/models_fet.spice
	@$(TCLSH) bin/consize characterise --device $(patsubst %/,%,$(dir $*)) --corner $(notdir $*)

test: tables
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run signoff/csa.toml

clean:
	rm -rf build
