* ENSOR comparator path swept open loop, up and down
* ============================================================================
* hysteresis.sp  Integrator alone, trip points of the Schmitt reset path
* ============================================================================

.include build/xschem/ensor_integrator.spice

* ----------------------------------------------------------------------------
* Supplies, 5 us ramp
* ----------------------------------------------------------------------------
* vdda and vdds share one source, so the rail lockout stays released.

vsupply  supply  0  pwl(0 0 5u {vdd})
rvdda    supply  vdda  1
rvdds    supply  vdds  1
vdigital digital 0  pwl(0 0 5u {vddd})
rvddd    digital vddd  1

* Counting mode
venable  enable  0  pwl(0 0 5u 0 5.002u {vddd})
renable  enable  sense_en  10k

* ----------------------------------------------------------------------------
* Bias and threshold
* ----------------------------------------------------------------------------
* As in integrator_rate.sp: one 1 uA vbn diode, and 0.6 V behind R3 with
* the reference's output capacitance.

ibias    vdda  vbn  1u
xbias    vbn   vbn  0  0  sg13_hv_nmos w=2u l=4u ng=1
cvbn     vbn   0    60f

vcore    ref   0    0.6
rref     ref   vth  121k
cvth     vth   0    6.8p

* ----------------------------------------------------------------------------
* Sweep of iin
* ----------------------------------------------------------------------------
* Up at 10 mV/us through vth, down at 20 mV/us through the falling trip.
* The source drives iin through 1 ohm, so the reset switch, fully on at up
* to about 1.2 mA, moves iin by no more than about 1 mV.

vsweep   sweep 0  pwl(0 0 6u 0 8u 0.55 18u 0.65 20u 0.75 22u 0.6 37u 0.3 39u 0 40u 0)
rsweep   sweep iin  1

* The hold-off would end each reset a few ns after it starts and blank the
* comparator for 0.6 to 1 us, so its ramp node is held above the MHN
* threshold. The path from iin to the switch drive is then static.
vhold    hold 0  {vddd}
rhold    hold xdut.h  10

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut     vdda 0 vddd iin vth vbn vdds pulse sense_en  ensor_integrator

cpulse   pulse 0  5f

.control
save iin pulse vth
tran 5n 40u 0 20n

set wr_singlescale
set wr_vecnames
wrdata hysteresis.dat v(iin) v(pulse) v(vth)
.endc

.end
