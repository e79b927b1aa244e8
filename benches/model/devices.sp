* ENSOR kit devices of the core for the model
* ============================================================================
* devices.sp  npn13G2 unit at two currents, replica base current, rppd unit,
*             three temperatures
* ============================================================================

* ----------------------------------------------------------------------------
* Diode-connected npn13G2 units at the Q2 and Q1 unit currents
* ----------------------------------------------------------------------------

.param unit_low  = 16n
.param unit_high = 128n

ilow   0  dlow   {unit_low}
xqlow  dlow  dlow  0  0  npn13G2 Nx=1
ihigh  0  dhigh  {unit_high}
xqhigh dhigh dhigh 0  0  npn13G2 Nx=1

* ----------------------------------------------------------------------------
* One npn13G2 unit of the start-up's replica QR, whose base is on vb beside
* Q1: base at the voltage of a Q1 unit at its current, collector at the
* 0.16 V where MCL clamps det once released. The meter reads its base
* current, which the core's vb leg supplies.
* ----------------------------------------------------------------------------

ebase  qrdrive 0  dhigh 0  1
vbase  qrdrive qrbase  0
vclamp qrcoll  0  0.16
xqr    qrcoll qrbase 0 0  npn13G2 Nx=1

* ----------------------------------------------------------------------------
* One rppd unit of the core's resistor row at 1 uA
* ----------------------------------------------------------------------------

iunit  0  runit  1u
xrunit runit 0 0 rppd w=1u l=34.5u m=1 b=0

.control
alterparam npn13g2 selft=0
reset
save dlow dhigh runit vbase#branch
dc temp -40 125 82.5
set wr_singlescale
set wr_vecnames
wrdata devices.dat v(dlow) v(dhigh) v(runit) i(vbase)
.endc

.end
