* ENSOR line regulation, sensor inserted
* ============================================================================
* line.sp  Reference output against supply, 2.7 to 3.6 V, whole circuit
* ============================================================================

.include spice/ensor.spice
.include benches/nodesets_line.spice

.param supply_v = {vdd}

* ----------------------------------------------------------------------------
* Supplies and device under test
* ----------------------------------------------------------------------------

vsupply  supply  0     {supply_v}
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
* Supply steps of 100 mV, each a Newton solution
* ----------------------------------------------------------------------------
* A DC sweep loses the solution when cold, because the integrator's DC point
* has a very high loop gain. Each supply is therefore solved as an operating
* point of its own, from guesses that scripts/nodesets.tcl took from the
* solution at that supply and corner.

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
set supplies = ( )
set outputs = ( )
let tenths = 27
while tenths <= 36
  let supply_now = tenths / 10
  alterparam supply_v = $&supply_now
  reset
  op
  let vref_now = v(vref)
  set supplies = ( $supplies $&supply_now )
  set outputs = ( $outputs $&vref_now )
  let tenths = tenths + 1
end

setplot new
compose supply values $supplies
compose vref values $outputs
setscale supply
set wr_singlescale
set wr_vecnames
wrdata line.dat vref
.endc

.end
