# ---------------------------------------------------------------------------
# Makefile    the consize chain, one rule per arrow
# ---------------------------------------------------------------------------

TCLSH    ?= tclsh
MAGIC    ?= magic
OPENVAF  ?= openvaf
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS        := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/sizes.tcl))))
LAYOUT_CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/layout.tcl))))
NETLISTS     := $(foreach c,$(CELLS),cells/$(c)/$(c).spice)
GDS          := $(foreach c,$(LAYOUT_CELLS),build/gds/$(c).gds)
REBUILT      := $(foreach c,$(CELLS),build/netlists/$(c).spice)
VA_CELLS     := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.va))))
OSDI         := $(foreach c,$(VA_CELLS),build/osdi/$(c).osdi)

JOBS          ?= $(shell nproc)
MODELS        := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
TABLE_DEVICES := nfet_01v8 pfet_01v8
TABLE_CORNERS := $(foreach p,tt ss ff sf fs,$(foreach t,m30 27 85,$(p)_$(t)))
TABLES        := $(foreach d,$(TABLE_DEVICES),$(foreach c,$(TABLE_CORNERS),build/tables/$(d)/$(c).csv))

.PHONY: all sizes sf-prediction netlists rebuilt layouts models datasheet check-layout lef tables table-files tables-check test signoff clean crossings mc500

# The chain in order: tables, sizes from the design inputs, netlists, layouts, models.
all:
	@$(MAKE) --no-print-directory tables
	@$(MAKE) --no-print-directory sizes
	@$(MAKE) --no-print-directory netlists rebuilt layouts models

# sizes: cells/csa/sizes.tcl and cells/csa_bias/sizes.tcl from design/csa.tcl, predicted
# in JOBS worker processes, cells/sf/sizes.tcl with the step prediction
# build/sf/prediction.csv from design/sf.tcl, and cells/shaper/sizes.tcl and
# cells/shaper_bias/sizes.tcl with the prediction build/shaper/prediction.csv from
# design/shaper.tcl; a file is rewritten only when its text changes, so that its netlist
# is not rebuilt for nothing
sizes: tables sf-prediction
	JOBS=$(JOBS) $(TCLSH) bin/consize size design/csa.tcl
	$(TCLSH) bin/consize size design/shaper.tcl

# sf-prediction: the source follower's sizes and step prediction alone
sf-prediction: tables
	$(TCLSH) bin/consize sf design/sf.tcl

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

# model: build/osdi/<cell>.osdi from the Verilog-A view cells/<cell>/<cell>.va
models: $(OSDI)

define model_rule
build/osdi/$(1).osdi: cells/$(1)/$(1).va
	@mkdir -p build/osdi
	$(OPENVAF) $$< -o $$@
endef
$(foreach c,$(VA_CELLS),$(eval $(call model_rule,$(c))))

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

# check-layout: guard ring, IN shield and matched pairs (checks/layout_features.py) of every
# layout cell that takes the detector's charge: IN among its ports and a device of role input
# on it (the shaper's IN is the CSA's driven output and needs no shield)
IN_CELLS := $(foreach c,$(LAYOUT_CELLS),$(if $(shell grep -Eq '^ports[[:space:]]+[{](.*[[:space:]])?IN([[:space:]].*)?[}]' cells/$(c)/sizes.tcl \
	&& grep -Eq 'role input' cells/$(c)/sizes.tcl && echo y),$(c)))

check-layout: layouts
	@test -n "$(PYTHON_EXE)" || { echo "check-layout: PYTHON_EXE is empty; set it to a Python with klayout.db"; exit 1; }
	@test -n "$(strip $(IN_CELLS))" || { echo "check-layout: no layout cell lists IN among its ports with a device of role input"; exit 1; }
	@status=0; for c in $(IN_CELLS); do \
		echo "== $$c"; \
		$(PYTHON_EXE) checks/layout_features.py --gds build/gds/$$c.gds \
			--layout cells/$$c/layout.tcl --sizes cells/$$c/sizes.tcl || status=1; \
	done; exit $$status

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

# tables-check: COUNT points drawn from SEED (VDS within VDS=LO,HI when given), each
# look-up against a direct ngspice .op, every error and the worst printed; a score
# outside CI, not a gate
SEED  ?= 1
COUNT ?= 20
VDS   ?=

tables-check: tables
	$(TCLSH) bin/consize tables-check --seed $(SEED) --count $(COUNT) $(if $(VDS),--vds $(VDS))

test: tables models
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run signoff/csa.toml

# datasheet: doc/csa-datasheet.md and its plots from the last sign-off run
datasheet:
	$(TCLSH) bin/consize datasheet signoff/csa.toml

clean:
	rm -rf build

# crossings: the pulse bench once at the crossing corners of signoff/crossings.toml, outside
# CI, JOBS cases at a time; doc/crossings.md from the runs
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/crossings.toml | tail -n +2)

crossings: layouts rebuilt
	@mkdir -p build/crossings
	@printf '%s\n' $(CROSSINGS) | xargs -P $(JOBS) -I{} sh -c \
		'signoff sim signoff/crossings.toml pulse --corner {} --samples 0 --out build/crossings/{} \
		>build/crossings/{}.txt 2>&1 || echo "crossing {} failed to run"'
	$(TCLSH) benches/csa/crossings_report.tcl build/crossings $$(git rev-parse --short HEAD) >doc/crossings.md

# mc500: op, pulse and noise over 500 fixed-seed mismatch samples at tt, outside CI;
# doc/mc500.md from the runs
MC500_BENCHES := op pulse noise

mc500: layouts rebuilt
	@mkdir -p build/mc500
	for b in $(MC500_BENCHES); do \
		signoff sim signoff/csa.toml $$b --corner tt --samples 500 --out build/mc500/$$b \
			>build/mc500/$$b.txt 2>&1 || exit 1; \
	done
	$(TCLSH) benches/csa/mc500_report.tcl build/mc500 $$(git rev-parse --short HEAD) >doc/mc500.md
