* ENSOR sensing mirror drop at 80 uA sensed
* ============================================================================
* drop.sp  Mirror operating point with an 80 uA sink on vdds
* ============================================================================

.param isense = 80u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply  supply  0     {vdd}
rvdd     supply  vdd   1
rvdda    supply  vdda  1

* ----------------------------------------------------------------------------
* Bias, loads and device under test
* ----------------------------------------------------------------------------
* The bias current is taken ahead of rvdda, so that the drop across rvdda
* reads the mirror's own current from vdda.

ibias   supply  vbn   1u
xbias   vbn     vbn   0  0  sg13_hv_nmos w=2u l=4u ng=1

* The mirror runs alone here: a bench source stands in for the integrator
* and holds its input at mid-ramp, and a bench diode biases vbn.
viout   iout    0     0.3
vsense  vdds    sink  0
isink   sink    0     {isense}

xdut  vdd vdda 0 vdds iout vbn reg reg ensor_mirror

.control
save supply vdd vdda vdds viout#branch vsense#branch
op

let drop_v     = v(vdd) - v(vdds)
let copy_ratio = i(viout) / i(vsense)
let ivdda_ua   = 1e6 * (v(supply) - v(vdda))
print drop_v copy_ratio ivdda_ua
.endc

.end
