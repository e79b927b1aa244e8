.. ============================================================================
.. design_notes.rst  Design failures met on ENSOR, with cause and fix
.. ============================================================================

====================
ENSOR Design Notes
====================

1 Counter and co-simulation
===========================

1.1 Extra rising edges through the bridges
------------------------------------------

A first function run counted 56 pulses where 51 were sent, and the window
closed 58 clock cycles early. The adc_bridge had ``in_low`` at 0.4 V and
``in_high`` at 0.8 V, so every edge passed through the unknown state, and
Verilog takes both 0 to x and x to 1 as rising edges. Clock and pulse were
each counted twice on some edges. The bridges now switch at one threshold,
half of vddd.

1.2 Inputs that never change after time zero
--------------------------------------------

A probe with constant inputs read one output bit of a pass-through module as
0 while the input was 1. Values present at time zero did not always reach
the Verilog side through ivlng. Every tester input of the benches is now
derived from the ramped vddd or from a source that moves after time zero, so
that each bit sees an event.

1.3 Asynchronous reset never taken in the reset test
----------------------------------------------------

A first Icarus bench declared ``rst_n`` as 0 at time zero. No falling edge
was ever seen, the toggle register stayed unknown and the count read 0.
The reset test now starts every input unknown and then asserts reset, as a
power-up does.

1.4 Verilator library named after nothing
-----------------------------------------

ngspice's vlnggen names its library after a ``.v`` source only, so with the
counter's ``.sv`` files it wrote a file called ``.so``, and it exits 0 when
Verilator fails. ``scripts/cosim.tcl`` renames the library, and fails on an
error in the build log or a missing library.

1.5 Model run on a second thread
--------------------------------

The counter bench's ngspice ran the OSDI model on a second thread at full
load. The deck now sets one thread before the circuit is read, as signoff's
own runs do.

1.6 Counter bench judged by the counter's own flag
--------------------------------------------------

The bench first derived the expected pass flag from the counter's ``over``
output, so a wrong ``over`` would have passed unseen. It now uses the
saturation that the bench counts from the pulses, and a unit test covers it.

2 Reference
===========

2.1 Operating point lost in the bipolar thermal node
----------------------------------------------------

The first operating points of the core failed at ss and ff with "timestep
too small" on a Q1 unit, and at tt they were found only by the transient
fallback. The npn13G2 subcircuit carries a self-heating network, whose
thermal node stalls the solver at the microampere currents of the core.
At 0.3 uA and 0.7 V a unit dissipates about 0.2 uW, which heats it by well
under 1 mK, so every npn13G2 instance is placed with ``selft=0``.

2.2 Temperature sweeps that drift from the operating point
----------------------------------------------------------

With the transient fallback, operating points taken one temperature at a
time scattered by 3 mV around a smooth curve, and DC temperature sweeps
started from such a point ran parallel to the true curve but offset from it.
The fallback transient had stopped before the 5.8 pF output capacitor and
the Miller capacitor had settled. Three changes made the solutions
repeatable: ``itl1=500`` for more Newton iterations, a fallback transient of
200 us (``optran``), and starting guesses for the main nodes (now
``benches/nodesets_*.spice``, see 5.3). The tc bench now sweeps outward from 27 C from a
Newton solution, which matches separate operating points.

2.3 Slow start-up and a false state
-----------------------------------

The first start-up injected into ``vb`` through a weak follower and settled
25 to 38 us after the ramp start. The OTA output sink of one vbn unit then
had to pull ``vgp`` down through the 2.9 pF Miller capacitor while ``vbn``
itself was still low, so ``vgp`` slewed at a few tens of mV per us. A
second kicker that pulled ``vgp`` to ground made it worse: the legs then
lifted ``va`` above ``vb``, the OTA swung ``vgp`` back to the rail, and the
core relaxed between kick and release with the output near 0.25 V, the
false state of finding 3. That kicker was removed. The injection into
``vb`` and the lift of ``vbn`` were made stronger (2u/1u each) and the OTA
output sink was tripled to 3 uA. A shorter Miller capacitor (1.35 pF) was
tried for speed and gave 28 degrees of margin at ff, so the 2.9 pF
capacitor stays. Start-up is now 14 to 22 us and still misses 20 us at some
corners.

2.4 Start-up stalled when hot
-----------------------------

At ss, 125 C and 2.7 V every start-up sample took 30 to 33 us, and the output
stayed near 0 V for about 10 us after the ramp. The waveforms showed the
cause. When hot the replica QR passes the MS3 current once ``vb`` reaches
about 0.4 V, a level that the start-up's own injection into ``vb`` sets, so
``det`` settles near 1.15 V instead of rising to the rail. ``vbn`` follows
``det`` through MKN and sat 0.22 V below its final value, so every
vbn-biased current (the OTA tail, its output sink and the core's cascode
bias) ran at about a tenth of its value. The OTA then slewed ``vgp`` down at
about 40 mV/us for 11 us. A kicker pulling ``vgp`` down from ``det``, a
second detector and a stronger follower into ``vbn`` were tried; each made
the loop oscillate at -40 C or latch with the bias pumped high. The fix
copies the injection current itself into ``vbn``: MKB now draws it through
the PMOS diode MKD, and MKV mirrors it 1:1 into the vbn diode. The bias
follows the injection and dies with it, so the release stays smooth.

2.5 Output time constant
------------------------

After the core had settled, the output still needed 4.6 times R3 times the
vref capacitance (about 2 us when slow) to come within 1%, about 9 us. The
R3 leg now carries twice the leg current through two R3 strings in
parallel, which halves that time. The supply current rises by 2.5 uA. With
both changes the start-up takes 11 to 18.4 us over ten samples at each
corner and temperature on the schematic.

2.6 Floating kick node
----------------------

Once the start-up releases, MKB is off and its diode load MKD carries no
current, so ``kick`` has no defined DC level. DC sweeps of the core then
lost convergence at ss and ff and the transient fallback landed on wrong
solutions. Every simulation now runs with ``rshunt=1e12``, a 1 Tohm shunt on
every node, which moves vref by about 25 uV.

2.7 Start-up limit cycle at ff when cold
----------------------------------------

