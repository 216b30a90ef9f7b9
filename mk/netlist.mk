# Schematic netlists

XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_CELLS := $(sort $(basename $(notdir $(wildcard xschem/laret/*.sch xschem/refbuf/*.sch))))
NETLIST_BENCHES := $(sort $(basename $(notdir $(wildcard benches/*.sch))))
SCHEMATIC_SOURCES := $(wildcard xschem/laret/*.sch xschem/laret/*.sym xschem/refbuf/*.sch xschem/refbuf/*.sym)

# xschem runs one at a time, even under make -j, because many starts in the same second can fail.
XSCHEM_BATCH = flock build/.xschem.lock env PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
	xschem -n -s -q -x --rcfile $(XSCHEM_RC)

.PHONY: netlists benches

netlists: $(NETLIST_CELLS:%=build/netlist/%.spice)

benches: $(NETLIST_BENCHES:%=build/benches/%.spice) build/benches/.spiceinit

$(HOME)/.xschem:
	mkdir -p $@

# netlist a test cell as a subcircuit
build/netlist/%.spice: xschem/laret/%.sch $(SCHEMATIC_SOURCES) | $(HOME)/.xschem
	@echo "netlist $*"
	mkdir -p $(@D)
	$(XSCHEM_BATCH) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@! grep -n MISSING $@

build/netlist/%.spice: xschem/refbuf/%.sch $(SCHEMATIC_SOURCES) | $(HOME)/.xschem
	@echo "netlist $*"
	mkdir -p $(@D)
	$(XSCHEM_BATCH) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@! grep -n MISSING $@

# netlist a testbench as a top-level deck
build/benches/%.spice: benches/%.sch $(SCHEMATIC_SOURCES) | $(HOME)/.xschem
	@echo "netlist bench $*"
	mkdir -p $(@D)
	$(XSCHEM_BATCH) --tcl 'set undo_type memory' -o $(@D) $<
	@! grep -n MISSING $@

build/benches/.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	mkdir -p $(@D)
	cp $< $@
