# consize: the chain, one rule per arrow (first version: netlists and tests).

TCLSH ?= tclsh
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/sizes.tcl))))
NETLISTS := $(foreach c,$(CELLS),cells/$(c)/$(c).spice)

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

# cells/<cell>/<cell>.spice from cells/<cell>/sizes.tcl
define netlist_rule
cells/$(1)/$(1).spice: cells/$(1)/sizes.tcl lib/consize/netlist.tcl
	$(TCLSH) bin/consize netlist $$<
endef
$(foreach c,$(CELLS),$(eval $(call netlist_rule,$(c))))

test:
	$(TCLSH) tests/run.tcl

clean:
	rm -rf build