The crossing run at ff transistors with wcs passives, -40 C and 3.6 V
(``make crossings-startup``, the extracted start-up with the core and OTA
as schematics) ended in a limit cycle with the output between 0.49 and
0.65 V at about 550 kHz, and the same block bench at ff, -40 C and 3.6 V
with typ passives did the same. The whole circuit with all four drawn
blocks extracted settled at that crossing, but only after 19.3 us. The operating point itself is found by
Newton iteration and a transient started there stays, and without the
start-up the core and OTA recover from a 2 uA, 0.5 us pull on ``vgp``
within 5 us. With the start-up the same pull starts the limit cycle. The
cause is the release threshold. The MS3 current that the replica QR must
beat comes from MS1 and MS2 and follows the supply and the process, from
16 nA at ss, -40 C and 2.7 V to 92 nA at ff, -40 C and 3.6 V, while a Q1
unit carries only 92 to 111 nA at ff, -40 C. Every dip of ``vb`` after the
release then turns the injection on again. The attempts below were run on
the extracted start-up in the block bench and none is built.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - MS3 four times longer (l = 80 um)
     - limit cycle gone; start-up 25.2 us at ss, 125 C, 2.7 V and 23.6 us
       at ss, -40 C, because ``det`` rises later in the ramp
   * - Hysteresis (an inverter on ``det`` switching three more replica
       units in after the release)
     - ff, -40 C with typ passives recovers; with wcs passives ``det``
       never releases, and ss, 125 C takes 19.7 us
   * - MS3 at l = 80 um plus a PMOS on ``vgp`` at 1/64 of a leg, so that
       the threshold follows the leg current
     - limit cycle gone; 22.1 us at ss, 125 C
   * - Two replica units
     - recovers at ff, -40 C with typ passives; with wcs passives it starts
       in 15.6 us but recovers slowly from the pull; 19.4 us at ss, 125 C
       without mismatch, against 18.5 us now and 18.8 us for the worst
       sample
   * - Two replica units with the hysteresis
     - recovers at every cold ff case tried; 21.1 us at ss, 125 C

A threshold that tracks the core's own state without slowing the release
when hot needs a reference current that does not follow the supply, which
the start-up does not have. The case stays open and is listed in
``signoff/pending``. The start-up of note 2.8 replaces this one.

2.8 Release by a ratio of core currents
---------------------------------------

The start-up of note 2.7 is replaced. Its release now compares two of the
core's own currents, so that the threshold moves with the core instead of
with the supply. The replica leg MR, on the leg gates vgp, pulls ``det`` up
with a fixed fraction of a leg current, and eight npn13G2 units QR, their
bases on vb beside Q1, pull it down with eight times the current of a Q1
unit. The ratio of a leg current to a Q1 unit current is 8 (1 + I(R2) /
I(R1)), set by R2/R1 and the emitter ratio alone: 25.3 to 25.4 at -40 C
and 14.3 to 14.5 at 125 C at all three sign-off corners (bench replicas
beside the extracted core and OTA, 2026-12-24). With MR at about a
nineteenth of a leg, the bipolars sink five times the pull-up when cold and
ten times when hot. In the false state of finding 3 the leg carries current
while the diodes carry picoamperes, so ``det`` stays high and the start-up
keeps injecting.

The devices and the reason for each size are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Device
     - Size
     - Role
   * - MR
     - hv PMOS 1u/25u
     - replica leg, W/L a twentieth of MPA's; the narrow width gives about
       a nineteenth; 25 um2 keeps the load on vgp small
   * - MRH, MSW
     - 1u/25u, 2u/1u
     - a second replica, switched in while ``kick`` is low, so the release
       needs twice the pull-up (hysteresis)
   * - QR[7:0]
     - 8 npn13G2
     - replica diodes, drawn at the pitch of the core's array
   * - MCL
     - hv NMOS 8u/1u
     - clamps ``det`` at 0.14 to 0.17 V, so QR does not saturate deeply
   * - MS1, MS2, MS3
     - 2u/20u, 0.5u/200u, 0.5u/40u
     - weak pull-up of 3 to 20 nA that holds ``det`` high with the core off
   * - CK
     - MIM 10 x 10 um, 150 fF
     - couples ``det`` to the supply ramp, so injection starts early
   * - MKB, MKD, MKV
     - 2u/1u, 2u/4u, 2u/4u
     - inject into vb and copy the injection 1:1 into vbn, as before
   * - MKC
     - hv NMOS 2u/1u
     - cascode, gate on vgp, so that MKB's drain idles near vgp less a
       threshold instead of near vdds

