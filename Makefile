# =============================================================================
# Makefile : netlists, layouts, benches, tests and sign-off of Padra
# =============================================================================

PYTHON  ?= python3
XSCHEM  ?= xschem
MAGIC   ?= magic
PDK_ROOT ?= /opt/pdk
PDK     ?= sky130A
export PDK_ROOT PDK

CELLS   := sram_cell
BENCHES := bitcell

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
DECKS    := $(BENCHES:%=build/benches/%.spice)

XSCHEM_RUN := cd xschem && $(XSCHEM) -n -s -q -x --rcfile xschemrc

.PHONY: all netlists layouts benches test signoff clean

all: netlists layouts benches

netlists: $(NETLISTS)
layouts:  $(LAYOUTS)
benches:  $(DECKS)

# -----------------------------------------------------------------------------
# Cell netlists
# -----------------------------------------------------------------------------

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist
	$(XSCHEM_RUN) --tcl "set lvs_netlist 1; set top_subckt 1" -o ../build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

build/gds/%.gds: layout/%.tcl build/netlist/%.spice
	@mkdir -p build/gds build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	    ../../layout/$*.tcl ../netlist/$*.spice ../gds/$*.gds < /dev/null > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; tail -20 build/layout/$*.magic.log; exit 1; }

# -----------------------------------------------------------------------------
# Bench decks
# -----------------------------------------------------------------------------

build/benches/bitcell.spice: xschem/tb_bitcell.sch xschem/sram_cell.sym xschem/xschemrc
	@mkdir -p build/benches
	$(XSCHEM_RUN) -o ../build/benches -N bitcell.spice tb_bitcell.sch
	@test -s $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: netlists benches
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sram.toml

clean:
	rm -rf build spec
