* ENSOR supply rejection, sensor inserted
* ============================================================================
* psrr.sp  Reference output against supply ripple, 1 kHz to 1 MHz
* ============================================================================

.include spice/ensor.spice
.include benches/nodesets_corner.spice

* ----------------------------------------------------------------------------
* Supplies and device under test
* ----------------------------------------------------------------------------
* vdd and vdda ripple together, as one supply on chip.

vsupply  supply  0     dc {vdd} ac 1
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

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vref
ac dec 20 1k 1meg
let gain_db = db(v(vref))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat gain_db
.endc

.end
