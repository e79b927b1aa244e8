.. ============================================================================
.. runs.rst  Recorded runs outside CI
.. ============================================================================

===================
ENSOR Recorded Runs
===================

1 Runs
======

The runs below are too long or too wide for CI, or record a design-review
case once. Each is a make target, and its figures go here with the date,
the commit and the netlists it simulated. Failures stay in the tables, and
every case still open stands in ``signoff/pending``. A run through
``signoff/ensor.toml`` (the count, overrange and short runs) simulates the
core, OTA, start-up and mirror from their extracted layouts. A run through
a block's own configuration (``signoff/ensor_core.toml`` and the others,
and the ``runs/crossings_*.toml`` that include them) simulated that block
extracted and the blocks that close its loop from their schematics until
commit 9e1a72d, and from their extracted layouts since. The integrator is
always its schematic.

Sections 3, 8, 11 and 12 and the last tables of section 2 were made
again on 2026-12-24 with the ratio start-up, the Schmitt reset path and the
mission mode (circuits of commit a9a0b77); each says so. Otherwise, every
run of sections 2 to 6 was made on 2026-12-23 from commit 54471df,
whose circuits are those of commit d5fb19f, and the run of section 8 the
same day from commit 350bfed with the same circuits. The count runs of section 7
were made the same day with the circuits of commit d5fb19f.

2 Crossings
===========

``make crossings`` runs each block's shortest bench at the crossings of the
specification's ranges. The corners are in ``runs/corners.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Bench (limit)
     - ss, -40 C, 3.6 V
     - ss, 125 C, 2.7 V
     - ff, -40 C, 3.6 V
     - ff, 125 C, 2.7 V
     - ss, -40 C, 2.7 V, bcs
     - ff, 125 C, 3.6 V, wcs
   * - Core tc, ppm/C (60)
     - 19.1
     - 18.3
     - 13.6
     - 14.4
     - 14.5
     - 18.6
   * - OTA phase margin, deg (45)
     - 72.1
     - 62.0
     - 63.5
     - 56.2
     - 64.1
     - 61.8
   * - Start-up at -40 C, us (20)
     - 16.5
     - 16.6
     - 12.0
     - 13.2
     - 14.3
     - **no settling**
   * - Start-up at 125 C, us (20)
     - 16.2
     - 18.5
     - 12.0
     - 13.7
     - 15.5
     - 14.8
   * - Mirror drop at 80 uA, V (0.25), MG 1 um
     - 0.086
     - **0.281**
     - 0.073
     - 0.198
     - 0.186
     - 0.114
   * - Mirror drop at 80 uA, V (0.25), MG 1.5 um
     - 0.083
     - 0.242
     - 0.071
     - 0.180
     - 0.163
     - 0.110
   * - Count error, % (15), no mismatch
     - -12.1
     - -12.5
     - +10.1
     - +10.4
     - +10.5
     - -13.1

The core row has the core extracted with the OTA and start-up as
schematics, the OTA and start-up rows have their own block extracted with
the others as schematics, the mirror row runs the extracted mirror alone,
and the count row runs the whole circuit with the four drawn blocks
extracted. The start-up bench runs at both temperature ends at each corner,
so the last corner also runs ff transistors with wcs passives at -40 C. There the
output ran a limit cycle between 0.49 and 0.65 V to the end of the run
(design note 2.7). The whole circuit's startup bench, with the four drawn
blocks extracted, settled there in 19.3 us (``signoff sim
runs/crossings_integrator.toml startup --at temp=-40``, the same day and
commit). The drop at ss, 125 C and 2.7 V missed its limit with the 1 um
sense-gate diode. With the 1.5 um diode now drawn (design note 3.4) the
crossing run of 2026-12-23 on the drawn mirror gives the last row of the
table, and every drop is met. The start-up case is listed in
``signoff/pending``.

