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
             │ pulse
             ▼
      ensor_counter ◄── clk, rst_n, start, win_sel, lim_lo, lim_hi
             └──► count, done, pass, over
 vdda ──► regulation amplifier, integrator, comparator
```

The five analog leaf cells are xschem schematics in `xschem/`. The top level
above them is `spice/ensor.spice`, the counter is `rtl/ensor_counter.sv`, and
the benches are plain ngspice decks in `benches/`. The core, OTA, start-up
and mirror are drawn by one Magic Tcl script each in `layout/`, and every
bench of `signoff/ensor.toml` simulates them from their extracted layouts
(capacitance only). The integrator stays a schematic with estimated wire
loads.

The drawn blocks have the areas below, from `signoff run` on their own
configurations (`signoff/ensor_core.toml` and the others), each of which
passes DRC, LVS and extraction.

| Block | Area | Matching | Picture |
|---|---|---|---|
| ensor_core | 33229 um2 | 9 x 8 common-centroid npn13G2 array, interleaved unit resistors, leg PMOS row with dummies | `doc/img/ensor_core.png` |
| ensor_ota | 12588 um2 | common-centroid input pair and loads, end dummies | `doc/img/ensor_ota.png` |
| ensor_startup | 2072 um2 | compact, replica npn at the edge next to the core | `doc/img/ensor_startup.png` |
| ensor_mirror | 26086 um2 | 50 sense units and the copy unit in one array, copy at the centre; common-centroid regulation pair | `doc/img/ensor_mirror.png` |

The pictures are written by `make pictures` (KLayout, `scripts/layout_png.py`)
from the GDS that `make layout` builds.

## 2 Results

Results are filled in from the CI run below.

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

The runs that are too long for CI are make targets, and their results are
recorded in `doc/runs.rst`.

| Target | Run |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges (`crossings-core` and the others one block each) |
| `make ratings` | whole circuit at ff and 3.6 V, every device's largest terminal voltages against 3.3 V |
| `make overrange` | sensed current above full scale, and a 1 kohm short on vdds |
| `make startup-offset` | start-up with 3 mV of either sign on the OTA input |
| `make drop-hot` | mirror drop at ff, 125 C and 2.7 V |
| `make integrator-rate` | integrator alone: period, dead time and hold-off |
| `make runs` | all of the above |
| `make layout`, `make pictures` | GDS of the drawn blocks, and their pictures |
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
| Icarus Verilog 13 | the counter inside d_cosim (ivlng) and the reset test |
| Tcl 8.6 with tcllib (Debian `tcl`, `tcllib`) | build scripts and measurements |
| GNU make (Debian `make`) | targets |
| signoff | the sign-off of every row and check |

signoff is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.
