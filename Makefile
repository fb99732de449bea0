# antsix build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt
BENCHES := function startup trim thd noise stability
CROSSINGS_OUT ?= build/crossings
PRODUCTION_OUT ?= build/production
CROSSINGS_NETLIST ?= extracted

.PHONY: all netlists sim blocks crossings production-trim test unit signoff clean

all: netlists

netlists: build/xschem/antsix_biquad.spice

# xschem writes the schematic's own path on the first line, so it is dropped
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $*" >&2; rm -f $@; exit 1; }
	sed -i '1{/^\*\* sch_path:/d}' $@

sim: netlists
	@status=0; for bench in $(BENCHES); do \
		signoff sim signoff/antsix.toml $$bench --corner $(CORNER) --samples 0 --out build/sim/$$bench || status=1; \
	done; exit $$status

blocks: netlists
	signoff sim signoff/antsix.toml blocks --corner $(CORNER) --samples 0 --out build/blocks

# outside CI: the crossings, and a trim at 27 C and 1.8 V kept over temperature and supply
crossings: netlists
	tclsh benches/crossings/antsix_crossings.tcl crossings $(CROSSINGS_OUT) $(CROSSINGS_NETLIST)

production-trim: netlists
	tclsh benches/crossings/antsix_crossings.tcl production $(PRODUCTION_OUT) $(CROSSINGS_NETLIST)

unit:
	tclsh tests/run_tests.tcl

signoff: netlists layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

test: netlists unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# drawn 370 MHz section
# Magic exits 0 even when its script fails, so the rule checks that the GDS was written.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/antsix_section_370.gds

build/layout/antsix_section_370.gds: layout/antsix_section_370.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "Magic wrote no $@" >&2; exit 1; }

layout-png: build/layout/antsix_section_370.gds
	$(PYTHON_EXE) layout/antsix_section_370_png.py $< doc/antsix_section_370.png 800

clean:
	rm -rf build spec
