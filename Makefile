# QUISE build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

QUISE := tclsh quise/quise
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LIMITS := signoff/eng_frontend.limits.toml

# Take the corner names from the [[corner]] tables of the limits file
CORNERS := $(shell awk '/^\[/ { corner = /^\[\[corner\]\]/ } corner && /^name[ \t]*=/ { sub(/^[^"]*"/, ""); sub(/".*/, ""); print }' $(LIMITS))
ifeq ($(strip $(CORNERS)),)
$(error no [[corner]] names were read from $(LIMITS))
endif
TABLES := $(foreach corner,$(CORNERS),build/tables/pfet_01v8_$(corner).tsv build/tables/nfet_01v8_$(corner).tsv \
  build/tables/pfet_01v8_lvt_$(corner).tsv \
  build/tables/xhigh_po_1p41_$(corner).tsv build/tables/xhigh_po_0p35_$(corner).tsv \
  build/tables/xhigh_po_5p73_$(corner).tsv)

.PHONY: all tables size netlist symbols layout check-layout check-hpcore test tools clean
.DELETE_ON_ERROR:

all: tables size netlist symbols layout

# Check the flow's tools
tools:
	@for tool in tclsh ngspice magic netgen xschem; do \
	  command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool is not on PATH; install it first" >&2; exit 1; }; \
	done

# Characterise the devices
tables: $(TABLES)

$(TABLES) &: sweeps/fet_table.spice sweeps/res_table.spice quise/tables.tcl quise/corners.tcl quise/util.tcl $(LIMITS) | tools
	$(QUISE) tables

# Size the blocks
size: build/size/eng_pair.tcl build/size/eng_preamp.tcl build/size/eng_hpcore.tcl build/size/eng_dda.tcl \
  build/size/eng_bias.tcl build/size/eng_frontend.tcl

build/size/eng_pair.tcl: spec/eng_frontend.tcl quise/size.tcl quise/predict.tcl quise/corners.tcl $(TABLES)
	$(QUISE) size eng_pair

build/size/eng_preamp.tcl: spec/eng_frontend.tcl quise/size.tcl quise/preamp.tcl quise/predict.tcl quise/corners.tcl $(TABLES)
	$(QUISE) size eng_preamp

build/size/eng_hpcore.tcl: spec/eng_frontend.tcl quise/size.tcl quise/preamp.tcl quise/hpcore.tcl quise/predict.tcl \
  quise/corners.tcl $(TABLES)
	$(QUISE) size eng_hpcore

build/size/eng_dda.tcl: spec/eng_frontend.tcl quise/size.tcl quise/preamp.tcl quise/dda.tcl quise/predict.tcl \
  quise/corners.tcl $(TABLES)
	$(QUISE) size eng_dda

build/size/eng_bias.tcl: spec/eng_frontend.tcl quise/size.tcl quise/preamp.tcl quise/bias.tcl quise/predict.tcl \
  quise/corners.tcl $(TABLES)
	$(QUISE) size eng_bias

build/size/eng_frontend.tcl: spec/eng_frontend.tcl quise/size.tcl quise/frontend.tcl build/size/eng_preamp.tcl \
  build/size/eng_hpcore.tcl build/size/eng_dda.tcl build/size/eng_bias.tcl
	$(QUISE) size eng_frontend

# Write the netlists
netlist: build/netlist/eng_pair.spice build/netlist/eng_preamp.spice build/netlist/eng_hpcore.spice \
  build/netlist/eng_dda.spice build/netlist/eng_bias.spice build/netlist/eng_frontend.spice

build/netlist/eng_pair.spice: build/size/eng_pair.tcl quise/netlist.tcl
	$(QUISE) netlist eng_pair

build/netlist/eng_preamp.spice: build/size/eng_preamp.tcl build/size/eng_pair.tcl quise/netlist.tcl
	$(QUISE) netlist eng_preamp

build/netlist/eng_hpcore.spice: build/size/eng_hpcore.tcl quise/netlist.tcl
	$(QUISE) netlist eng_hpcore

build/netlist/eng_dda.spice: build/size/eng_dda.tcl quise/netlist.tcl
	$(QUISE) netlist eng_dda

build/netlist/eng_bias.spice: build/size/eng_bias.tcl quise/netlist.tcl
	$(QUISE) netlist eng_bias

build/netlist/eng_frontend.spice: build/size/eng_frontend.tcl build/size/eng_pair.tcl build/size/eng_preamp.tcl \
  build/size/eng_hpcore.tcl build/size/eng_dda.tcl build/size/eng_bias.tcl quise/netlist.tcl
	$(QUISE) netlist eng_frontend

# Write the schematic symbols
# The committed copies in xschem/ are checked against these by sign-off.
symbols: build/xschem/eng_pair.sym build/xschem/eng_preamp.sym build/xschem/eng_hpcore.sym build/xschem/eng_dda.sym \
  build/xschem/eng_bias.sym build/xschem/eng_frontend.sym

build/xschem/%.sym: build/netlist/%.spice quise/symbol.tcl
	$(QUISE) symbol $* build/xschem

# Check the high-pass corner and cut-off steps of the built core at tt
check-hpcore: build/netlist/eng_hpcore.spice build/size/eng_hpcore.tcl | tools
	tclsh benches/hpcore.tcl check

# Draw the layouts
layout: build/mag/eng_pair.mag build/mag/eng_preamp.mag build/mag/eng_hpcore.mag

include layout/Makefile.inc

test: | tools
	tclsh tests/all.tcl

clean:
	rm -rf build

# Run the signal chain at three corners
# Each corner runs in build/chain/CORNER, and the figures of all are printed at the end.
CHAIN_CORNERS := tt ss_cold ff_hot

.PHONY: chain
chain: build/size/eng_preamp.tcl build/size/eng_hpcore.tcl build/size/eng_dda.tcl \
  build/netlist/eng_preamp.spice build/netlist/eng_hpcore.spice build/netlist/eng_dda.spice | tools
	tclsh benches/chain.tcl $(CHAIN_CORNERS)
