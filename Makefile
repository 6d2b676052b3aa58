# ----------------------------------------------------------------------------
# Makefile   netlists, benches, tests and sign-off
# ----------------------------------------------------------------------------
CONFIG  := signoff/kea_lowrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists benches bitcell layout test unit signoff pattern clean

all: netlists benches layout

netlists:
	tclsh scripts/gen_netlists.tcl cells

benches:
	tclsh scripts/gen_benches.tcl bench

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# bit cell drawn by its script, committed with it
bitcell:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_bitcell.tcl

# array tiled from the drawn bit cell, into build/layout
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile_array.tcl

# tcltest suite, then the whole sign-off run
test: all unit signoff

unit:
	tclsh tests/all.tcl

# every configuration in signoff/, each run to its end before the verdict
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# whole-macro pattern at the typical corner, with its table
pattern: all
	signoff sim $(CONFIG) pattern --corner tt
	cat build/signoff/kea_lowrail.sim.pattern/spec/table.md

clean:
	rm -rf build
