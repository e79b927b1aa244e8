.. ============================================================================
.. datasheet.rst  ENSOR datasheet
.. ============================================================================

===============
ENSOR Datasheet
===============

1 Description
=============

ENSOR is a 0.6 V sub-bandgap current-mode reference with built-in IDDQ
sensing, on IHP SG13G2. It holds its output within 60 ppm/C from -40 to
125 C on a 2.7 to 3.6 V supply, and it feeds the bias generator of a
low-power radio transceiver.

A Banba core with npn13G2 diodes and rppd resistors sets the output, closed
by a two-stage Miller OTA and started by its own start-up circuit. These
three blocks draw their supply from the sensed rail vdds. A regulated-cascode
mirror between vdd and vdds passes their current and copies it by 1:50 onto
a MIM integrator. A comparator against the output resets the integrator and
emits one pulse per reset, about 1 MHz at 80 uA sensed. A synthesised
counter on the 1.2 V domain counts the pulses over a window of test-clock
cycles and compares the count with limits on its pins, so a production
tester reads the supply current of the reference as a number.

.. code-block:: text

    vdd ──► ensor_mirror ─────────────► vdds ──┬──► ensor_core ◄──► ensor_ota
                │ iout = I(vdds) / 50           ├──► ensor_startup
                ▼                  vref ◄───────┘
         ensor_integrator ◄──────────┘
                │ pulse
                ▼
         ensor_counter ◄── clk, rst_n, start, win_sel, lim_lo, lim_hi
                └──► count, done, pass, over
    vdda ──► regulation amplifier, integrator, comparator
    sense_en ──► integrator (counting or mission mode)

The five analog blocks use the kit's sg13_hv MOS. The core, OTA, start-up and
mirror are drawn, and every figure below marked extracted comes from their
extracted layouts (capacitance only) with the integrator as its schematic.

2 Pins
======

