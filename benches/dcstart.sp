* ENSOR pulses from the DC operating point
* ============================================================================
* dcstart.sp  Count transient started from the operating point, no ramp
* ============================================================================

.include spice/ensor.spice
.include benches/nodesets_corner.spice

.param sink = 0

* ----------------------------------------------------------------------------
* Supplies, steady
* ----------------------------------------------------------------------------

vsupply  supply  0     {vdd}
rvdd     supply  vdd   1
rvdda    supply  vdda  1
vdigital digital 0     {vddd}
rvddd    digital vddd  1

* Sensor enabled, counting mode
vsense   sense_source 0  {vddd}
rsense   sense_source sense_en  50

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* Bench sink on the sensed rail, none for the row (67 uA gives 80 uA sensed)
isink   vdds  0  {sink}

* ----------------------------------------------------------------------------
* Transient from the operating point
* ----------------------------------------------------------------------------
* The starting guesses let Newton iteration find the DC point, where every
* gate between the comparator and the reset switch sits at mid-rail. The
* transient op is cut to 10 ns, so that a failed Newton solution cannot hand
* the run a settled start-up instead.

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
optran 1 1 1 1n 10n 0
save pulse xdut.xloop.xintegrator.h xdut.xloop.xintegrator.rst xdut.xloop.xintegrator.en
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata dcstart.dat v(pulse)
wrdata dcstart_nodes.dat v(xdut.xloop.xintegrator.h) v(xdut.xloop.xintegrator.rst) v(xdut.xloop.xintegrator.en)
.endc

.end
