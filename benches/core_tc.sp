* ENSOR core with its OTA and start-up against temperature
* ============================================================================
* core_tc.sp  Core output from -40 to 125 C on a bench supply
* ============================================================================

* The OTA and start-up close the core loop from their extracted layouts
* (make companions). The sensed rail comes straight from the bench supply,
* without the sensing mirror.

.include build/extracted/ensor_ota.spice
.include build/extracted/ensor_startup.spice

* ----------------------------------------------------------------------------
* Supply and blocks
* ----------------------------------------------------------------------------

vsupply  supply  0     {vdd}
rvdds    supply  vdds  1

xcore     vdds 0 vgp va vb vref vbn  ensor_core
xota      vdds 0 va vb vgp vbn       ensor_ota
xstartup  vdds 0 vgp vb vbn          ensor_startup

cvref   vref  0  1p

* Starting guesses near the typical solution
.nodeset v(vref)=0.6 v(va)=0.6 v(vb)=0.6 v(vbn)=0.78 v(vgp)={vdd-1.16}
+ v(xota.n1)={vdd-0.8} v(xota.g1)={vdd-0.76} v(xota.vbp)={vdd-1.16}
+ v(xota.tail)=1.38 v(xota.f1)=0.39 v(xota.f2)=0.39 v(xota.vcn)=1.12
+ v(xota.nz)={vdd-1.16} v(xstartup.det)=0.15 v(xstartup.vst)={vdd-0.85}
+ v(xstartup.kick)={vdd-0.35} v(xstartup.hys)={vdd-0.4} v(xstartup.kx)={vdd-1.75}

* ----------------------------------------------------------------------------
* Two sweeps outward from 27 C
* ----------------------------------------------------------------------------

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vref
dc temp 27 -40 -1
set wr_singlescale
set wr_vecnames
wrdata core_tc.dat v(vref)

dc temp 27 125 1
unset wr_vecnames
set appendwrite
wrdata core_tc.dat v(vref)
.endc

.end
