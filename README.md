# ENSOR

ENSOR is a 0.6 V sub-bandgap current-mode reference with built-in IDDQ
sensing, on IHP SG13G2. It feeds the bias generator of a low-power radio
transceiver from a 2.7 to 3.6 V supply over -40 to 125 C. The core, its OTA
and its start-up draw their current through a regulated-cascode sensing
mirror. A 1:50 copy of that current charges a MIM integrator, a comparator
against the reference output resets it, and a counter on the 1.2 V domain
counts the pulses over a window of test-clock cycles, so a production tester
reads the supply current of the reference as a number.

## 1 Block diagram

```
 vdd ──► ensor_mirror ──────────────► vdds ──┬──► ensor_core ◄──► ensor_ota
  (50 sense units, 1:50 copy,                ├──► ensor_startup
   cascode, regulation amplifier)            └──► bench sink (test only)
             │ iout = I(vdds) / 50
             ▼                 vref ◄── ensor_core
      ensor_integrator ◄─────────┘
   (MIM, reset switch, comparator,
    reset drive, hold-off ramp, lockout,
    output stage on vddd)
             │ pulse          ▲ sense_en (vddd levels, shifted inside)
             ▼
      ensor_counter ◄── clk, rst_n, start, win_sel, lim_lo, lim_hi
             └──► count, done, pass, over
 vdda ──► regulation amplifier, integrator, comparator
```

The top cell `ensor` has the pins below.

| Pin | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 2.7 to 3.6 V | sensed supply, through the mirror |
| vdda | supply | 2.7 to 3.6 V | sensor supply, tied to vdd on chip, a pin of its own for test |
| vddd | supply | 1.08 to 1.32 V | pulse output stage and counter |
| vss | ground | 0 V | |
| vref | output | 0.6 V | reference output, gate loads only (1 pF in every bench) |
| vdds | inout | vdd - 0.25 V or more | sensed rail, for a bench sink and later loads; no load during power-up: a load present through the supply ramp delays the start-up beyond 20 us at ss |
| pulse | output | vddd levels | one pulse per integrator reset, low in mission mode |
| sense_en | input | vddd levels | high: counting mode; low: mission mode |

The part has two modes. In counting mode (sense_en high) the integrator and
comparator run and pulse follows the sensed current, as a tester uses it.
In mission mode (sense_en low) the sensor is parked: the integrator is held
in reset, the comparator, the hold-off and their bias are off and pulse is
low, while the mirror stays in the supply path, so vref carries no
comparator ripple. The DC and AC benches (tc, spread, line, psrr, ota_loop)
run in mission mode, and the pulse benches (iq, count, function, startup,
dcstart, leak) in counting mode. The mode bench enters and leaves mission
mode while the part runs.

The five analog leaf cells are xschem schematics in `xschem/`. The top level
above them is `spice/ensor.spice`, the counter is `rtl/ensor_counter.sv`, the
Verilog-A model is `model/ensor.va`, and the benches are plain ngspice decks
in `benches/`. The core, OTA, start-up
and mirror are drawn by one Magic Tcl script each in `layout/`, and every
bench of `signoff/ensor.toml` simulates them from their extracted layouts
(capacitance only). The integrator stays a schematic with estimated wire
loads.

The drawn blocks have the areas below, the bounding boxes of the GDS that
`make layout` builds (the start-up redrawn on 2026-12-24 with its release by
a ratio of core currents, the others as in the CI run of commit ba0d90d,
where each passed DRC, LVS and extraction in its own configuration,
`signoff/ensor_core.toml` and the others).

