# =============================================================================
# Makefile : netlists, layouts, benches, tests and sign-off of Padra
# =============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python3
XSCHEM  ?= xschem
MAGIC   ?= magic
PDK_ROOT ?= /opt/pdk
PDK     ?= sky130A
export PDK_ROOT PDK

# The bench post scripts call python3, which must be the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

ARRAYS  := sram_array sram_array_16x16
SHEETS  := sram_cell sense_amp
CELLS   := $(SHEETS) $(ARRAYS)
BENCHES := bitcell sense bitline pattern

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
DECKS    := $(BENCHES:%=build/benches/%.spice)

XSCHEM_RUN := cd xschem && $(XSCHEM) -n -s -q -x --rcfile xschemrc

.PHONY: all netlists layouts benches test signoff datasheet clean xschem-home

all: netlists layouts benches

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	@touch $@

# CACE may be missing from the registry; make datasheet then runs plain ngspice
$(VENV)/datasheet.done: $(VENV)/done
	$(PYTHON) -m pip install -q -e ".[cace]" || echo "make datasheet: CACE could not be installed"
	@touch $@

# xschem will not start without this folder
xschem-home:
	@mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)
layouts:  $(LAYOUTS)
benches:  $(DECKS)

# -----------------------------------------------------------------------------
# Cell netlists
# -----------------------------------------------------------------------------

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | xschem-home
	@mkdir -p build/netlist
	$(XSCHEM_RUN) --tcl "set lvs_netlist 1; set top_subckt 1" -o ../build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

build/gds/%.gds: layout/%.tcl layout/common.tcl build/netlist/%.spice
	@mkdir -p build/gds build/layout
	@rm -f $@
	cd build/layout && LAYOUT_NETLIST=../netlist/$*.spice LAYOUT_GDS=../gds/$*.gds \
	    $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	    ../../layout/$*.tcl < /dev/null > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; tail -20 build/layout/$*.magic.log; exit 1; }

# The arrays tile the bit cell from the .mag that its generator leaves
$(ARRAYS:%=build/gds/%.gds): build/gds/%.gds: layout/sram_array.tcl layout/common.tcl \
                                              build/netlist/%.spice build/gds/sram_cell.gds
	@mkdir -p build/gds build/layout
	@rm -f $@
	cd build/layout && LAYOUT_CELL=$* LAYOUT_NETLIST=../netlist/$*.spice LAYOUT_GDS=../gds/$*.gds \
	    $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	    ../../layout/sram_array.tcl < /dev/null > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; tail -20 build/layout/$*.magic.log; exit 1; }

# -----------------------------------------------------------------------------
# Bench decks
# -----------------------------------------------------------------------------

build/benches/bitcell.spice: xschem/tb_bitcell.sch xschem/sram_cell.sym xschem/xschemrc | xschem-home
	@mkdir -p build/benches
	$(XSCHEM_RUN) --tcl "set lvs_netlist 0" -o ../build/benches -N bitcell.spice tb_bitcell.sch
	@test -s $@

build/benches/sense.spice: xschem/tb_sense.sch xschem/sense_amp.sym xschem/xschemrc | xschem-home
	@mkdir -p build/benches
	$(XSCHEM_RUN) --tcl "set lvs_netlist 0" -o ../build/benches -N sense.spice tb_sense.sch
	@test -s $@

build/benches/bitline.spice: xschem/tb_bitline.sch xschem/sram_cell.sym xschem/sense_amp.sym \
                             xschem/sense_timing.sym xschem/xschemrc | xschem-home
	@mkdir -p build/benches
	$(XSCHEM_RUN) --tcl "set lvs_netlist 0" -o ../build/benches -N bitline.spice tb_bitline.sch
	@test -s $@

build/benches/pattern.spice: xschem/tb_pattern.sch xschem/sram_array.sym xschem/sense_amp.sym \
                             xschem/sense_timing.sym xschem/xschemrc | xschem-home
	@mkdir -p build/benches
	$(XSCHEM_RUN) --tcl "set lvs_netlist 0" -o ../build/benches -N pattern.spice tb_pattern.sch
	@test -s $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: $(VENV)/done netlists benches
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done all
	signoff run signoff/sram.toml

# -----------------------------------------------------------------------------
# Datasheets
# -----------------------------------------------------------------------------

JOBS ?= 2

datasheet: $(VENV)/datasheet.done all
	signoff extract signoff/sram.toml $(SHEETS) --to build/extracted
	$(PYTHON) -m padra.datasheet --jobs $(JOBS) $(SHEETS:%=cace/%.yaml)

clean:
	rm -rf build spec $(VENV)
