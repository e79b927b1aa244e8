* ENSOR terminal voltages of every hv MOS over start-up and counting
* ============================================================================
* ratings.sp  Whole circuit from the supply ramp to full-scale pulses
* ============================================================================

.include spice/ensor.spice

* Nodes of every hv MOS, written by scripts/ratings.tcl
.include build/ratings/saves.spice

.param sink = 67u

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
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* Bench sink on the sensed rail: none, then 80 uA sensed in all
isink   vdds  0  pwl(0 0 62u 0 63u {sink})

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
tran 5n 82u
rusage time
set wr_singlescale
set wr_vecnames
wrdata ratings.dat all
.endc

.end