| Block | Area | Matching | Picture |
|---|---|---|---|
| ensor_core | 33229 um2 | 9 x 8 common-centroid npn13G2 array, interleaved unit resistors, leg PMOS row with dummies | `doc/img/ensor_core.png` |
| ensor_ota | 12588 um2 | common-centroid input pair and loads, end dummies | `doc/img/ensor_ota.png` |
| ensor_startup | 4806 um2 | replica leg and eight replica npn13G2 units in a row, MIM coupling capacitor | `doc/img/ensor_startup.png` |
| ensor_mirror | 26086 um2 | 50 sense units and the copy unit in one array, copy at the centre; common-centroid regulation pair | `doc/img/ensor_mirror.png` |

The pictures are written by `make pictures` (KLayout, `scripts/layout_png.py`)
from the GDS that `make layout` builds.

## 2 Results

The table below gives every row of the specification, with the worst figure
over the three sign-off corners (tt at 3.3 V and 27 C, ss at 2.7 V and -40 C,
ff at 3.6 V and 125 C) and the netlists that made it. The analog figures
come from `signoff sim signoff/ensor.toml` runs of 2026-12-24 on the
circuits of commit a9a0b77 (the model row on commit 11fff79, which adds the
start-up replica's base current to the model), one bench at a time, each at
the corners and samples of its row; `.ci/run` runs the same benches again in
`signoff run`. The counter rows (bench, reset, flow) come from the CI run of
commit ba0d90d on 2026-12-23, as the counter has not changed since.
Extracted means that the core, OTA, start-up and mirror were their
extracted layouts (capacitance only, the cells written "extracted by Magic"
into the run's netlist) and the integrator its schematic with estimated wire
loads; signoff's own table calls these figures schematic ones. Model means
the Verilog-A model fitted at that corner and held to those transistors.
RTL means the counter's SystemVerilog, and layout the counter's routed
layout from the stock flow. The DC and AC rows run the part in mission mode
(sense_en low), the pulse rows in counting mode.

| Row | Limit | Worst figure | Where | Netlists | Status |
|---|---|---|---|---|---|
| Temperature coefficient | 60 ppm/C at most | 16.18 ppm/C | ff | extracted | met |
| Output spread, 30 samples | 1.5% at most | 1.36% | ff | extracted | met |
| Line regulation | 2 mV at most | 0.171 mV | ff | extracted | met |
| PSRR at 10 kHz | 45 dB at least | 63.7 dB | ff | extracted | met |
| Supply current, typical | 40 uA at most | 33.6 uA | tt | extracted | met |
| Start-up, vdds unloaded, 10 samples at -40 and 125 C | 20 us at most | 18.17 us | ss, 125 C, sample 5 | extracted | met |
| OTA loop phase margin | 45 deg at least | 54.4 deg | ff | extracted | met |
| Mirror drop at 80 uA | 0.25 V at most | 0.163 V | ss | extracted | met |
| Regulation phase margin | 45 deg at least | 52.4 deg | ss | extracted | met |
| Count error, 10 samples | 15% at most | 14.85% | ss, sample 3 | extracted | met |
| Counts for 10 uA | 50 at least | 56.8 | ss | extracted | met |
| Whole circuit, typical / every corner | 15% at most | 2.0% / 12.6% | tt / ss | extracted, counter RTL in Verilator | met |
| Model against transistors | 1 mV at most | 0.38, 0.42, 0.39 mV | tt, ss, ff | model | met |
| Counter bench failures | 0 | 0 of 22 cases | - | RTL around the model | met |
| Counter reset, unknown outputs | 0 | 0 | Icarus | RTL | met |
| Setup / hold slack, slow | 0 ns at least | 9.19 / 0.33 ns | 20 MHz, 5% derate | routed layout | met |
| Setup / hold slack, fast | 0 ns at least | 9.67 / 0.10 ns | 20 MHz, 5% derate | routed layout | met |
| Routing violations | 0 | 0 | - | routed layout | met |

The project's own rows, from the same runs:

| Row | Limit | Worst figure | Where | Mode | Status |
|---|---|---|---|---|---|
| Pulses from the DC point, no sink and 67 uA | 3 at least | 6 | ss, no sink (6 to 36 over the six points) | counting | met |
| Hysteresis of the comparator path at iin | 50 mV at least | 100.2 mV | ff (126 tt, 172 ss) | counting | met |
| Start-up released, det after every start-up | 0.05 to 0.4 V | 0.136 to 0.173 V | 60 runs, -40 and 125 C | counting | met |
| Start-up within 10% of 0.6 V | 10% at most | 3.45% | ss, 125 C, sample 8 | counting | met |
| Pulses with a 1.5 kohm leak | 0 | 0 | all | counting | met |
| vref ripple while counting | 6 mV at most | 1.11 mV | ss | counting | met |
| Supply current, parked | 40 uA at most | 26.1 uA | ff (23.6 tt, 21.4 ss) | mission | met |
| vref ripple, parked | 1 mV at most | 0.19 mV | ss | mission | met |
| Pulses while parked and early after the exit | 0 | 0 | all | both | met |
| vref step at a mode change | 6 mV at most | 1.58 mV | ff | both | met |
| Largest node excursion beyond its rails | 0.3 V at most | 0.20 V | ff (pulseb above vddd) | both | met |

The count row is met with little to spare. The corner ends alone span
about 21.6% of reading, most of it the MIM's spread in the kit's bcs and
wcs sections, and the worst samples are -14.85% at ss and +13.3% at ff.

Each drawn block also has a configuration of its own, which in the same run
passed DRC, LVS and extraction and held one short bench on the extracted
block. The blocks that close the loop in those benches are extracted too
(`make companions`).

| Configuration | Row | Worst figure | Where |
|---|---|---|---|
| `signoff/ensor_core.toml` | temperature coefficient, core | 18.3 ppm/C | ss |
| `signoff/ensor_ota.toml` | OTA phase margin in the core loop | 55.8 deg | ff |
| `signoff/ensor_startup.toml` | start-up of core, OTA and start-up | 18.5 us | ss, 125 C |
| `signoff/ensor_mirror.toml` | drop and regulation margin | 0.163 V, 52.4 deg | ss |

The block figures are from `signoff run` on each configuration in the same
CI run of commit ba0d90d.

The planted faults below are [[fault]] entries. Each is a patch in
`tests/faults/` whose first lines say that it is a deliberate test bug, and
signoff applies it to a copy of the project and checks that the named check
fails there.

| Fault | Patch | Caught by |
|---|---|---|
| Q1 and Q2 of the core split 9 and 63 units, in the schematic and the layout alike | `core_q1_nine_units.patch` | row model (the model's error rises to 64 mV), `signoff/ensor.toml` |
| Integrator hysteresis device M3 with its gate on vlg instead of rb | `integrator_m3_gate.patch` | row hysteresis (12 to 16 mV against 50 at every corner), `signoff/ensor.toml` |
| One R2A unit of the resistor row drawn as an R2B unit | `core_r2_pattern.patch` | LVS of `signoff/ensor_core.toml` |
| The counter's pass flag without its count-above-zero term | `pass_without_count.patch` | row logic_bench (case `zero_sensor_off`), `signoff/ensor.toml` |

Runs outside CI (crossings, device ratings and node excursions, a sink
step and a 1 ms supply ramp when cold, defects on the sensed rail and an ideal sink above full scale,
forced offset, hot drop and the integrator alone) are recorded in
`doc/runs.rst`, failures included. The cases still open from those runs and
from the design reviews are listed with their reasons in `signoff/pending`.
The datasheet is `doc/datasheet.rst`.

## 3 Use

`make` builds the netlists and the counter for co-simulation, then runs the
whole circuit at the typical corner: the reference starts from a supply ramp
and the counter reads a bench sink on the sensed rail.

```
make
```

`make test` runs the unit tests of the measurement code, then `signoff run`
on every configuration in `signoff/`, and prints `signoff/pending`. This is
the command that CI runs.

```
make test
```

One bench at one corner runs with `make sim BENCH=count CORNER=ss_m40C_2v7`.

`make model` compiles the Verilog-A model `model/ensor.va` with OpenVAF. The
bench model of `signoff/ensor.toml` (`scripts/model.tcl`) fits it at each
corner from runs of the drawn blocks there and holds it to the transistors.
`make cosim` builds the counter RTL into a Verilator library for ngspice's
d_cosim, which the function bench and the counter bench (`counter_bench`,
the counter around the model, `scripts/counter_bench.tcl`) load.

`make datasheet` runs the model bench at tt, sweeps the model over 0 to
0.7 mA of sensed current (`make model-records`), writes the datasheet's
tables from the last `signoff run signoff/ensor.toml` in
`build/signoff/ensor` (`RUN="..."` names that run in them), and redraws the
plots (`make plots MODEL=1`).

`make flow` takes the counter through the kit's stock OpenROAD flow
(`flow/config.mk` and `flow/ensor_counter.sdc`) into `build/flow`, then
prints the setup and hold slack at the slow and fast Liberty corners and the
detailed router's violation count. The bench flow of `signoff/ensor.toml`
runs the same script.

The runs that are too long for CI are make targets, and their results are
recorded in `doc/runs.rst`.

| Target | Run |
|---|---|
| `make -k crossings` | each block's shortest bench at the crossings of the ranges (`crossings-core` and the others one block each) |
| `make ratings` | whole circuit in counting mode at ff and 3.6 V, every device's largest terminal voltages against 3.3 V |
| `make overrange` | a resistive leak and a stuck-on sink on vdds at the 2.7 V corners and tt, judged on vref and count as a tester does |
| `make overrange-sink` | an ideal sink above full scale, and a 1 kohm short on vdds |
| `make startup-offset` | start-up with 3 mV of either sign on the OTA input |
| `make drop-hot` | mirror drop at ff, 125 C and 2.7 V |
| `make integrator-rate` | integrator alone: period, dead time and hold-off |
| `make runs` | all of the above |
| `make layout`, `make pictures` | GDS of the drawn blocks, and their pictures |
| `make plots` | datasheet plots in `doc/img` from bench runs at the sign-off corners (`MODEL=1` adds the model's rate sweep) |
| `make model-records` | the model's pulse rate over 0 to 0.7 mA of sensed current, fitted at tt, into `build/model/rate_sweep.dat` |
| `make datasheet` | tables of `doc/datasheet.rst` from the last sign-off run, the model records and the plots |
| `make nodesets` | operating-point guesses for the DC and AC benches, regenerated after a circuit change |

## 4 Tools

The project needs the tools below. `.ci/run` installs the Debian packages
itself and checks that the others are on the machine.

| Tool | Use |
|---|---|
| IHP SG13G2 PDK 0.3.0, under `$PDK_ROOT` | devices, models, xschem symbols |
| ngspice 45 | every bench, with d_cosim for the counter |
| xschem | netlists of the leaf schematics |
| Magic 8.3 | layout scripts, extraction inside signoff |
| KLayout 0.30 | DRC inside signoff, and the layout pictures |
| Verilator 5 and g++ | the counter inside d_cosim, built by ngspice's vlnggen script (`make cosim`) |
| Icarus Verilog 13 | the counter reset test |
| OpenVAF | the Verilog-A model, compiled for ngspice (`make model`) |
| Tcl 8.6 with tcllib (Debian `tcl`, `tcllib`) | build scripts and measurements |
| GNU make (Debian `make`) | targets |
| gnuplot (Debian `gnuplot-nox`) | datasheet plots of `make plots`, which CI does not run |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the counter's stock flow |
| Python 3 with PyYAML, GNU time (Debian `python3-yaml`, `time`) | inside the stock flow |
| signoff | the sign-off of every row and check |

signoff is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.
