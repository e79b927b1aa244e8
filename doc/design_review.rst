.. ============================================================================
.. design_review.rst  Findings against the ENSOR plan and their cover
.. ============================================================================

=====================
ENSOR Design Review
=====================

1 Scope
=======

The plan was read against the specification and its locked limits before any
circuit was designed. Each finding below was shown with a worked case, and
the plan was changed where the case held. Findings 1 to 14 come from the
first reading and findings 15 to 17 from a second one. Findings 18 to 22
come from a reading of the first whole circuit on transistors. Findings 23
to 28 come from one reviewer who read the specification, the plan and the
new reset loop of the integrator (its description and netlist, with block
runs of the integrator alone), after that loop had been drawn in the
schematic and before it landed. The loop was then changed (feedback through
a MIM instead of a hysteresis current, hold-off from a ramp), and findings
29 to 33 come from one more reviewer who read the specification, the plan
and the loop as built, with block runs of the integrator alone. That
reviewer did not run the whole circuit, mismatch or the crossings. Finding
34 comes from the attempts on findings 27 to 31, findings 35 to 41 from
a reading of the drawn circuit, and finding 42 from a reading of the
datasheet. A finding is covered when the row, bench or run named in the
last column exists and runs in CI or as a recorded make target
(``doc/runs.rst``). A finding that is covered but not mended stands in
``signoff/pending``.

2 Findings
==========

