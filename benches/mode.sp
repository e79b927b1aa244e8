* ENSOR mission mode, left and entered again
* ============================================================================
* mode.sp  Parked sensor, its exit and entry, node excursions
* ============================================================================

.include spice/ensor.spice

* Every node of the circuit as simulated, written by make from its netlists
.include build/mode/saves.spice

.param sink = 67u

* ----------------------------------------------------------------------------
* Supplies, 10 us ramp
* ----------------------------------------------------------------------------
* vdd and vdda share one source, as on a tester. The meters read the
* current into each pin.

vsupply  supply  0  pwl(0 0 10u {vdd})
rvdd     supply  vdd_feed   1
vmeter   vdd_feed  vdd  0
rvdda    supply  vdda_feed  1
vmetera  vdda_feed vdda  0
vdigital digital 0  pwl(0 0 10u {vddd})
rvddd    digital vddd  1

* Parked from power-up, counting from 30 to 40 us, then parked again
vsense   sense_source 0  pwl(0 0 30u 0 30.002u {vddd} 40u {vddd} 40.002u 0)
rsense   sense_source sense_en  50

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* Full scale once the exit has settled, so that the counting run is short
isink   vdds  0  pwl(0 0 31u 0 31.2u {sink})

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

.save i(vmeter) i(vmetera) v(sense_en)

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
tran 5n 42u 0 10n

let ivdd  = i(vmeter)
let ivdda = i(vmetera)
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(pulse) ivdd ivdda v(vref) v(sense_en)
wrdata mode_nodes.dat all
.endc

.end
