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
CROSSING_BLOCKS := core ota startup mirror integrator
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists cosim model model-records layout companions pictures nodesets units signoff pending test sim clean \
        runs crossings $(CROSSING_BLOCKS:%=crossings-%) crossings-startup-cold sink-step drop-hot startup-offset \
        overrange overrange-sink ratings integrator-rate lockout ramp plots flow datasheet dcstart-nodesets

# Everything that a signoff run or sim reads: netlists, the counter library,
# the model, the drawn blocks and their extracted companions
BUILT   := netlists cosim model layout companions build/mode/saves.spice

# Whole circuit at typical
all: $(BUILT)
	signoff sim $(CONFIG) function --corner $(CORNER)

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# Counter RTL as a Verilator library for d_cosim
cosim: build/cosim/ensor_counter.so

build/cosim/ensor_counter.so: rtl/ensor_counter.sv benches/ensor_counter_cosim.sv scripts/cosim.tcl
	tclsh scripts/cosim.tcl

# Verilog-A model, compiled to OSDI for ngspice
model: build/model/ensor.osdi

build/model/ensor.osdi: model/ensor.va
	@mkdir -p build/model
	openvaf model/ensor.va -o $@

# Pulse rate over the whole 0 to 0.7 mA range from the model, fitted by the
# model bench at the typical corner
model-records: $(BUILT)
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/model/bench
	tclsh scripts/model_records.tcl build/model/bench/spec/model/$(CORNER) build/model

# Drawn blocks, one Magic script each, written to build/gds. Magic can exit 0
# after a script error, so the GDS is removed first and must exist after.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	@test -s $@ || { echo "layout: $* wrote no $@" >&2; exit 1; }

# Extracted netlists of the drawn blocks. The core, OTA and start-up close
# the loop around the block under test in each block's own configuration,
# and all of them name the nodes that the mode bench keeps.
COMPANIONS := $(DRAWN)

companions: $(COMPANIONS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "companions: signoff extract wrote no $@" >&2; exit 1; }

# Every node of the whole circuit as the sign-off run simulates it, drawn
# blocks extracted and the rest from their schematics, for the mode bench
MODE_CELLS := $(DRAWN:%=build/extracted/%.spice) \
              $(addprefix build/xschem/,$(addsuffix .spice,$(filter-out $(DRAWN),$(CELLS))))

build/mode/saves.spice: $(MODE_CELLS) spice/ensor.spice benches/mode.sp scripts/ratings.tcl
	tclsh scripts/ratings.tcl saves $@ benches/mode.sp spice/ensor.spice $(MODE_CELLS)

# Pictures of the drawn blocks for the documents, committed in doc/img
pictures: layout
	@for cell in $(DRAWN); do \
	    QT_QPA_PLATFORM=offscreen klayout -zz -r scripts/layout_png.py \
	        -rd cell=$$cell -rd out=doc/img/$$cell.png || exit 1; \
	done

# Operating-point guesses for the DC and AC benches, committed in benches/
nodesets: netlists
	tclsh scripts/nodesets.tcl

# Guesses for the counting DC point of the dcstart bench, committed in
# benches/, from the netlists that sign-off simulates
dcstart-nodesets: $(BUILT)
	tclsh scripts/dcstart_nodesets.tcl

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

MODEL_SWEEP := build/model/rate_sweep.dat

# Datasheet tables in doc/ from the last signoff run of signoff/ensor.toml,
# which RUN names in the tables, then the model records and every plot
RUN ?= signoff run signoff/ensor.toml in build/signoff/ensor

datasheet: model-records
	tclsh scripts/datasheet.tcl build/signoff/ensor/spec "$(RUN)" doc
	$(MAKE) --no-print-directory plots MODEL=1

# Plots from bench runs in build/plots, committed in doc/img. MODEL=1 adds
# the model's rate sweep and fails without it.
plots: $(BUILT)
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed (Debian gnuplot-nox)" >&2; exit 1; }
	tclsh scripts/plots.tcl $(if $(filter 1,$(MODEL)),--model $(MODEL_SWEEP))

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/runs.rst
# ----------------------------------------------------------------------------