The table below gives each finding with its failing case, its severity, the
fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With an edge-triggered reset the DC operating point has the switch
       off and the integrator node high, with the copy and cascode starved.
       A transient from that point gives no pulse, and an AC run there
       linearises a saturated regulation amplifier.
     - serious
     - Level-sensitive reset while the comparator is high, a one-shot for
       the shortest reset, a hold-off, every transient from a supply ramp,
       and no pulse fails the bench.
     - Row ``dcstart``: a transient from the Newton solution of the whole
       circuit pulses at every corner (finding 19). ``reg_loop`` runs the
       mirror alone at 12 and 80 uA with the integrator node held at
       mid-ramp.
   * - 2
     - At ff, -40 C and 3.6 V a part drawing 0.64 mA pulses at 7.9 MHz and
       the toggle synchroniser then reads 72 counts. A hard short gives 0,
       which passes with ``lim_lo`` at 0.
     - serious
     - A 400 ns hold-off caps the rate at 2.5 MHz, a sticky ``over`` flag,
       and a count of zero never passes.
     - Counter RTL (zero never passes, sticky ``over``), row ``leak``
       (1.5 kohm on vdds counts no pulse), ``make overrange-sink`` (an
       ideal sink to 0.7 mA and 1 kohm on vdds), and ``make overrange``
       (a leak and a stuck-on sink on vdds, read on vref and count: no
       escape at the 2.7 V corners or tt).
   * - 3
     - At -40 C an absolute threshold on ``va`` releases the start-up with
       the diodes off, and a part with the wrong offset sign settles with
       vref near 0.25 V.
     - serious
     - Release on a replica of the diode current (about 20 nA), injection
       on the ``vb`` side.
     - Rows ``startup`` and ``startup_final`` over ten mismatch samples at
       -40 and 125 C, and ``make startup-offset`` (3 mV of either sign on
       the OTA's va input, drawn start-up).
   * - 4
     - The kit draws every npn13G2 instance's area with a 10% sigma, so a
       single Q1 gives 14 mV of vref sigma against a 9 mV limit.
     - serious
     - Q1 and Q2 of 8 and 64 separate instances, OTA offset sigma at most
       0.7 mV, leg devices of 80 um2 or more.
     - Row ``spread`` at three corners.
   * - 5
     - With +1% centring the fast quiescent end sums to +14.9%, and the
       slow full-scale end reaches -14.2% with a 5 uA comparator.
     - serious
     - Gain centred within 0.5%, comparator near 10 uA for 25 ns of dead
       time at most.
     - Rows ``count`` and ``function``.
   * - 6
     - With ``vgp`` held to vss the legs see the full ripple on their
       gate-source voltage, and 45 dB at 10 kHz would need a loop gain of
       700 there.
     - major
     - The OTA output stage is a PMOS common source from ``vdds``, so that
       ``vgp`` tracks the sensed rail.
     - Rows ``psrr`` and ``ota_pm``.
   * - 7
     - Cold at high supply the quiescent drop is about 11 mV, so a 0.4 mV
       regulation offset is 3.7% of reading and a small pair's random
       offset 8 to 12%.
     - major
     - Systematic offset below 0.2 mV, input pair drawn for a sigma below
       0.5 mV, chopping as the fallback.
     - Offset sigma 0.37 mV over 30 samples in a block run, and the count
       row over ten mismatch samples at every corner, with its quiescent
       point. The crossing at ff, -40 C, 3.6 V: ``make crossings``.
   * - 8
     - The sense device is weakest hot at low supply, where it drops 0.35 V
       at 80 uA if sized at the sign-off corners.
     - major
     - Sized at ff, 125 C and 2.7 V.
     - Row ``drop``, and ``make drop-hot`` (drawn mirror at ff, 125 C and
       2.7 V, 0.198 V with the 1 um sense-gate diode). ``make
       crossings-mirror`` found ss, 125 C and 2.7 V weaker (0.281 V); the
       1.5 um diode brings it to 0.242 V (design note 3.4).
   * - 9
     - A sense gate at vss and logic that swings the full supply see 3.6 V
       gate-source against a 3.3 V rating.
     - major
     - Sense gate biased above vss, logic swings of 3.3 V or less, the
       rest listed.
     - Sense gate biased near 1 V, integrator logic on a rail one PMOS
       drop below vdda. The lockout PMOS sees the full supply on its gate
       only when vdds is shorted, the fault it detects. ``make ratings``
       at ff and 3.6 V lists 14 devices above 3.3 V (``doc/runs.rst``),
       listed as ``ratings``.
   * - 10
     - Comparator kickback steps vref by about 17 mV on a 1 pF load.
     - major
     - At least 5 pF of MIM on vref, comparator pair bodies on vdda.
     - Row ``vref_ripple`` of the count bench.
   * - 11
     - R2/R1 of 10.6 gives about 400 ppm/C with the kit's npn13G2.
     - minor
     - R2/R1 set by simulation.
     - Row ``tc``.
   * - 12
     - Windows of 2^(10 + win_sel) cycles give 45 counts at 10 uA with a
       20 MHz clock.
     - minor
     - Windows of 2^(11 + win_sel) cycles.
     - Counter RTL; row ``counts_10ua``. Row ``logic_bench``: the counter
       bench runs every window at 20 MHz and at 4 MHz (cases ``w0_20mhz``
       to ``w3_4mhz``).
   * - 13
     - The quiescent current alone exceeds 10 uA, so counts at 10 uA can't
       be set directly.
     - minor
     - ``counts_10ua`` is the measured gain times 10 uA times the window.
     - Count bench, ``benches/measure.tcl``.
   * - 14
     - Three times a 1.4 MHz pulse rate is above the 4 MHz clock.
     - minor
     - The hold-off sets the rule, so toggles are 1.6 clock periods apart
       at 4 MHz or more.
     - Row ``logic_bench``: the counter bench's hold-off cases run the
       model at 90 to 500 uA of sink with a 4 MHz clock, count every pulse
       and check that the count does not fall as the current rises
       (``holdoff_no_fold_back``). The hold-off caps the circuit's rate at
       1.0 to 1.7 MHz, so toggles are 2.3 clock periods apart or more.
   * - 15
     - A mismatch sample at -40 C that starts in the wrong state settles
       near 0.25 V soon after the ramp, so the settling time alone passes
       it.
     - serious
     - The startup bench also reports how far the final output lies from
       0.6 V, and a project row fails a sample beyond 10%.
     - Row ``startup_final``.
   * - 16
     - At the quiescent end cold at high supply a one-sigma regulation
       offset adds about 4.5% of reading to a +13.4% systematic sum, and
       the count row runs no mismatch.
     - major
     - Input pair and loads drawn for 0.37 mV of sigma, which is still
       2.6% of reading at 12 uA. Chopping and alternating MIMs are not
       built.
     - Row ``count`` over ten mismatch samples at every corner.
   * - 17
     - A leak of 1 to 2 kohm on vdds starves ``vbn``, stretches the
       hold-off and lets the rate fall through the healthy quiescent rate,
       so ``pass`` can be asserted at 0.6 mA.
     - serious
     - A PMOS from vdda with its gate on vdds holds the integrator in reset
       once vdds is about 0.8 V low, so such a part counts zero.
     - Row ``leak``.
   * - 18
     - Every start-up sample at ss, 125 C and 2.7 V takes 30 to 32.6 us; the
       output stays near 0 V until 12 us after the ramp.
     - serious
     - The release at about 0.4 V on vb left vbn 0.22 V low and the OTA
       slewing at 40 mV/us. The injection current is now copied into vbn,
       and the R3 leg carries twice the current to halve the output time
       constant (design notes 2.4 and 2.5).
     - Row ``startup`` at every corner and sample, and the drawn start-up's
       own rows in ``signoff/ensor_startup.toml``.
   * - 19
     - The integrator's reset loop rests at DC with the switch partly on,
       and a transient started there stays.
     - serious
     - Latch and DC-coupled timer removed; the DC point has every gate at
       mid-rail and is left within tens of ns (design notes 4.6 and 4.7).
     - Row ``dcstart``.
   * - 20
     - tc, spread, line, psrr and ota_loop hold the integrator's input with
       a source, and line, psrr and ota_loop took the transient fallback.
     - major
     - These benches run ``spice/ensor.spice`` whole from Newton solutions
       with generated guesses; ota_loop breaks the loop where
       ``ensor_open`` leaves it open (design notes 5.3 and 5.4).
     - The benches themselves.
   * - 21
     - The count gain is not centred (-3.2, -13.7 and +7.0% in the function
       run), and the count row runs no mismatch.
     - major
     - The locked count row runs ten samples at every corner. The worst
       samples are -14.6% at ss (full scale) and +13.4% at ff (quiescent
       end) in the CI run of commit ba0d90d (+14.9% at ff before the
       1.5 um sense-gate diode).
     - Row ``count`` (10 samples).
   * - 22
     - Comparator delay plus reset is 36 ns at ss against 25 ns.
     - minor
     - Faster comparator and early release of its output (design note
       4.9). With the 96 fF feedback MIM (design note 4.10) it is 37 to
       40 ns at full scale (``make integrator-rate``), over budget.
     - Row ``count``; the budget itself is listed as ``dead_time``.
   * - 23
     - The integrator alone has no DC point that Newton finds without close
       guesses; ngspice then quietly substitutes its transient fallback.
     - serious
     - The whole-circuit benches carry generated guesses and were checked
       free of the fallback; the block benches of the review were not
       changed.
     - The DC and AC benches; signoff notes any fallback.
   * - 24
     - The hold-off node h, driven through a MIM from the reset, peaks at
       4.16 V at ff and 3.6 V against the 3.3 V gate rating.
     - major
     - Hold-off made a ramp from 0 V, so h stays within 0 V to vlg (design
       note 4.8).
     - ``make ratings`` (MHN gate-source at most 3.13 V at ff and 3.6 V); block runs
       of the integrator, ``make integrator-rate``.
   * - 25
     - The hold-off varies from 247 to 649 ns over the corners, and the
       rate cap at ff is 3.1 MHz.
     - minor
     - The ramp hold-off gives 576 to 985 ns, a rate cap of 1.0 to 1.7 MHz,
       below the 1.13 us full-scale period at ss.
     - ``make integrator-rate`` and ``make overrange``.
   * - 26
     - Above the cap the rate falls slightly with current at ss (6.6%),
       because the reset lengthens with current.
     - minor
     - None kept. With the loop as built the integrator alone falls 0.35%
       from 4 to 8 uA of copy at ss; two attempts (design note 4.13) cut
       it but lengthened the full-scale period. The plateau stays well
       above the full-scale rate, so a pass against lim_hi is not
       reversed.
     - ``make overrange``; listed as ``overrange_droop``.
   * - 27
     - One extra pulse appears when the lockout releases, because lkb rises
       before rst falls.
     - minor
     - None kept. Three attempts (design note 4.11) removed every extra
       pulse; the last, a replica gate ordered by current density, held
       every row until new guesses left dcstart at ss without a pulse. The
       pulse falls before any count window.
     - ``make lockout`` shows one extra pulse at every start-up release
       (before the 1.5 um sense-gate diode also one at the lockout release
       at tt and two at ff); listed as ``lockout_pulse``.
   * - 28
     - MPL sees 3.6 V gate to source when vdds is shorted and 3.5 V gate to
       drain at ff; M1 sees 3.6 V gate to bulk after each reset.
     - minor
     - Listed by the device-rating run with its reason. A cascode under
       MPL took it off the list but left dcstart at tt without a pulse
       (design note 4.12).
     - ``make ratings``: MPL at 3.53 V gate-drain and 3.56 V drain-source
       at DC, M1 3.61 V gate-bulk; listed as ``ratings``.
   * - 29
     - The lockout trips at 0.76 to 0.99 V of drop over the corners, so a
       part drawing a few hundred uA reads zero counts with ``over`` low,
       like a dead sensor, rather than a count that rises to saturation.
     - major
     - None yet. The lockout trips only after the copy has failed at every
       low-supply corner, and no threshold on the drop separates that from
       80 uA at ff, 125 C, 2.7 V (design note 4.14). A zero count never
       passes, but at ss the rate falls through the quiescent rate just
       before the lockout trips. With a physical defect there, vref has
       already collapsed, so a tester reading vref and the count together
       rejects the part.
     - ``make overrange`` (``doc/runs.rst`` section 4): no escape over a
       leak of 40 kohm to 500 ohm and a stuck-on sink of 0.1 to 0.4 mA.
   * - 30
     - CPF pushes ``out2`` to -0.74 V at each reset at ff and 3.6 V, so MC1P
       sees 3.50 V gate-source for about 0.3 ns a pulse, and the MSC drain
       junction is forward-biased at every pulse at tt and ff.
     - minor
     - CPF and MPU are gone with the Schmitt reset path (finding 35,
       design note 4.15). Before that a shunt MIM on ``out2`` lengthened
       the dead time, and a clamp took the integrator off the list but
       left dcstart at tt without a pulse (design note 4.12).
     - Row ``excursion`` on the mode bench and ``make ratings``
       (``doc/runs.rst``); what stays above 3.3 V is listed as
       ``ratings``.
   * - 31
     - MHD sees the DC level of rst, so the hold-off is part of the DC loop
       at 80 uA sensed and above (``h`` at the MHN threshold at 1.6 uA of
       copy current), which the DC argument left out.
     - minor
     - None kept. Three attempts (design note 4.11): a restored reset and
       a long MHD left dcstart at tt without a pulse, and a narrow MHD held
       ``h`` near vlg to 6 uA but shared the fate of the lockout replica
       at ss.
       With the Schmitt reset path ``rb`` is high at the DC point, so
       ``hd`` is low, MHD is off and ``h`` sits at vlg at both sinks.
     - Row ``dcstart`` at no sink and at 67 uA (80 uA sensed), from
       Newton solutions at every corner.
   * - 32
     - The reviewer's block bench of the integrator alone took the
       transient fallback at tt and found no Newton point at ss.
     - minor
     - The project's DC and AC benches run the whole circuit from generated
       guesses, and signoff notes any fallback. The block-alone benches
       carry no guesses.
     - Row ``dcstart`` at the three corners.
   * - 33
     - Releasing the lockout emits one pulse of 57 ns that no reset caused
       (the same case as finding 27).
     - minor
     - As finding 27.
     - Listed as ``lockout_pulse``.
   * - 34
     - The whole circuit's DC point is only barely unstable. From the same
       point at ss one run fired 6 pulses and another rested for 40 us,
       and the order of the devices in the netlist decided the row at tt
       after a change near ``out2``.
     - major
     - The reset path has DC hysteresis, so the DC point lies on the
       repelling middle branch (finding 35). Part of what looked like a
       barely unstable point was the integration method: Gear at 10 ns
       steps damps a mode that grows in a few ns, and dcstart now
       integrates by the trapezoidal rule (design notes 4.15 and 5.9).
     - Row ``dcstart`` at no sink and at 67 uA, and row ``hysteresis``.
   * - 35
     - Lock-up freedom rests on a numerical accident: the reset loop's DC
       point draws 133 uA at tt and 199 uA at ff, whether a transient
       leaves it depends on the netlist's order and the guesses, and at
       80 uA sensed no Newton point was found. Nothing in the topology
       makes that point repelling.
     - serious
     - A Schmitt transfer from ``iin`` to the switch drive: M3 on ``rb``
       and MHY/MHI on ``rst`` move the falling trip 100 to 172 mV below
       ``vth``, so the DC point lies on the middle branch. CPF and MPU are
       gone (design note 4.15). The DC and AC benches run the part parked.
     - Row ``hysteresis`` on ``benches/hysteresis.sp`` at every corner;
       row ``dcstart`` from Newton solutions at no sink and at 67 uA.
   * - 36
     - dcstart can pass on a failed operating point, and its planted
       fault (CPF a quarter size) is caught at ff alone.
     - major
     - The bench fails unless its first transient point is the Newton
       solution (``vref_start_mv``; the transient op is cut to 10 ns and
       kept only as a way to fail). The fault is now M3's gate on vlg,
       which leaves 12 to 16 mV of hysteresis against the 50 mV row.
     - Row ``dcstart``; fault ``integrator_m3_gate`` through row
       ``hysteresis``.
   * - 37
     - CPF kicks ``out2`` to -0.72 V at every reset, forward-biasing NMOS
       drains beside the bipolar core; 14 hv devices exceed 3.3 V.
     - major
     - CPF is gone (finding 35). ``sense_en``'s gate in the output stage
       sits in the middle of the stack, so no node floats on the drift of
       ``lkb`` (design note 4.17).
     - Row ``excursion`` on the mode bench (power-up, parked, counting
       at full scale, both mode changes) at every corner; ``make
       ratings`` prints every node's largest excursion at ff 3.6 V and
       ss 2.7 V; what stays above 3.3 V is listed as ``ratings``.
   * - 38
     - The start-up's release threshold follows the supply and meets a
       Q1 unit current at ff cold; one sample of ten keeps injecting and a
       67 uA sink step starts a limit cycle of vref.
     - serious
     - The release compares two of the core's own currents: the replica
       leg MR on vgp against eight npn13G2 units on vb (design note 2.8),
       redrawn.
     - Row ``startup_released`` on the startup bench, -40 and 125 C, 10
       samples a corner; ``make crossings-startup``, ``make
       crossings-startup-cold`` and ``make sink-step`` (``doc/runs.rst``).
   * - 39
     - Past full scale the sensor is biased from the rail it watches; the
       overrange record used an ideal sink.
     - minor
     - The overrange is recorded with physical defects that cannot pull
       vdds below ground, a resistive leak and a stuck-on sink, judged on
       vref and the count together as a tester does; no step escapes at
       ss and ff at 2.7 V or at tt.
     - ``make overrange`` (``doc/runs.rst`` section 4); the ideal-sink
       record stays as ``make overrange-sink``.
   * - 40
     - No mission mode: the comparator fires for the life of the part,
       with its ripple on vref and its current.
     - major
     - Pin ``sense_en``: low parks the integrator (``iin`` held, bias,
       comparator and hold-off off, ``pulse`` held low by the output gate
       at vddd levels) while the mirror stays in the supply path.
     - Rows ``mission_iq``, ``mission_ripple``, ``mission_pulses`` and
       ``mode_step`` on ``benches/mode.sp`` at every corner; the DC and
       AC benches run parked, the counting benches as a tester would.
   * - 41
     - Every figure is labelled schematic while the integrator is not
       drawn.
     - minor
     - Next: the integrator drawn as the fifth block.
     - Next; signoff's own table.
   * - 42
     - Datasheet gave counting-mode stress as start-up only, allowed vdds
       loads at power-up and gave no wait before the first count.
     - minor
     - Words in datasheet sections 2 and 3, pin tables.
     - None; ``make ratings`` runs counting mode only.
