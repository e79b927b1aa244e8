* ENSOR model pulse rate at one sink current
* ============================================================================
* rate.sp  Model pulse train with a steady sink on vdds
* ============================================================================

.param sink = 100u

vsupply  supply  0  pwl(0 0 10u {vdd})
rvdd     supply  vdd_feed   1
vmeter   vdd_feed  vdd  0
rvdda    supply  vdda  1
vdigital digital 0  pwl(0 0 10u {vddd})
rvddd    digital vddd  1

* Sensor enabled with the counter's supply, counting mode
vsense   sense_source 0  pwl(0 0 10u {vddd})
rsense   sense_source sense_en  50

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

isink   vdds  0  pwl(0 0 12u 0 13u {sink})

.control
save vmeter#branch pulse vref
tran 5n 60u 0 5n
let ivdd = i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata rate.dat v(pulse) ivdd v(vref)
.endc

.end
