* ENSOR kit devices of the core for the model
* ============================================================================
* devices.sp  npn13G2 unit at two currents, rppd unit, three temperatures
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
* One rppd unit of the core's resistor row at 1 uA
* ----------------------------------------------------------------------------

iunit  0  runit  1u
xrunit runit 0 0 rppd w=1u l=34.5u m=1 b=0

.control
alterparam npn13g2 selft=0
reset
save dlow dhigh runit
dc temp -40 125 82.5
set wr_singlescale
set wr_vecnames
wrdata devices.dat v(dlow) v(dhigh) v(runit)
.endc

.end
