# Schematic netlists

XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLIST_CELLS := laret_ring_p laret_ring_n laret_mirror_n laret_mirror_p laret_mirror_simple laret_mirror_multi laret_row_n laret_pair_p laret_pair_n laret_string laret_cmim refbuf_efn refbuf_efp refbuf_sfn refbuf_sfp refbuf_ota1 refbuf_ota2 refbuf_bias refbuf_rfn refbuf_rfp refbuf
NETLIST_BENCHES := mirror follower pair string cmim compare ota1 ota2 bias settle dc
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
