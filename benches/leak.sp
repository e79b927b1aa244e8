* ENSOR with a leak on the sensed rail, which must count zero
* ============================================================================
* leak.sp  Near-short on vdds, pulses counted after start-up
* ============================================================================

.include spice/ensor.spice

.param leak = 1.5k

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
* Device under test, its loads and the fault
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f
rleak   vdds  0  {leak}

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save pulse vdds
tran 10n 60u
meas tran vdds_v find v(vdds) at=59u
set wr_singlescale
set wr_vecnames
wrdata leak.dat pulse
.endc

.end
