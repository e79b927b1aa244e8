* ENSOR pulses from the DC operating point
* ============================================================================
* dcstart.sp  Count transient started from the operating point, no ramp
* ============================================================================

.include spice/ensor.spice
.include benches/nodesets_dcstart.spice

.param sink = 0

* ----------------------------------------------------------------------------
* Supplies, steady
* ----------------------------------------------------------------------------
* The meters read the current into the vdd and vdda pins.

vsupply  supply  0     {vdd}
rvdd     supply  vdd_feed   1
vmeter   vdd_feed  vdd  0
rvdda    supply  vdda_feed  1
vmetera  vdda_feed vdda  0
vdigital digital 0     {vddd}
rvddd    digital vddd  1

* Sensor enabled, counting mode
vsense   sense_source 0  {vddd}
rsense   sense_source sense_en  50

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* Bench sink on the sensed rail: none, or 67 uA for 80 uA sensed
isink   vdds  0  {sink}

* ----------------------------------------------------------------------------
* Transient from the operating point
* ----------------------------------------------------------------------------
* Newton iteration finds the DC point from the guesses of make
* dcstart-nodesets. The reset loop's Schmitt transfer puts that point on
* its middle branch, so the transient must leave it. The transient op is
* cut to 10 ns: a failed Newton solution then starts the run from a
* reference that has not started, which measure.tcl rejects.
*
* The run integrates by the trapezoidal rule, which grows a mode exactly
* where the circuit does (its stability region is the left half-plane).
* Gear, the method of the other benches, damps a mode that grows faster
* than a few time steps: at tt with 10 ns steps the repelling point, whose
* growth takes a few ns, rested for 40 us, and with 2 ns steps it fired at
* 117 ns.

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
optran 1 1 1 1n 10n 0
option method=trap
save pulse vref vmeter#branch vmetera#branch
tran 10n 40u

let isupply = i(vmeter) + i(vmetera)
set wr_singlescale
set wr_vecnames
wrdata dcstart.dat v(pulse) isupply v(vref)
.endc

.end
