* ENSOR output spread, one mismatch sample
* ============================================================================
* spread.sp  Reference output at one temperature, whole circuit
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

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vref
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc

.end