The analog top cell ``ensor`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 54

   * - Pin
     - Direction
     - Range
     - Use
   * - vdd
     - supply
     - 2.7 to 3.6 V
     - sensed supply, through the mirror
   * - vdda
     - supply
     - 2.7 to 3.6 V
     - sensor supply, tied to vdd on chip, a pin of its own for test
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - pulse output stage and counter
   * - vss
     - ground
     - 0 V
     -
   * - vref
     - output
     - 0.6 V
     - reference output, gate loads only (1 pF in every bench)
   * - vdds
     - inout
     - vdd - 0.25 V or more
     - sensed rail, for a bench sink and later loads; no load during
       power-up: a load present through the supply ramp delays the start-up
       beyond 20 us at ss
   * - pulse
     - output
     - vddd levels
     - one pulse per integrator reset, low in mission mode
   * - sense_en
     - input
     - vddd levels
     - high for counting mode, low for mission mode

In counting mode the integrator and comparator run and ``pulse`` follows the
sensed current. In mission mode the sensor is parked: the integrator is
held in reset, the comparator, the hold-off and their bias are off and
``pulse`` is low, while the mirror stays in the supply path. A tester
raises ``sense_en`` before it counts. After power-up the pulses begin only
once the mirror's copy has started, later than the start-up of vref, so a
tester opens a window only after the first pulse. The first pulse follows
one full integration from the reset level when ``sense_en`` rises on a part
whose copy is already running.

The counter ``ensor_counter`` has the ports below. It resets asynchronously
and releases synchronously, and the pulse input is asynchronous.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Port
     - Direction
     - Width
     - Use
   * - clk
     - input
     - 1
     - test clock, 4 to 20 MHz
   * - rst_n
     - input
     - 1
     - reset, active low
   * - start
     - input
     - 1
     - a rising edge starts a window
   * - win_sel
     - input
     - 2
     - window of 2^(11 + win_sel) clock cycles
   * - pulse
     - input
     - 1
     - pulses of ENSOR
   * - lim_lo, lim_hi
     - input
     - 12 each
     - pass limits, inclusive
   * - count
     - output
     - 12
     - count of the last window, held, saturating at 4095
   * - done
     - output
     - 1
     - count valid
   * - pass
     - output
     - 1
     - count within the limits and above zero, valid with done
   * - over
     - output
     - 1
     - the count saturated

3 Absolute Ratings
==================

The supplies below are the specification's ranges. The kit rates its hv MOS
at 3.3 V between any two terminals. ``make ratings`` (the whole circuit on
the schematics of its five blocks, at ff, 125 C and 3.6 V and at ss, -40 C
and 2.7 V, run of 2026-12-24, ``doc/runs.rst`` section 3) finds 5 devices above that rating
at the 3.6 V end and none at 2.7 V: the mirror's copy cascode MK, its clamp
MCL (3.42 V gate to drain during start-up), and the start-up's MCL, MR and
MS3 (3.42 V drain to source once released). The list comes from counting
mode. Parked, the mirror's MK and the integrator's MEB1 stay above the
rating for as long as the part is parked, and MK also returns above it at
every reset while counting. The case stands in ``signoff/pending``. No
node goes more than 0.20 V beyond its rails in that run, and the row
``excursion`` holds every node within 0.3 V
of its rails over power-up, both modes and both mode changes.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Rating
     - Note
   * - vdd, vdda to vss
     - 3.6 V
     - devices above 3.3 V at 3.6 V, parked and while counting, see above
   * - vddd to vss
     - 1.32 V
     - the specification's maximum
   * - Junction temperature
     - -40 to 125 C
     - the range of every bench
   * - Sensed current
     - 0.7 mA
     - ``make overrange``: above about 0.25 mA (ss) to 0.4 mA (tt) the
       rail lockout stops the pulses

4 Electrical Characteristics
============================

The table of this section is generated by ``scripts/datasheet.tcl`` from
the ``spec/values.csv`` of a ``signoff run signoff/ensor.toml``, and names
that run. Each row holds at the three sign-off corners: tt at 3.3 V and 27 C, ss
at 2.7 V and -40 C with wcs passives and bipolars, and ff at 3.6 V and
125 C with bcs ones. Min and max are over the corners and the mismatch
samples that the row runs, and the typical value is the tt corner's (the
median of its samples). Extracted means that the core, OTA, start-up and
mirror are their extracted layouts and the integrator is its schematic;
model means the Verilog-A model of section 7 against those transistors.
signoff's own table labels all of these figures schematic.

The table below comes from the CI run of commit ba0d90d on 2026-12-23.

.. include:: datasheet_values.rst

The counter's layout from the kit's stock OpenROAD flow has the figures
below, from the bench ``flow`` of the same run, at the 20 MHz test clock
with a 5% derate.

.. include:: datasheet_flow.rst

The table was made before the start-up of design note 2.8, the Schmitt
reset path and the mission mode, and was not made again. The rows below
come from ``signoff sim signoff/ensor.toml`` runs of 2026-12-24 on the
circuits of commit a9a0b77, with the same extracted blocks and integrator
schematic, and hold at the three sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Quantity (bench)
     - Limit
     - tt
     - ss
     - ff
   * - Supply current in mission mode (mode)
     - 40 uA
     - 23.6 uA
     - 21.4 uA
     - 26.1 uA
   * - vref ripple in mission mode, peak to peak (mode)
     - 1 mV
     - 0.13 mV
     - 0.19 mV
     - 0.14 mV
   * - Pulses in mission mode, from power-up (mode)
     - 0
     - 0
     - 0
     - 0
   * - vref step at a mode change (mode)
     - 6 mV
     - 1.20 mV
     - 0.91 mV
     - 1.58 mV
   * - First pulse after sense_en rises (mode)
     - 
     - 2.71 us
     - 2.96 us
     - 2.50 us
   * - Largest node excursion beyond its rails (mode)
     - 0.3 V
     - 0.18 V
     - 0.19 V
     - 0.20 V
   * - Hysteresis of the comparator path at iin (hysteresis)
     - 50 mV at least
     - 126 mV
     - 172 mV
     - 100 mV
   * - Pulses from the DC point, no sink / 67 uA (dcstart)
     - 3 at least
     - 7 / 32
     - 6 / 27
     - 8 / 36
   * - Start-up released, det after every start-up (startup, 10 samples at -40 and 125 C)
     - 0.05 to 0.4 V
     - 0.14 to 0.17 V over all
     - 
     - 

5 Count Transfer
================

The pulse rate is the copy current over the integrator charge per pulse,
less the dead time of each reset:

.. code-block:: text

    rate = 1 / (50 C (vref - x_reset) / I + t_dead)

With C of 2.67 pF and vref of 0.6 V the design gain is 12.48 kHz/uA, so a
window of 2048 cycles at 4 MHz (512 us) gives 6.39 counts per uA of sensed
current. The quiescent current of the core, OTA and start-up (about 17 uA)
is sensed as well. Above about 0.1 mA the hold-off caps the rate at 1.2 to
1.3 MHz, and the count then stays near its cap until the rail lockout stops
the pulses.

The count error of reading over the quiescent current to 80 uA, untrimmed,
stays within 15% at every corner and mismatch sample (row count). The corner
ends alone span about 21.6% of reading, most of it the MIM's spread in the
kit's bcs and wcs sections, so the error is a gain error that one trim at
test removes.

.. figure:: img/plot_rate.png
   :width: 90%

   Pulse rate against sensed current: the count bench at tt (extracted,
   ``make plots``) and the model over 0 to 0.7 mA (``make model-records``).
   The model has no rail lockout.

A defect on the sensed rail is read from vref and the count together. A
small leak or stuck-on sink drives the count to its cap, a larger one pulls
vdds down until the rail lockout holds ``pulse`` low, and beyond that vref
collapses. No resistive leak from 40 kohm to 500 ohm and no stuck-on sink
from 0.1 to 0.4 mA leaves vref within 3% and the count within 15% of the
healthy part at ss and ff at 2.7 V or at tt, without mismatch (``make overrange``,
``doc/runs.rst`` section 4, runs of 2026-12-24 with the integrator's
schematic and the other blocks extracted).

.. figure:: img/plot_overrange.png
   :width: 90%

   Rate and vref against a defect on vdds, offsets from the healthy part at
   each 2.7 V corner, with the tester's 15% and 3% bands dashed.

6 Typical Curves
================

The curves below come from ``make plots``, which runs the benches through
``signoff sim`` on the extracted blocks and plots them with gnuplot. They
were drawn on 2026-12-23 from commit a622032, and ``make plots MODEL=1``
on commit 76ad646 drew them again unchanged. The sense-gate diode of the
mirror was widened afterwards (design note 3.4), and the plots were not
drawn again with it.

.. figure:: img/plot_tc.png
   :width: 90%

   Output against temperature at the three sign-off corners (bench tc).

.. figure:: img/plot_psrr.png
   :width: 90%

   Power-supply rejection against frequency at tt (bench psrr).

.. figure:: img/plot_startup.png
   :width: 90%

   Start-up after a 10 us supply ramp, vdds unloaded, at tt, -40 and 125 C
   (bench startup).

7 Model
=======

``model/ensor.va`` is a Verilog-A model of ENSOR with the same pins as the
top cell, compiled by OpenVAF (``make model``). Its output follows the Banba
core's equations: the PTAT term from the Q2 to Q1 unit ratio over R1, the
CTAT term from Q1's diode voltage over R2, the OTA's offset between the
legs, and the output leg's ratio into R3, with the unit counts of the drawn
core. Its pulse train comes from continuous equations, since OpenVAF gives
wrong results for events: the copy current charges an integrator, a smooth
Schmitt trigger resets it, and a ramp that each reset discharges sets the
hold-off. The sensed current is the quiescent current plus whatever the vdds
pin sources, through a resistance that stands in for the sense device.

The bench ``model`` fits the model at each corner from runs of the drawn
blocks at that corner, so a change of a block is seen by the next run. The
npn13G2 unit at two currents and one rppd unit give the diode law and the
resistor's temperature curve at -40, 42.5 and 125 C, and the whole reference
gives the OTA's offset and the leg ratio at those temperatures. The
integrator alone at three copy currents gives the ramp slope, the reset
level, the dead time and the hold-off, and the mirror alone gives the copy
ratio and the sense resistance at 80 uA. The bench then sweeps the model
from -40 to 125 C against the transistors' output, and runs the count bench
on the model and on the transistors. The figures of the run named in
section 4 are below.

.. include:: datasheet_model.rst

The model does not cover start-up, the rail lockout above full scale, the
current of vdda, noise or mismatch. Its default parameters are the typical
corner's.

8 Layout
========

The drawn blocks have the areas below (bounding boxes), each checked by DRC
and LVS in its own configuration.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Block
     - Area
     - Matching
   * - ensor_core
     - 33229 um2
     - 9 x 8 common-centroid npn13G2 array, interleaved unit resistors,
       leg PMOS row with dummies
   * - ensor_ota
     - 12588 um2
     - common-centroid input pair and loads, end dummies
   * - ensor_startup
     - 2072 um2
     - replica npn at the edge next to the core
   * - ensor_mirror
     - 26086 um2
     - 50 sense units and the copy unit in one array, copy at the centre

.. figure:: img/ensor_core.png
   :width: 60%

   ensor_core.

.. figure:: img/ensor_mirror.png
   :width: 60%

   ensor_mirror.

.. figure:: img/ensor_ota.png
   :width: 45%

   ensor_ota.

.. figure:: img/ensor_startup.png
   :width: 30%

   ensor_startup.

9 Open Items
============

Every row of the specification is met at the three sign-off corners, on the
extracted blocks, in the run of section 4. The cases still open from the
runs outside CI and from the design reviews are listed with their reasons
and best figures in ``signoff/pending``. The ones that a user can meet are
the devices above their rating at 3.6 V, parked and while counting
(section 3), and one extra pulse when the rail lockout releases, measured
before the Schmitt reset path and not again.
