* ENSOR output against temperature, sensor inserted
* ============================================================================
* tc.sp  Reference output from -40 to 125 C, whole circuit
* ============================================================================

.include spice/ensor.spice
.include benches/nodesets_27c.spice

* ----------------------------------------------------------------------------
* Supplies and device under test
* ----------------------------------------------------------------------------

vsupply  supply  0     {vdd}
rvdd     supply  vdd   1
rvdda    supply  vdda  1
vdigital digital 0     {vddd}
rvddd    digital vddd  1

* Sensor parked, mission mode
vsense   sense_source 0  0
rsense   sense_source sense_en  50

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* ----------------------------------------------------------------------------
* Two sweeps outward from 27 C
* ----------------------------------------------------------------------------
* Each sweep starts from the Newton solution at 27 C and follows it in half
* degree steps, which the integrator's mid-rail DC point needs when cold.

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vref
dc temp 27 -40 -0.5
set wr_singlescale
set wr_vecnames
wrdata tc.dat v(vref)

dc temp 27 125 0.5
unset wr_vecnames
set appendwrite
wrdata tc.dat v(vref)
.endc

.end
