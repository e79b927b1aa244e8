* ENSOR start-up and pulses from a slow supply ramp
* ============================================================================
* ramp.sp  Whole circuit from a 1 ms supply ramp, counting
* ============================================================================

.include spice/ensor.spice

.param ramp = 1m

* ----------------------------------------------------------------------------
* Supplies, slow ramp
* ----------------------------------------------------------------------------

vsupply  supply  0  pwl(0 0 {ramp} {vdd})
rvdd     supply  vdd   1
rvdda    supply  vdda  1
vdigital digital 0  pwl(0 0 {ramp} {vddd})
rvddd    digital vddd  1

* Sensor enabled with the counter's supply, counting mode
vsense   sense_source 0  pwl(0 0 {ramp} {vddd})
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
* Steps of at most 20 ns: with 50 ns the run at ff, -40 C stopped at
* 0.51 ms with "timestep too small" in a Q1 unit (design note 5.12)
tran 20n 1.04m 0 20n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(pulse)

meas tran vref_final_v avg v(vref) from=1.03m to=1.04m
.endc

.end