CROSSINGS := ss_m40C_3v6,ss_125C_2v7,ff_m40C_3v6,ff_125C_2v7,ss_m40C_2v7_bcs,ff_125C_3v6_wcs
RUNS      := build/runs
JOBS      := 4

runs: crossings crossings-startup-cold sink-step drop-hot startup-offset overrange ratings integrator-rate lockout ramp

# Each block's shortest bench at the crossings of the ranges, one target a
# block, so that make -k runs every block past a failing one
crossings: $(CROSSING_BLOCKS:%=crossings-%)

crossings-core: $(BUILT)
	signoff sim runs/crossings_core.toml core_tc --corner $(CROSSINGS) --out $(RUNS)/crossings_core

crossings-ota: $(BUILT)
	signoff sim runs/crossings_ota.toml ota_margin --corner $(CROSSINGS) --out $(RUNS)/crossings_ota

crossings-startup: $(BUILT)
	signoff sim runs/crossings_startup.toml startup_block --corner $(CROSSINGS) --samples 10 \
	    --out $(RUNS)/crossings_startup -j 2

# Start-up at ff, -40 C and 3.6 V with typ and wcs passives, where the
# release once ran a limit cycle; the bcs case is among the crossings
crossings-startup-cold: $(BUILT)
	signoff sim runs/crossings_startup_cold.toml startup_block --corner ff_m40C_3v6_typ,ff_m40C_3v6_wcs \
	    --at temp=-40 --samples 10 --out $(RUNS)/crossings_startup_cold -j 2

crossings-mirror: $(BUILT)
	signoff sim runs/crossings_mirror.toml drop --corner $(CROSSINGS) --out $(RUNS)/crossings_mirror

crossings-integrator: $(BUILT)
	signoff sim runs/crossings_integrator.toml count --samples 0 --corner $(CROSSINGS) --out $(RUNS)/crossings_integrator

# Mirror drop where the sense device is weakest: fast, hot, 2.7 V
drop-hot: $(BUILT)
	signoff sim signoff/ensor_mirror.toml drop --corner ff_125C_3v6 --at vdd=2.7 --out $(RUNS)/drop_hot

# Start-up with 3 mV forced on the OTA's va input, both signs
startup-offset: $(BUILT)
	signoff sim signoff/ensor_startup.toml startup_block --at offset=0.003,-0.003 --out $(RUNS)/startup_offset

# Physical defects on vdds at the low-supply corners and at typical: a
# resistive leak from 40 kohm to 500 ohm and a stuck-on sink from 0.1 to
# 0.4 mA, 20 logarithmic steps each, judged against the healthy part as a
# tester would, on vref and the rate together
OVERRANGE_CORNERS := ss_m40C_2v7,ss_125C_2v7,ff_125C_2v7,tt_27C_3v3
OVERRANGE_LEAKS   := 40k,31.8k,25.2k,20k,15.9k,12.6k,10k,7.96k,6.32k,5.02k,3.99k,3.16k,2.51k,2k,1.58k,1.26k,999,793,630,500
OVERRANGE_STUCK   := 100u,108u,116u,124u,134u,144u,155u,167u,179u,193u,207u,223u,240u,258u,278u,299u,321u,346u,372u,400u

