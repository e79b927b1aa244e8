* ENSOR reference on transistors for the model
* ============================================================================
* reference.sp  Output, core legs and pin currents against temperature
* ============================================================================

.include benches/nodesets_27c.spice

* ----------------------------------------------------------------------------
* Supplies and device under test
* ----------------------------------------------------------------------------

vsupply  corner  0       {vdd}
vline    supply  corner  0
rvdd     supply  vdd_feed  1
vmeter   vdd_feed  vdd  0
rvdda    supply  vdda_feed  1
vmetera  vdda_feed vdda  0
vdigital digital 0     {vddd}
rvddd    digital vddd  1

* Sensor parked, mission mode
vsense   sense_source 0  0
rsense   sense_source sense_en  50

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
* Temperature runs outward from 27 C in half degree steps, as in the tc
* bench. vline then steps the supply by 50 mV either side at 27 C for the
* line slope, where the nodesets hold.

.control
alterparam npn13g2 selft=0
reset
save vref xdut.xloop.va xdut.xloop.vb vmeter#branch vmetera#branch

dc temp 27 -40 -0.5
set wr_singlescale
set wr_vecnames
let ivdd  = i(vmeter)
let ivdda = i(vmetera)
wrdata reference.dat v(vref) v(xdut.xloop.va) v(xdut.xloop.vb) ivdd ivdda

dc temp 27 125 0.5
let ivdd  = i(vmeter)
let ivdda = i(vmetera)
unset wr_vecnames
set appendwrite
wrdata reference.dat v(vref) v(xdut.xloop.va) v(xdut.xloop.vb) ivdd ivdda

option temp=27
dc vline -0.05 0.05 0.05
set wr_vecnames
unset appendwrite
wrdata line.dat v(vref)
.endc

.end