The start-up row was run again on 2026-12-23 from commit 9e1a72d, with the
core and OTA now extracted as well (``make companions``), over the same six
corners in the order of the table: 16.5, 16.4, 12.6, 13.3 and 14.3 us and
again no settling at -40 C, and 16.2, 18.5, 11.9, 13.6, 15.4 and 14.7 us at
125 C. The other rows were not run again.

The count row was run again on 2026-12-24 with the Schmitt reset path and
the ratio start-up (circuits of commit a9a0b77, ``signoff sim
runs/crossings_integrator.toml count --samples 0`` over the six corners,
as ``make crossings-integrator`` runs it), in the order of the table:
-10.8, -11.2, +11.0, +11.9, +11.2 and -11.4%. The run at ss, -40 C, 2.7 V
with bcs passives stopped at 64 us with "timestep too small" in a Q1 unit
(design note 5.12); its ``run.sp`` run again by hand with steps of at most
5 ns instead of 10 ns reached the end and gives the +11.2%. The core, OTA and mirror rows were not
run again, as those circuits have not changed since.

The start-up of design note 2.8, which releases on a ratio of the core's
own currents, was run on 2026-12-24 on commit 14baac7 (circuits of commit
900232a) with ``make crossings-startup`` and ``make crossings-startup-cold``
(``runs/crossings_startup_cold.toml``, ff, -40 C and 3.6 V with typ and wcs
passives). Start-up, core and OTA are extracted. Each corner ran at both
temperature ends without mismatch, and 10 mismatch samples ran at the
corner's own temperature. The table gives the nominal figure, then the
range over the samples in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Release margin (3)
     - Start-up, us (20)
     - Start-up, us, other end
   * - ss, -40 C, 3.6 V
     - 5.31 (4.90 to 5.75)
     - 11.7 (11.6 to 11.9)
     - 14.5 at 125 C
   * - ss, 125 C, 2.7 V
     - 10.42 (9.87 to 11.45)
     - 16.0 (15.6 to 16.3)
     - 13.8 at -40 C
   * - ff, -40 C, 3.6 V, bcs
     - 5.29 (4.89 to 5.74)
     - 9.2 (9.2 to 9.3)
     - 10.3 at 125 C
   * - ff, -40 C, 3.6 V, typ
     - 5.21 (4.81 to 5.65)
     - 9.9 (9.8 to 10.1)
     - not run
   * - ff, -40 C, 3.6 V, wcs
     - 5.12 (4.72 to 5.55)
     - 10.8 (10.7 to 11.0)
     - not run
   * - ff, 125 C, 2.7 V
     - 10.53 (9.98 to 11.57)
     - 11.4 (11.3 to 11.7)
     - 11.3 at -40 C
   * - ss, -40 C, 2.7 V, bcs
     - 5.80 (5.37 to 6.28)
     - 12.3 (12.2 to 12.4)
     - 12.6 at 125 C
   * - ff, 125 C, 3.6 V, wcs
     - 9.66 (9.13 to 10.60)
     - 13.3 (13.1 to 13.7)
     - 10.8 at -40 C

Every case settles, the limit cycle at ff, -40 C is gone, and the smallest
margin is 4.72, in a wcs sample at ff, -40 C and 3.6 V. The margin at the
other temperature end of each corner is 5.12 to 5.71 when cold and 9.89 to
10.65 when hot, without mismatch. The final output lies within 3.5% of
0.6 V in every run. The case is no longer listed in ``signoff/pending``.

3 Device ratings and node excursions
====================================

