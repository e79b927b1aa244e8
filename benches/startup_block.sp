* ENSOR start-up circuit with the core and OTA from a supply ramp
* ============================================================================
* startup_block.sp  Output after a 10 us ramp, and the release margin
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
xstartup  vdds 0 vgp vb vbn          ensor_startup

cvref   vref  0  1p

* ----------------------------------------------------------------------------
* Release margin
* ----------------------------------------------------------------------------
* From 40 us a switch holds det at the level of vb, where MKB has no gate
* drive, and vhold reads what the replica bipolars sink beyond the pull-up.
* A second start-up has its bipolars off (vb at 0) and kick held at vdds, as
* after release, and its det held at the same level; vpullup reads its
* pull-up alone. The margin is the sink over the pull-up.

bhold    hold_level 0  v=v(vb)
shold    hold_level hold_meter  close 0  hold_switch
vhold    hold_meter xstartup.det  0
vclose   close 0  pwl(0 0 40u 0 40.1u 1)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

xpullup  vdds 0 vgp 0 0              ensor_startup
vkick    xpullup.kick vdds  0
bpullup  pullup_level 0  v=v(vb)
vpullup  pullup_level xpullup.det  0

.control
* The extracted bipolars carry nx alone. Self-heating is switched off for
* every npn13G2 here, as in the schematics, because its thermal node stalls
* the solver at these currents.
alterparam npn13g2 selft=0
reset
save vref vb vhold#branch vpullup#branch
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata startup_block.dat v(vref)

* The same run again, on to the held det. The pull-up leaves xpullup.det,
* so its meter reads negative.
tran 10n 46u
meas tran held avg vhold#branch from=44u to=46u
meas tran pullup avg vpullup#branch from=44u to=46u
let pullup_na = -1e9 * pullup
let sink_na = 1e9 * held + pullup_na
let release_margin = sink_na / pullup_na
echo "pullup_na = $&pullup_na"
echo "sink_na = $&sink_na"
echo "release_margin = $&release_margin"
.endc

.end
