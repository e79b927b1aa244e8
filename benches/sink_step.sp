* ENSOR reference through a step of the bench sink
* ============================================================================
* sink_step.sp  Output and start-up release after a 67 uA sink step
* ============================================================================

.include spice/ensor.spice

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

* Bench sink on the sensed rail: none, then 67 uA from 40 us, as in the count
* bench
isink   vdds  0  pwl(0 0 40u 0 41u {sink})

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vref pulse xdut.xloop.xstartup.det
tran 5n 120u 0 10n

* vref over 5 us windows, which span several comparator resets
meas tran vref_before avg v(vref) from=35u to=40u
meas tran vref_after avg v(vref) from=115u to=120u
meas tran vref_low min v(vref) from=100u to=120u
meas tran vref_high max v(vref) from=100u to=120u
meas tran det_peak max v(xdut.xloop.xstartup.det) from=40u to=120u
meas tran det_released_v avg v(xdut.xloop.xstartup.det) from=119u to=120u
let vref_shift_mv = 1e3 * (vref_after - vref_before)
let vref_late_pp_mv = 1e3 * (vref_high - vref_low)
echo "vref_shift_mv = $&vref_shift_mv"
echo "vref_late_pp_mv = $&vref_late_pp_mv"
.endc

.end
