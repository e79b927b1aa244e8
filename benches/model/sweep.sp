* ENSOR model output against temperature
* ============================================================================
* sweep.sp  Model output from -40 to 125 C at the corner supply
* ============================================================================

vsupply  supply  0     {vdd}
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

.control
save vref
dc temp -40 125 0.5
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(vref)
.endc

.end