overrange: $(BUILT)
	@mkdir -p $(RUNS)/overrange
	signoff sim runs/overrange.toml overrange --corner $(OVERRANGE_CORNERS) -j $(JOBS) \
	    --out $(RUNS)/overrange/healthy | tee $(RUNS)/overrange/healthy.log; \
	    echo "signoff sim exit $${PIPESTATUS[0]}" >> $(RUNS)/overrange/healthy.log
	signoff sim runs/overrange.toml overrange --corner $(OVERRANGE_CORNERS) --at leak=$(OVERRANGE_LEAKS) \
	    -j $(JOBS) --out $(RUNS)/overrange/leak | tee $(RUNS)/overrange/leak.log; \
	    echo "signoff sim exit $${PIPESTATUS[0]}" >> $(RUNS)/overrange/leak.log
	signoff sim runs/overrange.toml overrange --corner $(OVERRANGE_CORNERS) --at stuck=$(OVERRANGE_STUCK) \
	    -j $(JOBS) --out $(RUNS)/overrange/stuck | tee $(RUNS)/overrange/stuck.log; \
	    echo "signoff sim exit $${PIPESTATUS[0]}" >> $(RUNS)/overrange/stuck.log
	set -o pipefail; tclsh scripts/overrange.tcl --data $(RUNS)/overrange/data $(RUNS)/overrange/healthy.log \
	    $(RUNS)/overrange/leak.log $(RUNS)/overrange/stuck.log | tee $(RUNS)/overrange/verdicts.txt
	gnuplot -c plot/overrange.gp doc/img/plot_overrange.png $(RUNS)/overrange/data

# Sensed current above full scale from an ideal sink, which can pull vdds
# below ground as no defect can, and a 1 kohm short on vdds
overrange-sink: $(BUILT)
	signoff sim signoff/ensor.toml count --samples 0 --at sink=0.2m,0.4m,0.7m --out $(RUNS)/overrange_sink
	signoff sim signoff/ensor.toml leak --at leak=1k --out $(RUNS)/short

# Whole circuit through a 67 uA sink step at ff, -40 C and 3.6 V with bcs,
# typ and wcs passives, counting
sink-step: $(BUILT)
	signoff sim runs/sink_step.toml sink_step --corner ff_m40C_3v6 \
	    --samples 10 --out $(RUNS)/sink_step -j 3
	signoff sim runs/sink_step.toml sink_step --corner ff_m40C_3v6_typ \
	    --samples 10 --out $(RUNS)/sink_step_typ -j 3
	signoff sim runs/sink_step.toml sink_step --corner ff_m40C_3v6_wcs \
	    --samples 10 --out $(RUNS)/sink_step_wcs -j 3

# Integrator alone at full scale, at the quiescent copy and above the rate cap
integrator-rate: $(BUILT)
	signoff sim runs/integrator.toml integrator_rate --at copy=1.6e-6,0.24e-6,4e-6 \
	    --out $(RUNS)/integrator_rate -j 2

# Sink past the rail lockout from 20 to 30 us, and pulses that no
# comparator decision made, at start-up and around the sink
lockout: $(BUILT)
	signoff sim runs/lockout.toml lockout --corner tt_27C_3v3,ss_m40C_2v7,ff_125C_3v6 \
	    --out $(RUNS)/lockout -j 2

# Terminal voltages of every hv MOS, and every node's excursion beyond its
# rails, at ff and 3.6 V and at ss and 2.7 V, on the schematics. The node
# list is written first from the same netlists that the run simulates.
ratings: $(BUILT) build/ratings/saves.spice
	signoff sim $(CONFIG) ratings --schematic --corner ff_125C_3v6,ss_m40C_2v7 -j 2 --out $(RUNS)/ratings

build/ratings/saves.spice: $(NETLISTS) spice/ensor.spice benches/ratings.sp scripts/ratings.tcl
	tclsh scripts/ratings.tcl saves $@

# Whole circuit from a 1 ms supply ramp when cold, at both supply ends
ramp: $(BUILT)
	signoff sim runs/ramp.toml ramp --corner ss_m40C_2v7,ff_m40C_3v6 -j 2 --out $(RUNS)/ramp

# Counter through the stock ORFS flow into build/flow, with its slack and
# routing figures
flow:
	tclsh scripts/flow.tcl

units:
	tclsh tests/all.tcl

# One bench at one corner: make sim BENCH=count
sim: $(BUILT)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every configuration whole; the pending list is printed whatever the verdict
signoff: $(BUILT)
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
