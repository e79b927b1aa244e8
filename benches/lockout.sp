* ENSOR pulses around a rail lockout and its release
* ============================================================================
* lockout.sp  Pulses made by the rail lockout
* ============================================================================

.include spice/ensor.spice

.param sink = 0.4m

* ----------------------------------------------------------------------------
* Supplies, 10 us ramp
* ----------------------------------------------------------------------------

vsupply  supply  0  pwl(0 0 10u {vdd})
rvdd     supply  vdd   1
rvdda    supply  vdda  1
vdigital digital 0  pwl(0 0 10u {vddd})
rvddd    digital vddd  1

* Sensor enabled with the counter's supply, counting mode
vsense   sense_source 0  pwl(0 0 10u {vddd})
rsense   sense_source sense_en  50

* ----------------------------------------------------------------------------
* Device under test, its loads and the sink
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* 0.4 mA sink from 20 to 30 us, past the lockout at every corner
isink   vdds  0  pwl(0 0 20u 0 20.2u {sink} 30u {sink} 30.2u 0)

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save pulse vdds xdut.xloop.iout xdut.xloop.xintegrator.lkb xdut.xloop.xintegrator.rst xdut.xloop.xintegrator.s xdut.xloop.xintegrator.h xdut.xloop.xintegrator.en
tran 5n 36u 0 20n

* Pulses that rise while en is low
* A comparator decision needs en high, so a pulse that rises while the
* hold-off or the lockout holds en low was made by the lockout. The start-up
* and the sink are counted apart.
let pulse = v(pulse)
let enable = v(xdut.xloop.xintegrator.en)
let points = length(pulse)
let index = 1
let startup = 0
let sink = 0
while index < points
  if pulse[index - 1] < 0.6 & pulse[index] >= 0.6 & enable[index] < 0.6
    if time[index] < 15u
      let startup = startup + 1
    else
      let sink = sink + 1
    end
  end
  let index = index + 1
end
echo "startup_lockout_pulses = $&startup"
echo "lockout_pulses = $&sink"

set wr_singlescale
set wr_vecnames
wrdata lockout_nodes.dat v(pulse) v(vdds) v(xdut.xloop.iout) v(xdut.xloop.xintegrator.lkb) v(xdut.xloop.xintegrator.rst) v(xdut.xloop.xintegrator.s) v(xdut.xloop.xintegrator.h) v(xdut.xloop.xintegrator.en)
.endc

.end
