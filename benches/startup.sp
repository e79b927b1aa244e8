* ENSOR start-up from a supply ramp
* ============================================================================
* startup.sp  Reference output after a 10 us supply ramp
* ============================================================================

.include spice/ensor.spice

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

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vref pulse
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vref)

* A sensor that never pulses voids the run
meas tran first_pulse when v(pulse)=0.5 rise=1
let first_pulse_us = 1e6 * first_pulse
echo "first_pulse_us = $&first_pulse_us"
.endc

.end
