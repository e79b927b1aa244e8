* ENSOR pulse rate against sensed current
* ============================================================================
* count.sp  Pulse rate at the quiescent current and at 80 uA
* ============================================================================

.include spice/ensor.spice

.param sink = 67u

* ----------------------------------------------------------------------------
* Supplies, 10 us ramp
* ----------------------------------------------------------------------------
* vdd and vdda share one source, as on a tester. The meters read the
* current into each pin.

vsupply  supply  0  pwl(0 0 10u {vdd})
rvdd     supply  vdd_feed   1
vmeter   vdd_feed  vdd  0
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

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vmeter#branch pulse vref

* Steps of up to 10 ns between edges. Against the 5 ns default, 20 ns moved
* no count error by more than 0.001%, but one mismatch run at ss then stopped
* with timestep too small in a Q1 unit.
tran 5n 82u 0 10n

let ivdd = i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata count.dat v(pulse) ivdd v(vref)
.endc

.end
