* ENSOR line regulation, sensor inserted
* ============================================================================
* line.sp  Reference output against supply, 2.7 to 3.6 V, whole circuit
* ============================================================================

.include spice/ensor.spice
.include benches/nodesets_corner.spice

* ----------------------------------------------------------------------------
* Supplies and device under test
* ----------------------------------------------------------------------------

vsupply  supply  0     {vdd}
rvdd     supply  vdd   1
rvdda    supply  vdda  1
vdigital digital 0     {vddd}
rvddd    digital vddd  1

xdut  vdd vdda vddd 0 vref vdds pulse ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* ----------------------------------------------------------------------------
* Two sweeps outward from the corner supply
* ----------------------------------------------------------------------------
* The starting guesses hold at the corner supply, so each sweep starts from
* the Newton solution there and follows it to one end of the range.

.control
save vref
let start_v = @vsupply[dc]
set start = $&start_v
dc vsupply $start 3.6 0.01
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vref)

dc vsupply $start 2.7 -0.01
unset wr_vecnames
set appendwrite
wrdata line.dat v(vref)
.endc

.end
