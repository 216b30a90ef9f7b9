# Laret build and test

SHELL = /bin/bash
PDK ?= ihp-sg13g2
export PDK

# Run a step and print its time
timed = start=$$SECONDS; echo "== $(1)"; $(2) || exit 1; echo "== $(1) done in $$(( SECONDS - start )) s"

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LIBRARY = $(wildcard lib/laret/*.tcl)
CELLS = $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: all netlists benches layouts pictures check-guard-rings test tests signoff pending clean

all: netlists benches layouts

-include mk/netlist.mk
netlists benches:

# Layouts

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(LIBRARY)
	@mkdir -p build/gds build/log
	@rm -f $@
	@echo "layout $*"
	@$(MAGIC) $< > build/log/layout_$*.log 2>&1 </dev/null || { tail -n 20 build/log/layout_$*.log; exit 1; }
	@test -s $@ || { echo "layout $*: no GDS written"; tail -n 20 build/log/layout_$*.log; exit 1; }
	@if [ -n "$(filter $*,$(RPPD_CELLS))" ]; then \
		test -n "$(PYTHON_EXE)" || { echo "layout $*: set PYTHON_EXE to a Python with the klayout module"; rm -f $@; exit 1; }; \
		$(PYTHON_EXE) layout/add_extblock.py $@ || { rm -f $@; exit 1; }; \
	fi

# Magic writes no EXTBlock over rppd, so every cell whose script draws a
# string gets it from KLayout
RPPD_CELLS = $(patsubst layout/%.tcl,%,$(shell grep -l 'laret::rppd_string' layout/*.tcl))
$(RPPD_CELLS:%=build/gds/%.gds): layout/add_extblock.py

# Pictures for the guide, committed under doc/images

PICTURES = laret_mirror_n laret_mirror_multi laret_row_n laret_pair_n laret_string laret_cmim refbuf_efn refbuf_efp refbuf_sfn refbuf_sfp refbuf_ota1 refbuf_ota2 refbuf_bias

pictures: $(PICTURES:%=build/gds/%.gds)
	@for cell in $(PICTURES); do \
		klayout -zz -r doc/images/layout_picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/images/$$cell.png || exit 1; \
	done

# Guard rings

# The guard-ring check stops on a cell without a MOS group, so these cells
# are named here, and each must still give exactly that stop.
PASSIVE_CELLS = laret_string laret_cmim

check-guard-rings:
	@test -n "$(PYTHON_EXE)" || { echo "check-guard-rings: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	@failed=0; \
	for cell in $(CELLS); do \
		test -f build/gds/$$cell.gds || { echo "check-guard-rings: no build/gds/$$cell.gds, run make layouts"; failed=1; }; \
	done; \
	for gds in build/gds/*.gds; do \
		test -f $$gds || continue; \
		cell=$$(basename $$gds .gds); \
		case " $(PASSIVE_CELLS) " in \
		*" $$cell "*) \
			output=$$($(PYTHON_EXE) checks/guard_rings.py $$gds $$cell 2>&1); \
			if [ $$? -ne 0 ] && [[ $$output == *"no MOS group"* ]]; then \
				echo "$$cell: no transistors (PASSIVE_CELLS), not checked for guard rings"; \
			else \
				echo "$$output"; \
				echo "$$cell: listed in PASSIVE_CELLS, but the check did not stop on no MOS group"; \
				failed=1; \
			fi;; \
		*) \
			$(PYTHON_EXE) checks/guard_rings.py $$gds $$cell || failed=1;; \
		esac; \
	done; \
	exit $$failed

# Tests and sign-off

test: all check-guard-rings tests signoff pending

tests:
	@$(call timed,tests,tclsh tests/run.tcl)

signoff:
	@$(call timed,signoff laret,signoff run signoff/laret.toml)
	@$(call timed,signoff refbuf,signoff run signoff/refbuf.toml)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
