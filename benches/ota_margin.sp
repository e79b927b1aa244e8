* ENSOR OTA phase margin with the core and start-up
* ============================================================================
* ota_margin.sp  Core loop gain through the OTA on a bench supply
* ============================================================================

* The core and start-up come in from their extracted layouts (make
* companions). The sensed rail comes straight from the bench supply.

.include build/extracted/ensor_core.spice
.include build/extracted/ensor_startup.spice

* ----------------------------------------------------------------------------
* Supply and blocks with the break
* ----------------------------------------------------------------------------

vsupply  supply  0     {vdd}
rvdds    supply  vdds  1

xcore     vdds 0 vgp_legs va vb vref vbn  ensor_core
xota      vdds 0 va vb vgp_ota vbn        ensor_ota
xstartup  vdds 0 vb vbn                   ensor_startup

cvref   vref  0  1p

* Series voltage and shunt current injection, one at a time
vinject  vgp_legs  vgp_ota  dc 0 ac 1
iinject  0         vgp_ota  dc 0 ac 0

* Starting guesses near the cold solution, where Newton iteration is hardest.
* The typical and hot corners converge from them too.
.nodeset v(vref)=0.6 v(va)=0.71 v(vb)=0.71 v(vbn)=0.87
+ v(vgp_legs)={vdd-1.19} v(vgp_ota)={vdd-1.19}
+ v(xota.n1)={vdd-0.89} v(xota.g1)={vdd-0.85} v(xota.vbp)={vdd-1.19}
+ v(xota.tail)=1.59 v(xota.f1)=0.37 v(xota.f2)=0.37 v(xota.vcn)=1.17
+ v(xota.nz)={vdd-1.19} v(xcore.vcp)={vdd-1.8} v(xcore.ve)=0.67
+ v(xstartup.det)=0.17 v(xstartup.vst)={vdd-0.94}

* ----------------------------------------------------------------------------
* Loop gain from both injections
* ----------------------------------------------------------------------------
* The two injections are combined as T = (Tv Ti - 1) / (Tv + Ti + 2), because
* the OTA output impedance is not small against the leg gates at high
* frequency.

.control
save vgp_legs vgp_ota vinject#branch
ac dec 20 1 1g
let voltage_gain = -v(vgp_ota) / v(vgp_legs)

alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 1g
let current_gain = (1 + i(vinject)) / (-i(vinject))

let loop = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
set wr_singlescale
set wr_vecnames
wrdata ota_margin.dat magnitude phase

meas ac unity_hz when magnitude=0 fall=1
meas ac gain_10k_db find magnitude at=10e3
.endc

.end
