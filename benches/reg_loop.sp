* ENSOR cascode regulation loop gain
* ============================================================================
* reg_loop.sp  Regulation loop broken at reggate, 12 uA and 80 uA
* ============================================================================

.param isense = 12u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply  supply  0     {vdd}
rvdd     supply  vdd   1
rvdda    supply  vdda  1

* ----------------------------------------------------------------------------
* Bias, loads and device under test
* ----------------------------------------------------------------------------

ibias   supply  vbn   1u
xbias   vbn     vbn   0  0  sg13_hv_nmos w=2u l=4u ng=1

* The mirror runs alone here: a bench source stands in for the integrator
* and holds its input at mid-ramp, and a bench diode biases vbn.
viout   iout    0     0.3
vsense  vdds    sink  0
isink   sink    0     {isense}

xdut  vdd vdda 0 vdds iout vbn regout reggate ensor_mirror

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* The inductor closes the loop at DC and opens it above a few microhertz, and
* the capacitor drives reggate from the test source.

lbreak   regout  reggate  1T
cinject  inject  reggate  1T
vinject  inject  0        dc 0 ac 1

.control
save regout reggate vdds xdut.copy viout#branch vsense#branch
set wr_singlescale
set wr_vecnames

* Quiescent current
op
let copy_ratio = i(viout) / i(vsense)
let offset_uv  = 1e6 * (v(xdut.copy) - v(vdds))
print copy_ratio offset_uv

ac dec 40 1 1G
let loop     = -v(regout) / v(reggate)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata reg_loop_iq.dat loop_db loop_deg

* Full scale
alterparam isense = 80u
reset
op
let copy_ratio = i(viout) / i(vsense)
let offset_uv  = 1e6 * (v(xdut.copy) - v(vdds))
print copy_ratio offset_uv

ac dec 40 1 1G
let loop     = -v(regout) / v(reggate)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata reg_loop_fs.dat loop_db loop_deg
.endc

.end
