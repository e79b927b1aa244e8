* ENSOR supply current with the sensor running and no sink
* ============================================================================
* iq.sp  Supply current of the whole circuit, bench sink excluded
* ============================================================================

.include spice/ensor.spice

* ----------------------------------------------------------------------------
* Supplies, 10 us ramp
* ----------------------------------------------------------------------------

vsupply  supply  0  pwl(0 0 10u {vdd})
rvdd     supply  vdd_feed   1
vmeter   vdd_feed  vdd  0
rvdda    supply  vdda_feed  1
vmetera  vdda_feed vdda 0
vdigital digital 0  pwl(0 0 10u {vddd})
rvddd    digital vddd  1

* Sensor enabled with the counter's supply, counting mode
vsense   sense_source 0  pwl(0 0 10u {vddd})
rsense   sense_source sense_en  50

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vmeter#branch vmetera#branch pulse
tran 10n 50u

let ivdd  = i(vmeter)
let ivdda = i(vmetera)
set wr_singlescale
set wr_vecnames
wrdata iq.dat ivdd ivdda pulse
.endc

.end
