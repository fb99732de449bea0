# antsix build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt
BENCHES := function startup trim thd noise stability

.PHONY: all netlists sim blocks test unit signoff clean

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

unit:
	tclsh tests/run_tests.tcl

signoff: netlists
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

test: netlists unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
