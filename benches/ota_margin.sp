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
xstartup  vdds 0 vgp_legs vb vbn          ensor_startup

cvref   vref  0  1p

* Series voltage and shunt current injection, one at a time
vinject  vgp_legs  vgp_ota  dc 0 ac 1
iinject  0         vgp_ota  dc 0 ac 0

* Starting guesses at the cold solution at 2.7 V and at the typical one
* above. Newton iteration reaches the hot corner from the typical guesses
* but not from the cold ones, and the slow cold corner only from its own.
.nodeset v(vref)=0.6 v(va)={vdd < 3 ? 0.71 : 0.6} v(vb)={vdd < 3 ? 0.71 : 0.6}
+ v(vbn)={vdd < 3 ? 0.87 : 0.78} v(xcore.ve)={vdd < 3 ? 0.67 : 0.53}
+ v(vgp_legs)={vdd < 3 ? vdd-1.19 : vdd-1.16} v(vgp_ota)={vdd < 3 ? vdd-1.19 : vdd-1.16}
+ v(xota.n1)={vdd < 3 ? vdd-0.89 : vdd-0.8} v(xota.g1)={vdd < 3 ? vdd-0.85 : vdd-0.76}
+ v(xota.vbp)={vdd < 3 ? vdd-1.19 : vdd-1.16} v(xota.nz)={vdd < 3 ? vdd-1.19 : vdd-1.16}
+ v(xota.tail)={vdd < 3 ? 1.59 : 1.38} v(xota.vcn)={vdd < 3 ? 1.17 : 1.12}
+ v(xota.f1)={vdd < 3 ? 0.37 : 0.39} v(xota.f2)={vdd < 3 ? 0.37 : 0.39}
+ v(xcore.vcp)={vdd < 3 ? vdd-1.8 : vdd-1.7}
+ v(xstartup.det)=0.15 v(xstartup.vst)={vdd < 3 ? vdd-0.87 : vdd-0.85}
+ v(xstartup.kick)={vdd < 3 ? vdd-0.5 : vdd-0.35} v(xstartup.hys)={vdd < 3 ? vdd-0.33 : vdd-0.4}
+ v(xstartup.kx)={vdd < 3 ? vdd-1.8 : vdd-1.75}

* ----------------------------------------------------------------------------
* Loop gain from both injections
* ----------------------------------------------------------------------------
* The two injections are combined as T = (Tv Ti - 1) / (Tv + Ti + 2), because
* the OTA output impedance is not small against the leg gates at high
* frequency.

.control
* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
alterparam npn13g2 selft=0
reset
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
