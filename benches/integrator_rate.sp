* ENSOR integrator pulse rate at a fixed copy current
* ============================================================================
* integrator_rate.sp  Integrator alone, period, dead time and hold-off
* ============================================================================

.include build/xschem/ensor_integrator.spice

.param copy = 1.6u

* ----------------------------------------------------------------------------
* Supplies, 5 us ramp
* ----------------------------------------------------------------------------
* vdda and vdds share one source, so the rail lockout stays released.

vsupply  supply  0  pwl(0 0 5u {vdd})
rvdda    supply  vdda  1
rvdds    supply  vdds  1
vdigital digital 0  pwl(0 0 5u {vddd})
rvddd    digital vddd  1

* Counting mode: sense_en follows vddd through 2 ns edges and 10 kohm
venable  enable  0  pwl(0 0 5u 0 5.002u {vddd})
renable  enable  sense_en  10k

* ----------------------------------------------------------------------------
* Bias and threshold
* ----------------------------------------------------------------------------
* vbn comes from a 1 uA diode of the core's bias size. The threshold source
* stands in for the core output, 0.6 V behind R3 (two rppd strings of
* 931.5 um in parallel) with CREF and the 1 pF bench load on vref.

ibias    vdda  vbn  1u
xbias    vbn   vbn  0  0  sg13_hv_nmos w=2u l=4u ng=1
cvbn     vbn   0    60f

vcore    ref   0    0.6
rref     ref   vth  121k
cvth     vth   0    6.8p

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
* A bench current source feeds iin in place of the mirror's cascode output.
* It starts after the supply ramp, because an ideal source into an idle
* integrator would pump iin far above the rails.

icopy    vdda  iin  pwl(0 0 5u 0 6u {copy})

xdut     vdda 0 vddd iin vth vbn vdds pulse sense_en  ensor_integrator

cpulse   pulse 0  5f

.control
save iin pulse vth xdut.h xdut.en
tran 1n 60u

set wr_singlescale
set wr_vecnames
wrdata integrator_rate.dat v(iin) v(pulse) v(vth) v(xdut.h) v(xdut.en)
.endc

.end