The release margin is measured in ``benches/startup_block.sp``. With the
core running, a switch holds ``det`` at the level of vb from 40 us, where
MKB has no gate drive, and its meter reads the current that the bipolars
sink beyond the pull-up. A second drawn start-up, with vb at 0 and
``kick`` held at vdds as after release, has its ``det`` held at the same
level and reads the pull-up alone. The margin is the sink over the pull-up,
at least 3. The extracted start-up with the extracted core and OTA gives
the figures below (``signoff run signoff/ensor_startup.toml``, commit
900232a, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Pull-up, nA
     - Sink, nA
     - Margin
     - Start-up, us
   * - tt, -40 C
     - 145.8
     - 794
     - 5.45
     - 10.9
   * - tt, 125 C
     - 133.2
     - 1351
     - 10.15
     - 12.8
   * - ss, -40 C
     - 126.3
     - 721
     - 5.71
     - 13.8
   * - ss, 125 C
     - 117.5
     - 1224
     - 10.42
     - 16.0
   * - ff, -40 C
     - 166.9
     - 883
     - 5.29
     - 9.2
   * - ff, 125 C
     - 150.6
     - 1505
     - 9.99
     - 10.3

Once released, the start-up draws the clamp current, which is the sink
less the pull-up, plus the weak reference: about 1 uA more than before at
27 C. The base currents of QR load vb, and vref moves by -0.1 to -1 mV
against the start-up of note 2.7 (block bench, no mismatch).

2.9 Late injection from the weak pull-up
----------------------------------------

The weak pull-up alone, with MS3 at a quarter of MS1, raised ``det`` only
slowly through the collector capacitance of the eight bipolars. At ss,
-40 C and 2.7 V injection began 14 us after the ramp start and the block
bench settled in 24.0 us (start-up schematic, core and OTA extracted). A
37.5 fF MIM from vdds to ``det`` brought it to 13.9 us, because ``det`` now
follows the ramp. The drawn 150 fF (note 2.10) gives 13.8 us there, and a
1 ms ramp still starts during the ramp at every corner.

2.10 Slow release when hot
--------------------------

With ten times margin at 125 C, the bipolars beat the pull-up while the
legs were still weak. At ss, 125 C and 2.7 V ``det`` fell at 11 us with
vgp 0.25 V above its final level, and the core then closed the gap at the
OTA's small-signal rate. The changes below were run in the block bench
(start-up schematic, core and OTA extracted, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Start-up
     - ss, 125 C, us
   * - MR at 2u/50u, MS3 0.5u/80u, 37.5 fF, no hysteresis
     - 17.96
   * - with MRH and MSW, the pull-up doubled while injecting
     - 17.37
   * - pull-up four times, MKV 3:1 into vbn, 96 fF
     - 14.72
   * - the same with the MKC cascode of note 2.12
     - 15.36

The last two were not kept, for the reason in note 2.11. The drawn
start-up keeps the doubled pull-up, which leaves a margin of 2.5 or more
during injection, and takes 150 fF of coupling.

2.11 Early release when the mirror switches on
----------------------------------------------

On the whole circuit vdds stays near 0 V until the sense device conducts
and then rises to 1.6 V within 1 us, near 5 us into the ramp. With MKV at
3:1 the coupled ``det`` pumped vbn to 0.8 V, the OTA pulled vgp to 0.6 V,
the core overshot and the bipolars released. The OTA then swung vgp back
to the rail, the core collapsed, and ``det`` rose again only through the
weak pull-up: 18.5 us at ss, 125 C and 2.7 V on the schematics, against
18.15 us for the start-up of note 2.7 in the same run. MKV at 2:1 gave
18.8 us. MKV at 1:1 gave 17.7 us, and with 150 fF of coupling 17.35 us.

2.12 Injection device above the gate rating
-------------------------------------------

Once released, ``det`` sits at the clamp level of 0.16 V and ``kick`` idles
0.13 V below vdds, because MKD carries only leakage. MKB's gate-drain
voltage was then 3.31 V at ff, 125 C and 3.6 V (block bench). The cascode
MKC, its gate on vgp, now holds MKB's drain near vgp less a threshold. In
the block bench at ff and 3.6 V, over the ramp and after it, no start-up
device sees more than 2.92 V gate-source or gate-drain (MCL, 2.92 V
gate-drain against vdds).

2.13 Replica bases on va
------------------------

With the bipolars' bases on va, which the injection into vb does not
raise, the release would follow the legs' own effect on the core. Their
base currents then loaded the Q2 side through R1, and vref rose by 0.4 to
3.2 mV against the start-up of note 2.7, while the start-up at ss, 125 C
was no faster (17.49 against 17.75 us). The bases stay on vb, where the
shift is -0.1 to -1 mV.

2.14 OTA bench without a Newton point
-------------------------------------

The OTA's own bench (``benches/ota_margin.sp``) lost its operating point
at ff and 125 C with the new start-up. Its deck had left self-heating on,
so the extracted bipolars gave NaN in their thermal limiter, and Newton
iteration from guesses at the cold solution, which had reached the hot
corner through gmin stepping before, failed and fell back to a transient.
The deck now switches self-heating off as the others do, and takes its
guesses at the cold solution at 2.7 V and at the typical one above. The
three sign-off corners then converge by Newton iteration (55.4 deg at ff,
63.0 at tt, 71.1 at ss). Once released, ``kick``, ``hys`` and ``kx`` float
and take their levels from leakage and the 1 Tohm shunts, as ``kick`` did
in note 2.6, and the guesses that ``make nodesets`` writes now hold all
three.

3 Sensing mirror
================

3.1 Offset of the regulation amplifier
--------------------------------------

The first amplifier had 0.57 mV of offset sigma. The input pair was drawn
160u/10u, the folding sources and NMOS loads as two-device stacks, and the
cascodes 8u/4u, which gives 0.37 mV over 30 samples. A narrower folding
stack tried on the way sat in triode, a wider cascode ``MK`` pushed the
amplifier output too high at ff, and the clamp ``MCL`` leaked 190 uV of
offset at ss when hot until it was drawn 20 um long. The larger devices
then cut the loop margin to 44 degrees, so the compensation capacitor went
to 2.4 pF.

3.2 Sense device short of headroom when hot
-------------------------------------------

Fifty units of 2u/9u dropped 0.23 V at ss, 125 C and 2.7 V. Units of 2u/8u
drop 0.20 V there and 0.16 V at ff, 125 C and 2.7 V.

3.3 Copy current late after the ramp
------------------------------------

In the whole circuit the copy current began only 33 us after the ramp
ended. The bias node ``vbp`` of the folding sources was fed with 0.26 uA
into about 5 pF of gates, so it slewed at 0.05 V/us, and the amplifier sat
starved until it arrived. The bias stack now carries 1 uA (units of 8u/4u,
diodes of 16u/20u, the folding ratio kept), and regulation starts about
11 us after the ramp. The sense-gate source was scaled with the stack, so
it now carries about 1 uA where 0.26 uA would do, and the drop at ss rose
from 0.14 to 0.19 V. Putting it back to 0.26 uA gave 0.14 V again, but one
start-up sample at tt and -40 C then stopped with "timestep too small" on
a Q1 unit, so the 1 uA source stays until that run is understood.

3.4 Drop at ss, hot, low supply
-------------------------------

Finding 8 put the weakest sense device at ff, 125 C and 2.7 V, where the
drawn mirror dropped 0.198 V (``make drop-hot``). The crossing run found ss,
125 C and 2.7 V weaker still, at 0.281 V against 0.25 V. The sense gate sat
at 1.07 V there, a sense Vsg of 1.63 V against an effective threshold near
0.49 V, and the regulation amplifier's M12 had 76 mV across it at 80 uA.
The sense-gate diode MG is now 1.5 um by 8 um instead of 1 um by 8 um, in
the schematic and the layout, which lowers the gate to 0.85 to 1.03 V. The
crossing run then gives 0.242 V at ss, 125 C and 2.7 V, and the sense Vgs
stays at 2.74 V or less at 3.6 V. The operating-point guesses were written
again with ``make nodesets``. In the CI run of commit ba0d90d every row
held, the drop at the sign-off corners fell from 0.186 to 0.163 V, the
regulation margin at ss rose from 49.3 to 52.4 deg, and the worst count
sample moved from +14.90% at ff to -14.59% at ss.

A 2 um diode came first and gave 0.224 V, but in the CI run of commit
f8e09d8 two of the 60 start-up runs stopped with "timestep too small" in
X184, the first of the eight Q1 units of the extracted core, and the row
gave no value, so it was reverted. Run again at tt, -40 C, samples 6 and 10
stopped at 4.41 and 4.45 us, with vdd at 1.45 V on its ramp. The sense
array was still off, so the core, OTA and start-up had no supply (``vb``
near 60 uV), and the unbiased integrator on vdda made a comparator edge at
that moment. The same sample with the 1 um diode, or with a 2 ns largest
step, ran through the edge, so the stop is a convergence failure of that
unit under the simulator's step control and not a state of the circuit.
The start-up deck reads no operating-point guesses.

With the 1.5 um diode every start-up run settled (18.74 us worst), but count
sample 3 at ss, -40 C stopped at 78.9 us in X184, with the core fully
biased. The count bench's largest step is now 10 ns instead of 20 ns
(note 5.7), and that sample then ran to the end. A width of 4 um would give
0.198 V and 8 um 0.183 V, but the sense Vgs would reach 3.02 V at 3.6 V.

4 Integrator
============

4.1 Bias rail shorted by a net name
-----------------------------------

The first operating point drew 250 uA because the output inverter's node
carried the name of the PMOS bias diode. It was renamed.

4.2 Slow comparator edge and reset race
---------------------------------------

At 0.24 uA the comparator output crossed mid-rail over 100 ns and the first
inverter's crowbar current pulled the logic rail down. A 0.5 uA feedback
current now snaps the edge. The switch driver first followed the latch
before it had decided, so the switch pulled the node back under the
threshold and the set pulse collapsed. The switch now follows the latch
through two inverters.

4.3 Transient stops at the comparator edge
------------------------------------------

With the default truncation tolerance ngspice stepped 4 ns into the
regenerative edge and then could not converge at any step size. Every
simulation of the project now runs with ``trtol=1``.

4.4 Dead time and the DC operating point
----------------------------------------

The comparator takes about 27 ns at 1.6 uA, because the first-stage output
rests near 0 V below the threshold, and the reset adds 9 ns, so the dead
time is 36 ns against 25 ns. At the DC operating point the switch sits
partly on with the latch and timer at mid levels, and a transient started
there stays. A small charge on the timer node decays, so the resting
point is stable. Two inverters with a capacitor back to the timer made it
unstable, but a transient started exactly on the Newton solution still sat
there for 60 us. A Schmitt trigger on the timer stopped Newton from
converging at all and made the supply-ramp run at tt stop with "timestep
too small", so it was taken out again. Both items led to the
redesign of 4.6 and 4.9.

4.5 Pulse held high in lockout
------------------------------

The lockout forced the reset on, so ``pulse`` stayed high after one edge
while vdds was shorted, and the counter could read a count of one. The
output stage is now a NAND of the reset and the lockout, so ``pulse`` is
low and stays low in lockout.

4.6 Reset loop without a resting point
--------------------------------------

The latch and the one-shot timer formed a negative feedback loop through
``tm``, which held the DC point with the comparator low and the switch
partly on. A 10 fA kick there decayed within 20 ns, so the point was stable.
The latch and the DC-coupled timer are gone. The comparator now pulls ``s``
to the logic rail while it is high, a 2 uA sink stretches ``s`` by a few ns
for the shortest reset, and two inverters drive the switch. At DC the only
loop left runs from ``iin`` through every gate to the switch, so its DC
point has every gate at mid-rail with ``iin`` at the threshold. The loop
gain there is many orders of magnitude above one with the integrator as
its dominant pole and five more poles, and the MIM CPF from ``n1`` back to
``out2`` adds positive feedback on every edge. A transient started on the
Newton solution fires within 7 to 40 ns at the three corners.

4.7 DC hysteresis folded the solution
-------------------------------------

The first version of the new loop kept the comparator's 1 uA hysteresis
current. Its DC transfer was then S-shaped, the whole-circuit solution had
folds in supply and temperature, and DC sweeps lost Newton convergence at
ss, -40 C within 10 mV of the corner supply. The positive feedback now
comes through the MIM CPF only, so the DC transfer is single-valued.

4.8 Hold-off node above the gate rating
---------------------------------------

A hold-off that coupled the falling reset edge into ``h`` through a MIM
also coupled the rising edge, and ``h`` peaked at 4.16 V at ff and 3.6 V
against the 3.3 V rating of MHN's gate. The hold-off is now a ramp: MHD
empties CH while the reset is on, and 0.25 uA charges it afterwards, so
``h`` never leaves 0 V to vlg. CH of 14 um by 14 um gives 576 to 985 ns over
the sign-off corners (``make integrator-rate``), which caps the rate at
1.0 to 1.7 MHz.

4.9 Comparator delay
--------------------

The comparator took about 27 ns from the crossing to the reset, because
its first stage slews its output from near 0 V with a small differential
current. Doubling the tail to 8 uA and the pair to 8 um, and lifting
``out2`` through MPU once the reset is full, bring the dead time to 23 ns at
ss, 30 ns at tt and 36 ns at ff on the integrator alone at 1.6 uA, with
CPF at 24 fF. Note 4.10 gives the figures with the present CPF. The dead
time exceeds the 25 ns budget, and the count row carries it.

4.10 Feedback capacitor too small for the extracted blocks
----------------------------------------------------------

With CPF at 24 fF the whole circuit with the extracted core, OTA, start-up
and mirror gave no pulse from the Newton solution at tt and ff (row
``dcstart``), although the integrator alone left its DC point within
40 ns. The cause was not traced further. At 96 fF (8 um by
8 um) it gives 6, 6 and 8 pulses at tt, ss and ff. The larger capacitor
loads ``n1`` and lengthens the dead time by about 5 ns. ``make
integrator-rate`` gives 37 to 40 ns at 1.6 uA and 65 to 72 ns at the
quiescent copy current over the sign-off corners. It also
pushes ``out2`` to -0.72 V for about 0.6 ns at each reset, which the
device-rating run shows (``make ratings``).

4.11 Lockout pulse and hold-off at DC
-------------------------------------

``make lockout`` runs the whole circuit with a 0.4 mA sink from 20 to 30 us.
The output NAND and the lockout hold MSL both took ``lkb``, and the NAND
enabled the output from about 0.5 V while MSL held the reset until ``lkb``
came within a PMOS threshold of vlg. So every start-up release made one
pulse, the lockout release made one at tt, and a slow entry at ff made one
of 2.2 us. A buffer with ordered thresholds (``lko`` from MLGP, MLGN, MLOP
and MLON, MSL at 2 um) removed every one of them, and the count, dcstart,
leak and function rows and the integrator's dead time held. It was not
kept: with it the whole circuit had no Newton point at ss in the line and
psrr benches, and ``make nodesets`` failed there, because the first
inverter rests near its own threshold at DC.

Driving MHD from a restored reset (finding 31) held ``h`` at vlg at DC on
the integrator alone up to 3 uA of copy, where it had lost its solution
near 1.7 uA before. The whole circuit then rested at its DC point with no
pulse at tt (row dcstart), because the start-up nudge at ``rst`` no longer
grew, so it was not kept either. Both cases stay listed.

Two more attempts on each case were run on 2026-12-23. The output NAND
enables at about 0.5 V of ``lkb``, while MSL lets the reset go only near
vlg less a PMOS threshold, so no sizing of gates on vddd can order them. A
replica gate orders them by current density instead. MLR (hv PMOS 4u/0.4u,
on ``lkb`` like MSL) pulls a node ``lkh`` up from vlg against a small sink
MLS on vbn, and the output NAND takes ``lko``, the inverse of ``lkh``. The
replica switches at about 1/30 of MSL's current density, so it gates the
output first on entry and enables it last on release. At DC ``lkh`` rests
at vss.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - Lockout replica with MLS at 1u/8u (0.25 uA)
     - ``make lockout``: no pulse made by the lockout at tt, ss or ff; the
       line bench at ss lost Newton from 3.4 V until ``lkh`` and ``lko``
       had guesses, because ``make nodesets`` writes guesses only for nodes
       already in ``benches/nodesets_27c.spice`` (the buffered lockout
       above probably failed for the same reason); dcstart 0 pulses at tt,
       so it was dropped
   * - Lockout replica with MLS at 0.3u/2u, which puts 0.6 um2 of gate on
       vbn instead of 8 um2
     - dcstart 6 pulses at tt; carried into the combined run below
   * - MHD at 1u/2u, 1/27 of the switch MSW
     - dcstart at tt rested at its DC point for 40 us with ``h`` at
       2.07 V, as in the first attempt; dropped
   * - MHD at 0.3u/0.45u, 1/20 of MSW
     - on the integrator alone at tt ``h`` stays within 65 mV of vlg at
       1.6 uA of copy and the point holds to 6 uA (it was lost near 2.4 uA);
       CH is no longer emptied in each reset, so the hold-off at 1.6 uA
       falls from 983 to 748 ns at ss and the rate cap rises by 3 to 6%

The second lockout replica and the narrow MHD together met count (nominal
at three corners, and ten samples at ss and ff, worst +14.90% at ff),
vref_ripple, leak, psrr and line at ss by Newton, function at tt (3.00%)
and ``make lockout`` with no extra pulse at any corner, and dcstart gave 6,
6 and 8 pulses from the committed guesses with the two new nodes added.
After ``make nodesets`` wrote the guesses again, dcstart at ss gave no
pulse. The two ss runs started from the same DC point to four digits, so
the change was not kept (note 5.9).

4.12 Devices above the gate rating
----------------------------------

At each reset ``n1`` falls by about 2.4 V while ``out2`` is near 1 V, and
CPF is most of the capacitance on ``out2``, so ``out2`` is driven below
ground until the MSC drain junction conducts at about -0.7 V and MPU pulls
it back within 0.3 ns. Three attempts were made on 2026-12-23 against the
list of ``make ratings`` (schematic, ff, 125 C, 3.6 V), and none was kept.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - Shunt MIM of 6 um by 6 um from ``out2`` to vss
     - integrator alone at ff and 1.6 uA: ``out2`` falls to -0.35 V instead
       of -0.71 V, and the dead time grows from 40.4 to 43.9 ns, because
       ``out2`` slews into the extra load; dropped before the whole circuit
       was run
   * - Clamp MKC (hv NMOS 4u/0.45u, gate at vbn, source at vlg) on
       ``out2``, with MSC, MK[3:0] and MPU folded to two fingers to keep
       the node's capacitance
     - 6 devices above 3.3 V instead of 14, largest gate-source 3.13 V;
       count at the three corners without mismatch -3.5, -11.8 and +9.8%,
       leak 0 pulses, psrr 67.1 dB and line 0.05 mV at ss; dcstart gave 0
       pulses at tt (6 and 8 at ss and ff), and the dead time at the
       quiescent copy current grew by 0.2 ns, so it was dropped
   * - Cascode MLC (hv PMOS 2u/1u, gate at ``pr``) under the lockout PMOS
       MPL
     - MPL leaves the list (1.20 V at most), 13 devices; leak 0 pulses;
       dcstart gave 0 pulses at tt, so it was dropped

With the clamp, the whole circuit at tt left its DC point and gave 6
pulses when only the order of the devices in the netlist changed, and 0 in
the order that signoff writes. The clamp alone and the folds alone each
gave 6. So the dcstart row at tt is decided by the numerical noise of the
first steps, and a change near ``out2`` can move it either way (note 5.9).
No attempt was made on the start-up and mirror devices, whose gate-drain
voltages are 3.36 to 3.42 V.

4.13 Rate droop above the cap
-----------------------------

The integrator alone at ss gives 1.0118 MHz at 4 uA of copy and 1.0082 MHz
at 8 uA, a fall of 0.35%. While the comparator waits for its enable,
``iin`` climbs above the threshold in proportion to the current (1.34 V at
4 uA, 2.69 V at 8 uA), and MSW needs 2.7 or 7.5 ns to bring it back. CPF
ties ``n1`` to ``out2``, so the reset ends only when the comparator falls,
and the hold-off ramp starts later. Two attempts were made on 2026-12-23 on
the integrator alone, and neither was kept.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - MG1D from 1 um to 4 um with two fingers
     - periods 992.7 and 997.3 ns at 4 and 8 uA, no better, because
       ``n1`` still waits for ``out2``
   * - MSW from 6 um to 12 um
     - droop from 3.5 to 2.0 ns of period, but the full-scale period grew
       by 5.7 ns at ss and 8.2 ns at ff, and the reset level fell from -1.6
       to -4.1 mV from charge injection

In the whole circuit at ss, -40 C and 2.7 V the plateau is short: the count
bench gives 0.938 MHz at 0.1 mA of sink, no pulse from 70 to 80 us at
0.15 mA with ``vref`` down to 0.48 V, and an erratic 0.66 MHz at 0.2 mA with
``vref`` collapsed. That fall is the band of note 4.14, which a tester
reading vref rejects (``doc/runs.rst`` section 4).

4.14 Lockout after the copy has failed
--------------------------------------

A DC sweep of the extracted mirror alone, with ``iout`` at 0.6 V, set the
sensed current where the copy falls 2% low against the current where a
lone MPL-sized device passes the 0.25 uA that trips the lockout (runs of
2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 28 18 27 27

   * - Corner
     - Drop at 80 uA
     - Copy 2% low
     - Lockout trips
   * - ss, -40 C, 2.7 V
     - 0.186 V
     - 126 uA (0.369 V)
     - 142 uA (1.41 V), after vdds collapses
   * - ss, 125 C, 2.7 V
     - 0.281 V
     - 104 uA (0.419 V)
     - 124 uA (1.89 V), after vdds collapses
   * - ff, 125 C, 2.7 V
     - 0.198 V
     - 154 uA (0.467 V)
     - 192 uA (0.846 V)
   * - tt, 27 C, 3.3 V
     - 0.111 V
     - 318 uA (0.564 V)
     - above 400 uA
   * - ff, 125 C, 3.6 V
     - 0.114 V
     - 398 uA (0.723 V)
     - above 400 uA

At every low-supply corner the lockout trips only after the copy has
failed. At the drop where the copy starts to fail at ss, -40 C, MPL passes
0.57 pA, against 140 pA at 80 uA at ff, 125 C and 2.7 V, so a PMOS
threshold on the drop cannot tell the two apart, and no sizing of MPL
mends the band. A detector must be referenced to the sense array itself,
whose gate node has no port on the drawn mirror, or the lockout must set
the counter's ``over`` flag, which needs a new pin, a counter bench case
and a new flow run. No attempt was made in the circuit. The whole circuit
counts at ss up to 0.24 mA of sink, beyond the 142 uA where the mirror
alone saturates, and that difference was not traced.

4.15 Reset loop with a Schmitt transfer
---------------------------------------

The loop of note 4.6 had no resting point only because its DC point was
barely unstable (note 5.9), and CPF kicked ``out2`` to -0.72 V at every
reset (note 4.12). CPF and MPU are gone. The comparator path now has DC
hysteresis through ``rst`` itself: while the reset is on, M3 (1u/1u, gate
on ``rb``) adds current to the ``xb`` side and MHY/MHI sink up to 1 uA from
``xa``, so the falling trip lies 100 to 170 mV below ``vth``. The path from
``iin`` to ``rst`` is then a Schmitt trigger closed around the integrator,
and its DC point lies on the middle branch, which the integrator's own
gain makes repelling: the loop has no resting state by construction,
whatever the guesses. ``benches/hysteresis.sp`` sweeps the path open loop,
up and down, and row ``hysteresis`` holds it at every corner. The fold of
note 4.7 comes back with the hysteresis, so the DC and AC benches run the
whole circuit parked (note 4.16), where the path is held and the solution
is single-valued.

4.16 Parked loads without a bias
--------------------------------

The first parked integrator turned off both bias legs. The load reference
diode MRD on ``pr`` then carried no current, ``pr`` floated between vlg and
ground, and make nodesets found no Newton point for the parked whole
circuit. MPRP (1u/0.4u, gate on ``m``) now ties ``pr`` to vlg while parked,
so every load PMOS is off with a defined gate, and make nodesets solved the
parked circuit at ss, tt and ff.

4.17 Pulse during the power-up of a parked part
-----------------------------------------------

The mode bench, parked from power-up, saw ``pulse`` follow vddd up to
0.6 V at 5 us into the 10 us ramp and fall again: ``rst`` comes from the vlg
domain, which settles after the level shifter does, and ``pulseb =
nand(rst, lkb)`` let it through. ``sense_en`` now enters the output gate at
its own vddd levels, ``pulseb = nand(rst, lkb, sense_en)``, so a low
``sense_en`` holds ``pulse`` low from the moment vddd turns MO1S on,
whatever the integrator does. With MO1E at the foot of the stack the node
between it and MO1M floated whenever ``rst`` was low, and after the entry
into the parked mode the drift of ``lkb`` with vlg pulled it to -0.275 V
through MO1M's channel (mode bench, tt). MO1M now sits at the foot, so its
source is ground, and MO1E in the middle; the node then goes no lower than
-0.173 V, and the largest excursion of the run is ``pulseb`` at 0.181 V
(mode bench at tt, 2026-12-24).

5 Benches
=========

5.1 Pin currents through .probe
-------------------------------

``.probe i(xdut:vdd)`` was ignored with "node vdd is not available", so the
supply current read nothing. The benches now feed each pin through a 0 V
meter source and read its current.

5.2 Counter flags lost at the end of the function run
-----------------------------------------------------

The first function run that reached the end printed no figure, because the
deck echoed ``pass`` and ``over`` with an index that ngspice did not
expand, and the error voided the run. The deck now takes the last sample
of each flag into a vector with ``length()`` before echoing it.

5.3 Whole circuit with no operating point
-----------------------------------------

Operating points of the whole circuit first failed even with the 200 us
fallback, and the DC and AC benches held the mirror output at 0.3 V with a
bench source in place of the integrator. With the reset loop of 4.6 the
whole circuit has a DC point, but its loop gain is so high that Newton
iteration finds it only from guesses within tens of mV of every node. The
guesses are generated by ``make nodesets`` from Newton solutions at each
corner and committed in ``benches/nodesets_*.spice``. They hold for the
extracted blocks and for mismatch samples, but must be regenerated after a
change that moves a node by more than a few tens of mV.

5.4 DC sweeps and the line bench
--------------------------------

ngspice's DC sweep of the supply lost the solution within 10 to 20 mV when
cold, and guesses moved with ``alterparam`` after each step failed with the
extracted blocks. The line bench now solves ten operating points from 2.7
to 3.6 V, each from guesses that ``make nodesets`` took from a solution at
that supply, found by 20 mV steps from the corner supply.

5.5 Self-heating back in extracted netlists
-------------------------------------------

Magic's extraction writes each npn13G2 with ``nx`` alone, so the extracted
core and start-up had self-heating on, and Newton iteration failed at ff
from guesses that converge on the schematic. Every deck now sets
``alterparam npn13g2 selft=0`` and resets before its first analysis.

5.6 Integrator bench started from a huge node voltage
-----------------------------------------------------

The first integrator-alone run put ``iin`` at 16 V at the operating point,
because its ideal copy source drove the idle integrator with the supply at
0 V. The copy current now ramps in from 5 to 6 us, after the supply ramp.

5.7 Count bench time
--------------------

With ten mismatch samples at each corner the count row runs 33 whole-circuit
transients of 82 us, about two thirds of the CPU time of CI, and CI took
47 min. ngspice's largest step defaulted to the 5 ns print step. A 20 ns
largest step gave the same errors to within 0.001% at ff over all eleven
runs and cut each run by about a third, and CI then took 37 min. With the
1.5 um sense-gate diode (note 3.4) one sample at ss stopped at 20 ns with
"timestep too small" in a Q1 unit, so the largest step is now 10 ns. CI
took 45 min on commit c1ad696 with 20 ns and 57 min on commit ba0d90d with
10 ns, the latter with other runs sharing the machine.

5.8 Crossing runs stopped at the first failing block
----------------------------------------------------

``make crossings`` first ran the five blocks in one recipe, so the start-up
failure at ff, -40 C stopped it before the mirror and the integrator ran.
Each block is now a target of its own, and ``make -k crossings`` runs them
all.

5.9 Pulses from a barely unstable DC point
------------------------------------------

Row dcstart starts a transient on the whole circuit's Newton solution and
counts the pulses that follow. The loop of note 4.6 makes that point
unstable, but only barely: in attempts on the integrator (notes 4.11 and
4.12) the same circuit fired or rested for 40 us depending on the order of
the devices in the netlist or on which guesses Newton started from, and
two runs at ss that began at the same point to four digits (``rst`` at
0.65305 V) gave 6 pulses and none. The committed circuit gives 6, 6 and
8 pulses from the committed guesses, but a change anywhere near ``out2``,
``rst`` or ``h`` can move the row either way for numerical reasons.

With the Schmitt reset path of note 4.15 the first dcstart runs on the
whole circuit gave no pulse at any corner or sink (2026-12-24), from Newton
solutions that drew 52 to 291 uA. The same deck at tt with the time step
held to 2 ns fired at 117 ns and pulsed every 4.4 us. The point is repelling
with a growth time of a few ns, and Gear, the method of every bench, damps
a mode that grows faster than a few time steps: its region of stability
covers most of the right half-plane far from the origin, so at 10 ns steps
the growing mode decayed in the solver. Part of the earlier luck was this.
dcstart now integrates by the trapezoidal rule, whose region of stability
is the left half-plane exactly, so a mode grows in the solver if and only
if it grows in the circuit, whatever the step. It fires 6 to 36 pulses at
the three corners and both sinks; a run at tt takes 200 s against 45 s
with Gear, and a 2 ns Gear run did not finish in 5 minutes.

5.10 Mode bench saving every vector
-----------------------------------

The first mode bench wrote ``wrdata all`` after a default save of every
vector, device currents and internal nodes included, and its raw data came
to 618 MB a corner. ``make`` now writes ``build/mode/saves.spice`` from the
same netlists that sign-off simulates, with a ``.save`` of every node of
the circuit and nothing else, and the excursion check reads those nodes
only (about 38 MB a corner).

5.11 dcstart guesses at full scale
----------------------------------

``make dcstart-nodesets`` holds every node of the reset loop with a source,
solves each stage in turn, and closes the loop from there. At ss with the
67 uA sink the held circuit first found no Newton point from the guesses at
no sink. The sink is now stepped up from the held solution at no sink in
20 steps, and the last point gives the guesses; with ``pr`` held while
parked (note 4.16) and the nodesets of the parked circuit regenerated, the
script solved all six points (ss, tt, ff at no sink and at 67 uA).

5.12 Long cold runs stopped in a Q1 unit
----------------------------------------

The 1 ms supply ramp of ``make ramp`` at ff, -40 C, 3.6 V stopped at
0.511 ms with "timestep too small" in the Q1 unit X184 of the extracted
core, with steps of at most 50 ns; the trapezoidal rule, gmin at 1e-10 and
itl4 at 100 each stopped at the same instant. With steps of at most 10 or
20 ns the run reached 1.04 ms, and the bench now takes 20 ns. At ss,
-40 C, 2.7 V every attempt stopped the same way in steady state between
0.67 and 0.96 ms, just before a comparator trip, with the part started and
pulsing: steps of 50, 20, 10 and 5 ns, the trapezoidal rule at 10 ns,
reltol at 1e-3 and itl4 at 100 (runs of 2026-12-24). Backward Euler
(``maxord=1``) with 20 ns steps reached 1.04 ms there, with vref at
0.6004 V and 8 pulses in the last 40 us, but it was not run at ff, so the
bench keeps Gear. One of
the thirty sink-step runs, sample 8 at ff, -40 C, 3.6 V with bcs passives,
stopped the same way at 56 us with 10 ns steps and ran to the end with
5 ns. The waveforms up to each stop are steady, so the stop is taken as a
failure of the solver in the VBIC unit at -40 C rather than of the circuit,
but it is not understood; the ss ramp is listed as ``ramp_ss_cold``. The
count bench of ``make crossings-integrator`` at ss, -40 C, 2.7 V with bcs
passives stopped the same way at 64 us.

5.13 Defect runs stopped in the same Q1 unit
--------------------------------------------

``make overrange`` ran 164 whole-circuit transients with steps of at most
20 ns. Eleven of them, all at ss, -40 C, 2.7 V, stopped between 29 and
58 us with "timestep too small" in the Q1 unit X184, as in note 5.12: the
leak at 40 to 20 kohm and the stuck-on sink at 0.108, 0.116, 0.144, 0.155,
0.24, 0.258 and 0.278 mA. The same decks run by hand with steps of at most
5 ns reached 60 us in ten cases. The stuck-on sink at 0.24 mA stopped
again at 41 us with 5 ns, and reached 60 us with backward Euler
(``maxord=1``) at 20 ns. The bench keeps 20 ns, since the
other 153 runs and every healthy run completed with it, and ``doc/runs.rst``
marks the runs made by hand.

5.14 Function bench past the time-out under load
------------------------------------------------

The CI runs of commits 835a0de and d9bfe91 on 2026-12-24 met every row but
the two function rows, whose bench at tt had not finished after signoff's
30-minute time-out for an ngspice run. Both ran on a machine with 9 to 14
jobs on its 8 cores. The pulse source of its tester clock puts four
breakpoints in every 50 ns period, each followed by short steps. The fix is a clock generated in
the digital domain, which has no breakpoints on analog nodes. It is not yet
on main, so the margin to the time-out depends on the load.

6 Layout
========

6.1 Magic scripts
-----------------

Magic's ``box values`` reads plain numbers in lambda, so a first mirror GDS
came out 200 times too large; every position now carries a um suffix on
the 5 nm grid. Magic also exits 0 after a script error, so ``make layout``
removes the GDS first and fails when none is written.

6.2 Kit rules met on the way
----------------------------

Magic writes rppd without EXTBlock. A MASKHINTS_EXTBLOCK property adds it,
with ``units internal`` around the property, because it takes the current
units. The generators left thick-oxide slivers between short fingers and
the n-well rings (TGO.e, TGO.f), which a thick-oxide mask hint over each
ring removes. Via stacks onto the rings needed a metal2 pad (M2.d), the
mirror's input pair needed a substrate tap row between its rows (LU.b), and
the rppd generator's head pads broke M2.d in the OTA, so its resistor ends
carry their own vias.

6.3 Floating gates in the sense array
-------------------------------------

The mirror's row gate line was first drawn at the device pitch, not the
array pitch, so three units at one column had floating gates and LVS
counted 16 PMOS against 13. The gate line is now drawn from the array
positions.


7 Model
=======

7.1 Pulse train resting at its DC point
---------------------------------------

The first pulse train used a first-order comparator with a latch on its own
state. The reset balanced the copy current at a small partial reset, 0.6%
of the switch, and the model sat there with no pulse. A latch is not enough
once the reset grows with the latch state. The comparator is now a Schmitt
trigger whose threshold moves from vth to the release level as the reset
turns on, so the middle point is regenerative and the transient leaves it.
Benches start the model from a supply ramp, as they do the circuit.

7.2 Dead time from the equations
--------------------------------

A comparator time constant set from the measured dead time gave a period
that moved with the time step, because the release level and the discharge
overlapped. The dead time is now a charge: the threshold is raised by the
copy current times the dead time over the capacitor, the reset is fast
(0.5 ns), and the equations' own period error (-1.5 ns, from the release
level) is taken off. The period then follows cint (vref - x_reset) / icopy
plus the dead time within 0.5 ns at 1.3 uA and 7 ns at 0.35 uA.

7.3 Period set by the time step
-------------------------------

The counter bench, which steps up to 100 ns, read 20% fewer pulses than a
run at 1 ns steps, and the rate fell with current above the cap. ngspice
gets no truncation error from an OSDI model's internal states, so nothing
shortened the step at the comparator's threshold or through a reset. The
model now bounds the step to 0.5 ns near each threshold and through each
reset (``$bound_step``), and the period no longer depends on the step.

7.4 Hold-off cut short
----------------------

An enable 20 mV wide on the hold-off ramp let the comparator start when
the ramp was at 0.88, not 0.9, so the capped rate was 1.37 MHz against the
circuit's 1.26 MHz. The enable is now 2 mV wide, and the ramp is emptied
within 0.1 ns of each reset, so the cap no longer depends on the pulse
width.

7.5 Partial reset held the ramp at the threshold
------------------------------------------------

With the switch driven by the same smooth function as the latch, a latch
state of 0.27 left a switch current equal to a 0.35 uA copy, and the ramp
waited 120 ns at vth. At 500 uA sensed the copy then lifted the ramp past
the release level while the switch opened, and the output chattered. The
switch now closes only above a latch state of 0.8, the release level sits
1 mV plus 2 ns of copy above the reset level, and the comparator is held
off without supply, which also gives the supply ramp a clean operating
point. The counter bench's hold-off cases read 653 counts from 90 to
500 uA of sink.

7.6 No pulse above 0.35 mA
--------------------------

At a copy current above about 7 uA the reset switch of the model could not
pull the ramp below its release level against the copy, and the rate fell
to zero. The switch now takes the copy current as well, as the circuit's
switch does.

7.7 Supply step at a corner temperature
---------------------------------------

The model bench first stepped the supply at the corner's temperature,
where the 27 C nodesets do not hold, and ngspice fell back to a transient
operating point at ss and ff. The script fails on that note. The supply
step now runs at 27 C after the temperature sweeps.

7.8 Residual at the hot end
---------------------------

With the diode law, the resistor curve, the OTA offset and the leg ratio
fitted at -40, 42.5 and 125 C, the model still misses the transistors by
0.46 mV at 125 C at tt and by up to 0.75 mV near 110 C at ss. The model's
Q1 voltage is 0.05 mV above the circuit's at 125 C, so a current that the
equal-leg equations leave out flows at the hot end. Fitting the diodes at
the operating currents instead of 16 and 128 nA moves the 125 C figure by
0.02 mV only, and was not kept. The row is met with 25% to spare at every
corner.

7.9 Replica bases on vb
-----------------------

With the start-up of note 2.8 the model missed the transistors by 2.18,
3.23 and 1.57 mV at tt, ss and ff (model bench, 2026-12-24), worst near
120 C, and by 0.2 to 2.1 mV even at the three fit temperatures. The eight
replica units QR have their bases on vb beside Q1 (note 2.13), so the vb
leg carries their base current on top of Q1's, and the equal-leg equations
put it into Q1. A device run now holds one npn13G2 unit's base at the
voltage of a Q1 unit at 128 nA, with its collector at the 0.16 V where MCL
clamps det, and reads its base current: 0.10% of the unit current at
-40 C, 0.23% at 42.5 C and 0.37% at 125 C at tt. The model draws that
fraction of Q1's current from vb for each replica unit (``qr_units``,
``replica_base``), and the loop fit subtracts it. The row at tt then reads
0.38 mV.
