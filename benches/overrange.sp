* ENSOR with a physical defect on the sensed rail, read as a tester would
* ============================================================================
* overrange.sp  Resistive leak or stuck-on sink on vdds, vref and rate
* ============================================================================

.include spice/ensor.spice

* No defect by default: the healthy part at the corner
.param leak  = 1e12
.param stuck = 0

* ----------------------------------------------------------------------------
* Supplies, 10 us ramp
* ----------------------------------------------------------------------------

vsupply  supply  0  pwl(0 0 10u {vdd})
rvdd     supply  vdd   1
rvdda    supply  vdda  1
vdigital digital 0  pwl(0 0 10u {vddd})
rvddd    digital vddd  1

* Sensor enabled with the counter's supply, counting mode
vsense   sense_source 0  pwl(0 0 10u {vddd})
rsense   sense_source sense_en  50

* ----------------------------------------------------------------------------
* Device under test, its loads and the defect
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* Resistive leak from vdds to ground
rleak   vdds  0  {leak}

* Stuck-on transistor: its current saturates at the set value above a few
* hundred millivolts and falls to zero with vdds, as a MOS sink's does, so
* it can never pull vdds below ground.
bstuck  vdds  0  i = {stuck} * tanh(max(v(vdds), 0) / 0.3)

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save pulse vref vdds

* Nominal runs only, so 20 ns steps between edges (count.sp takes 10 ns for
* its mismatch samples)
tran 5n 60u 0 20n

set wr_singlescale
set wr_vecnames
wrdata overrange.dat v(pulse) v(vref) v(vdds)
.endc

.end
