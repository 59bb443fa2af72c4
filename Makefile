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

.PHONY: all netlists rebuilt layouts lef test signoff clean

all: netlists rebuilt layouts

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

test:
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run signoff/csa.toml

clean:
	rm -rf build
