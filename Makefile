# ============================================================================
# Makefile  ENSOR build, benches and sign-off
# ============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/ensor.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  := tt_27C_3v3
CELLS   := ensor_core ensor_ota ensor_startup ensor_mirror ensor_integrator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN   := ensor_core ensor_ota ensor_startup ensor_mirror
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists cosim layout pictures nodesets units signoff pending test sim clean

# Whole circuit at typical
all: netlists cosim
	signoff sim $(CONFIG) function --corner $(CORNER)

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

cosim: build/cosim/ensor_counter.vvp

build/cosim/ensor_counter.vvp: rtl/ensor_counter.sv benches/ensor_counter_cosim.sv scripts/cosim.tcl
	tclsh scripts/cosim.tcl

# Drawn blocks, one Magic script each, written to build/gds. Magic can exit 0
# after a script error, so the GDS is removed first and must exist after.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	@test -s $@ || { echo "layout: $* wrote no $@" >&2; exit 1; }

# Pictures of the drawn blocks for the documents, committed in doc/img
pictures: layout
	@for cell in $(DRAWN); do \
	    QT_QPA_PLATFORM=offscreen klayout -zz -r scripts/layout_png.py \
	        -rd cell=$$cell -rd out=doc/img/$$cell.png || exit 1; \
	done

# Operating-point guesses for the DC and AC benches, committed in benches/
nodesets: netlists
	tclsh scripts/nodesets.tcl

units:
	tclsh tests/all.tcl

# One bench at one corner: make sim BENCH=count
sim: netlists cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every configuration whole; the pending list is printed whatever the verdict
signoff: netlists cosim layout
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: units signoff

clean:
	rm -rf build