``make ratings`` runs the whole circuit on the schematics of its five
blocks through the supply ramp, start-up, quiescent counting and a step to
80 uA sensed, lists every hv MOS whose gate-source, gate-drain or
drain-source voltage exceeds 3.3 V, and prints every node's largest
excursion beyond its rails: below vss, above the supply pin whose well it
sits in (vdd, vdda, vdds or vddd), and apart from those, a diffusion above
an inner well such as vlg. The run of 2026-12-24 on commit a9a0b77, at
ff, 125 C, 3.6 V and at ss, -40 C, 2.7 V, finds five devices above the
rating at ff and none at ss. On 2026-12-23, with CPF in the integrator,
the list held fourteen and ``out2`` went to -0.72 V. The run holds the part
in counting mode. Parked, the mirror's MK and the integrator's MEB1 stay
above the rating for as long as the part is parked, and MK also returns
above it at every reset while counting. No run of this record parks the
part, so MEB1, which is not in the run's list, has its row in words and
without figures.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Devices at ff, 3.6 V
     - Vgs, V
     - Vgd, V
     - Vds, V
     - When
   * - Mirror MK (copy cascode)
     - 1.65
     - 3.21
     - 3.59
     - parked, and at every reset while counting
   * - Integrator MEB1
     - 
     - above 3.3
     - above 3.3
     - parked
   * - Mirror MCL
     - 2.99
     - 3.42
     - 1.37
     - during start-up only
   * - Start-up MCL, MR, MS3
     - up to 1.08
     - up to 2.90
     - 3.42
     - once released, vdds less ``det`` at its clamp level

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Below vss
     - Above its supply
     - Above an inner well
     - ngspice analysis
   * - ff, 125 C, 3.6 V
     - 0.175 V (``pulseb``)
     - 0.201 V (``pulseb`` above vddd)
     - 0.431 V (``h`` above vlg, at the step to 80 uA)
     - 181 s
   * - ss, -40 C, 2.7 V
     - 0.183 V (``g1``)
     - 0.137 V (``pulseb``)
     - 0.296 V (the OTA's ``f1``)
     - 153 s

No node leaves its rails by more than 0.3 V. ``h`` rises 0.43 V above
vlg at ff when vlg steps down with the sink and CH holds ``h``, so the drain
junctions of MHC4 and MFH conduct into the vlg well for a moment; that well
is an inner node, not a rail, and the case is reported here only. The
largest gate-bulk voltage is 3.62 V, on the integrator's M3 during start-up
(gate low, body on vdda), which the list above does not count.

4 Defects on the sensed rail
============================

``make overrange`` puts a physical defect on vdds from power-up and reads
the part as a production tester does, on vref and the pulse rate together
(``benches/overrange.sp``, judged by ``scripts/overrange.tcl``). Two defects
are swept in 20 logarithmic steps each: a resistive leak to ground from
40 kohm to 500 ohm, and a stuck-on transistor, a sink whose current
saturates at 0.1 to 0.4 mA and falls to zero with vdds as a MOS sink's
does. Neither can pull vdds below ground. The corners are the three at
2.7 V (ss at -40 and 125 C, ff at 125 C) and tt, 27 C, 3.3 V. vref is
averaged and the rate taken from the periods over 30 to 60 us. A part
escapes when vref lies within 3% and the rate within 15% of the healthy
part at the same corner.

The run of 2026-12-24 simulated the core, OTA, start-up and mirror from
their extracted layouts and the integrator from its schematic (circuits of
commit 835a0de), 164 runs. Eleven runs at ss, -40 C stopped with
"timestep too small" in a Q1 unit of the core, as the cold ramp does
(section 12). Ten of them were run again by hand from the same deck with
steps of at most 5 ns, and one (0.24 mA stuck-on) with backward Euler; the
table marks them.

The healthy parts read 0.6004 V and 186.4 kHz at ss, -40 C, 0.6014 V and
190.1 kHz at ss, 125 C, 0.5952 V and 280.6 kHz at ff, 125 C, and 0.5985 V
and 227.2 kHz at tt. The table gives the range of each defect over which
the part reads in each way.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Defect
     - ss, -40 C, 2.7 V
     - ss, 125 C, 2.7 V
     - ff, 125 C, 2.7 V
     - tt, 27 C, 3.3 V
   * - Leak, rate at the cap (0.86 to 1.82 MHz)
     - 40 to 12.6 kohm (40 to 20 kohm at 5 ns)
     - 40 to 15.9 kohm
     - 40 to 10 kohm
     - 40 to 6.32 kohm
   * - Leak, no pulse, vref good
     - 10 kohm
     - 12.6 and 10 kohm
     - 7.96 and 6.32 kohm
     - 5.02 to 3.16 kohm
   * - Leak, vref more than 3% off
     - 7.96 kohm to 500 ohm
     - 7.96 kohm to 500 ohm
     - 5.02 kohm to 500 ohm
     - 2.51 kohm to 500 ohm
   * - Stuck-on, rate at the cap
     - 0.1 to 0.155 mA (0.108, 0.116, 0.144 and 0.155 mA at 5 ns)
     - 0.1 to 0.134 mA
     - 0.1 to 0.193 mA
     - 0.1 to 0.4 mA
   * - Stuck-on, vref more than 3% off
     - 0.167 to 0.4 mA (0.258 and 0.278 mA at 5 ns, 0.24 mA by backward Euler)
     - 0.144 to 0.4 mA
     - 0.207 to 0.4 mA
     - none
   * - Escapes
     - none
     - none
     - none
     - none

No step escapes at any corner. Mismatch was not simulated. A small leak or stuck-on sink adds its
current to the sensed one and drives the rate to the cap. A larger one
pulls vdds down until the lockout holds the pulse low while vref is still
good, and beyond that the core loses its supply and vref collapses. The
rate never passes through the healthy band with vref within 3%. The one
reading inside the rate band, the stuck-on sink at 0.24 mA at ss, -40 C
(168.5 kHz, 9.6% slow), has vref at 0.151 V and vdds at 0.61 V, so the
vref check catches it. The ideal
sink of section 4.1 read inside the band only with vdds at -0.12 V and
vref at 0.118 V, which the tester's vref check flags, and which no defect
above can produce. ``plot/overrange.gp`` draws both offsets against the
defect at the 2.7 V corners (``doc/img/plot_overrange.png``).

4.1 Ideal sink above full scale
-------------------------------


``make overrange-sink`` runs the count bench with an ideal current sink on
vdds at 0.2, 0.4 and 0.7 mA, and a 1 kohm short on vdds. The ideal sink can
pull vdds below ground, which no defect can, so this record shows the
sensor past full scale, not a defect as a tester meets it. Extra sink values were run with the
same bench to find where the rate falls. The rate is read from 70 to 80 us.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Sink
     - tt, 27 C, 3.3 V
     - ss, -40 C, 2.7 V
     - ff, 125 C, 3.6 V
   * - 0.1 mA
     - not run
     - 0.94 MHz
     - not run
   * - 0.15 mA
     - not run
     - no pulse, ``vref`` at 0.48 V
     - not run
   * - 0.2 mA
     - 1.26 MHz
     - 0.66 MHz
     - 1.81 MHz
   * - 0.21 mA
     - not run
     - 0.84 MHz
     - not run
   * - 0.22 and 0.23 mA
     - not run
     - 2 pulses (0.2 MHz)
     - not run
   * - 0.24 mA
     - not run
     - 1 pulse (0.1 MHz)
     - not run
   * - 0.25 to 0.35 mA
     - 1.26 MHz
     - no pulse
     - not run
   * - 0.4 and 0.7 mA
     - no pulse
     - no pulse
     - no pulse
   * - 1 kohm on vdds
     - no pulse (vdds 0.71 V)
     - no pulse (vdds 0.35 V)
     - no pulse (vdds 0.87 V)

The points at 0.1 and 0.15 mA were run on 2026-12-23 with the same bench
(``signoff sim signoff/ensor.toml count --samples 0 --corner ss_m40C_2v7
--at sink=...``). Above the lockout no pulse reaches the counter, and a
count of zero never passes. At ss the reference collapses from about
0.15 mA, the rate is erratic up to 0.21 mA, and it falls through the
healthy quiescent rate (0.18 MHz) between 0.22 and 0.24 mA before the
lockout, so on the rate alone a part in that band could read as a good
one (design note 4.14). These figures are from the 1 um sense-gate diode. With the 1.5 um
diode now drawn, the same bench at ss on commit 3d39370 gives 0.94 MHz at
0.1 and 0.15 mA, 0.39 MHz at 0.2 mA and 0.54 MHz at 0.22 mA with ``vref``
collapsed (0.6 to 0.7 V of ripple), 2 pulses (0.2 MHz) at 0.24 mA and no
pulse at 0.26 mA (12 min wall, two cores). The band starts later but
remains on the rate alone. This record did not read vref at every
point, and section 4 gives the defects as a tester meets them.

5 Start-up with a forced offset
===============================

``make startup-offset`` runs the extracted start-up with the core and OTA
as schematics, with 3 mV in
series with the OTA's ``va`` input, of either sign, at the three sign-off
corners and both temperature ends. Every one of the 12 runs settles within
20 us (worst 18.7 us at ss and 125 C with +3 mV), and the final output lies
within 3.6% of 0.6 V (worst at ff and 125 C with +3 mV). No run stays in
the false state near 0.25 V.

6 Drop at ff, hot, low supply
=============================

``make drop-hot`` runs the drawn mirror at ff, 125 C and 2.7 V. With the
1 um sense-gate diode it dropped 0.198 V at 80 uA against 0.25 V, with the
copy ratio at 0.0200. The
crossing run of section 2 found ss at 125 C and 2.7 V weaker still. With
the sense-gate diode MG at 2 um (design note 3.4, not kept), the crossing
run of 2026-12-23 gave 0.081, 0.224, 0.070, 0.171, 0.153 and 0.107 V over the six
corners of section 2 in their order, and with the 1.5 um diode now drawn it
gives the last row of the table in section 2.

7 Count over mismatch
=====================

The count row was run with ``signoff sim`` at ss and ff with its ten
fixed-seed samples, after the feedback MIM CPF went to 96 fF. Each error is
the larger of the quiescent point and the 80 uA point.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Nominal
     - Ten samples
   * - ss, -40 C, 2.7 V
     - -11.8% (at 80 uA)
     - -10.8 to -14.6% (sample 10, at 80 uA)
   * - ff, 125 C, 3.6 V
     - +9.8% (quiescent)
     - +6.7 to +14.9% (sample 10, quiescent)

The corner ends alone span about 21.6%, most of it the MIM's +/-10% in the
bcs and wcs sections. Sample 10 is the worst at both ends, and the gain is
centred within 0.2% between them, so the row was met with about 0.1 and
0.4% to spare. With MG at 2 um (design note 3.4, not kept) the same runs gave +7.06
to +14.77% at ff and -11.01 to -14.59% at ss, sample 10 again the worst,
with the nominal errors unchanged. With MG at 1.5 um, as now drawn, the CI
run of commit ba0d90d gave +6.06 to +13.38% at ff and -10.94 to -14.59% at
ss, again with sample 10 the worst and the nominal errors unchanged (+9.77%
and -11.83%), so the row is met with 1.6 and 0.4% to spare.

8 Integrator alone
==================

``make integrator-rate`` runs the integrator's schematic alone, fed by an
ideal copy current, with vth at 0.6 V behind the core's R3 and output
capacitance, at the three sign-off corners. The dead time is the period
less the ramp from the reset level to vth at the measured slope, so no MIM
value is assumed. The hold-off runs from each pulse edge to the rise of
``en``. Each figure is a mean over 6 to 50 steady periods. The run below was
made on 2026-12-24 with the Schmitt reset path of design note 4.15 (circuits
of commit a9a0b77).

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 16 18

   * - Corner
     - Copy
     - Period, ns
     - Dead time, ns
     - Hold-off, ns
     - Largest h, V
   * - tt, 27 C, 3.3 V
     - 1.6 uA
     - 1022.1
     - 22.8
     - 791.5
     - 0.86
   * - tt, 27 C, 3.3 V
     - 0.24 uA
     - 6691.6
     - 31.0
     - 777.0
     - 2.65
   * - tt, 27 C, 3.3 V
     - 4 uA
     - 791.0
     - capped
     - 789.1
     - 0.67
   * - ss, -40 C, 2.7 V
     - 1.6 uA
     - 1118.9
     - 24.2
     - 985.1
     - 0.84
   * - ss, -40 C, 2.7 V
     - 0.24 uA
     - 7321.1
     - 32.3
     - 968.4
     - 1.92
   * - ss, -40 C, 2.7 V
     - 4 uA
     - 987.0
     - capped
     - 984.6
     - 0.74
   * - ff, 125 C, 3.6 V
     - 1.6 uA
     - 926.7
     - 23.8
     - 588.9
     - 0.87
   * - ff, 125 C, 3.6 V
     - 0.24 uA
     - 6059.6
     - 31.9
     - 570.4
     - 3.14
   * - ff, 125 C, 3.6 V
     - 4 uA
     - 587.5
     - capped
     - 585.4
     - 0.55

At 4 uA the period is the hold-off plus a few ns, so the rate is capped at
1.01 MHz at ss, 1.26 MHz at tt and 1.70 MHz at ff. The dead time at full
scale is 22.8 to 24.2 ns, within the 25 ns budget; the run of 2026-12-23,
with CPF and before the Schmitt path, gave 37 to 40 ns. At the quiescent
copy current the slower ramp makes it 31 to 32 ns (65 to 72 ns before),
about 0.5% of reading. The hold-off node ``h`` reaches 3.14 V at ff, 0.16 V
below the gate rating of MHN.

9 Lockout entry and release
===========================

``make lockout`` runs the whole circuit (four drawn blocks extracted) from
the 10 us supply ramp with a 0.4 mA sink on vdds from 20 to 30 us, past the
lockout at every corner. A pulse that rises while ``en`` is low is one that
the lockout made. The runs of 2026-12-23 on the integrator as it stands
give the figures below. The buffered lockout of design note 4.11 gave zero
in every cell and was not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pulses made by the lockout
     - tt, 27 C, 3.3 V
     - ss, -40 C, 2.7 V
     - ff, 125 C, 3.6 V
   * - At the start-up release
     - 1 (26 ns)
     - 1 (14 ns)
     - 1 (62 ns)
   * - Around the sink
     - 1 (55 ns, at release)
     - 0
     - 2 (91 ns at release, 2.2 us on entry)

The same target run again on commit 3d39370, with the 1.5 um sense-gate
diode of the mirror, gives one pulse at each start-up release and none
around the sink at all three corners (5 min wall, two cores). The widths
were not read in that run.

10 Model over the whole range
=============================

``make model-records`` fits the model at tt with the model bench, then runs
it alone at 19 sink currents. The runs of 2026-12-23 on commit 0752796 and
again on commit 76ad646 gave the same rates, below, and the fit at tt in
the CI run of commit c1ad696 gave the model's default parameters to four
digits. The model has no rail lockout, so above about 0.35 mA at tt it keeps
the capped rate where the circuit gives none (section 4). These figures
come from the model only.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Sensed current, uA
     - Rate, MHz
     - Note
   * - 17.3 (quiescent)
     - 0.215
     -
   * - 37.3
     - 0.458
     -
   * - 62.3
     - 0.757
     -
   * - 80.3
     - 0.969
     - full scale
   * - 97.3
     - 1.167
     -
   * - 117.3 to 700.3
     - 1.274
     - capped by the hold-off

11 Sink step when cold
======================

``make sink-step`` runs the whole circuit, the four drawn blocks extracted
and the integrator from its schematic, through a 10 us supply ramp in
counting mode and a 67 uA sink step at 40 us, to 120 us, at ff, -40 C,
3.6 V with bcs, typ and wcs passives, 10 mismatch samples each (circuits of
commit a9a0b77, 2026-12-24, one ``signoff sim`` a corner). The shift is
vref over 115 to 120 us less vref over 35 to 40 us; the late ripple is
vref's peak to peak over 100 to 120 us; det is read over 119 to 120 us, and
its peak over 40 to 120 us.

.. list-table::
   :header-rows: 1
   :widths: 22 19 19 20 20

   * - Passives
     - vref shift, mV (1)
     - Late ripple, mV
     - det at the end, V
     - det peak after the step, V
   * - bcs
     - -0.020 to +0.002
     - 0.71 to 0.74
     - 0.148 to 0.165
     - 0.165
   * - typ
     - -0.027 to -0.001
     - 0.64 to 0.66
     - 0.142 to 0.159
     - 0.160
   * - wcs
     - -0.038 to -0.002
     - 0.58 to 0.60
     - 0.137 to 0.154
     - 0.155

Sample 8 with bcs passives stopped at 56 us with "timestep too small" in a
Q1 unit (design note 5.12). Its ``run.sp`` was run again by hand with steps
of at most 5 ns instead of 10 ns and reached 120 us: shift -0.014 mV, late
ripple 0.73 mV, det 0.154 V; the bcs row includes it. In every sample vref
returns within 0.04 mV of its value before the step and det stays at its
released level, so no sample keeps the start-up injecting and none runs a
limit cycle; the late ripple is the comparator's kickback while counting
(row ``vref_ripple``). On 2026-12-23, with the start-up of design note 2.7,
one bcs sample of ten kept det at 1.44 V and the step started a 23 mV
oscillation of vref. Each run took about 13 to 15 minutes of CPU time.

12 Supply ramp of 1 ms
======================

``make ramp`` runs the whole circuit, drawn blocks extracted, from a 1 ms
ramp of vdd, vdda and vddd in counting mode to 1.04 ms, at ss, -40 C,
2.7 V and at ff, -40 C, 3.6 V (circuits of commit a9a0b77, 2026-12-24).
With steps of at most 50 ns both runs stopped with "timestep too small" in
a Q1 unit, at 0.511 ms (ff) and 0.947 ms (ss), and the bench now takes
20 ns (design note 5.12). The table gives the runs of the bench's
``run.sp`` with the step changed by hand.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Corner
     - Steps
     - vref within 1% from
     - Pulses, 1.0 to 1.04 ms
     - vref, 1.03 to 1.04 ms
   * - ff, -40 C, 3.6 V
     - 10 ns
     - 532 us (vdd 1.91 V)
     - 11
     - 0.5967 V, det 0.158 V
   * - ff, -40 C, 3.6 V
     - 20 ns
     - 532 us
     - 11
     - 0.5967 V
   * - ss, -40 C, 2.7 V
     - 20 ns
     - 768 us (vdd 2.07 V)
     - stopped at 0.957 ms, 47 pulses from 687 us
     - 0.6008 V at the stop, det 0.145 V
   * - ss, -40 C, 2.7 V
     - 20 ns, backward Euler
     - 768 us (vdd 2.07 V)
     - 8
     - 0.6004 V, det 0.146 V

At ff the reference stays low (vref 0.04 to 0.25 V) while vdds climbs to
1.76 V, and starts near 505 us, when det falls and vref rises to 0.5 V in
a few us. The integrator already pulses from 441 us, every 4.5 us against
the low vref, once vddd passes about 0.58 V; a tester counts only after
the supplies have settled. At ss every Gear or trapezoidal setting tried stopped
between 0.67 and 0.96 ms (design note 5.12); backward Euler reached the end
and the part runs there, but the committed deck does not, so the ss ramp is
listed as ``ramp_ss_cold``. The
10 ns run at ff took 35 minutes.
