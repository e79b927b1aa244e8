* ENSOR start-up circuit with the core and OTA from a supply ramp
* ============================================================================
* startup_block.sp  Reference output after a 10 us ramp, start-up drawn
* ============================================================================

* The core and OTA come from their extracted layouts (make companions). The
* sensed rail comes from the bench supply through 1 ohm, without the sensing
* mirror.

.include build/extracted/ensor_core.spice
.include build/extracted/ensor_ota.spice

* ----------------------------------------------------------------------------
* Supply, 10 us ramp
* ----------------------------------------------------------------------------

vsupply  supply  0     pwl(0 0 10u {vdd})
rvdds    supply  vdds  1

* ----------------------------------------------------------------------------
* Blocks and load
* ----------------------------------------------------------------------------

xcore     vdds 0 vgp va vb vref vbn  ensor_core
xota      vdds 0 va_ota vb vgp vbn   ensor_ota

* A forced offset on the OTA's va input, 0 V unless a run sets it
.param offset = 0
voffset   va_ota va  {offset}
xstartup  vdds 0 vb vbn              ensor_startup

cvref   vref  0  1p

.control
* The extracted QR carries nx alone. Self-heating is switched off for every
* npn13G2 here, as in the schematics, because its thermal node stalls the
* solver at these currents.
alterparam npn13g2 selft=0
reset
save vref
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata startup_block.dat v(vref)
.endc

.end
