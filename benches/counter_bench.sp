* ENSOR counter RTL around the Verilog-A model of the sensor
* ============================================================================
* counter_bench.sp  Counter windows on the model's pulses
* ============================================================================

.subckt ensor vdd vdda vddd vss vref vdds pulse sense_en
nmodel vdd vdda vddd vss vref vdds pulse sense_en ensor_model
.ends ensor
.model ensor_model ensor

.param vdd       = 3.3
.param vddd      = 1.2
.param sensor    = 1
.param sense     = 1
.param sink      = 20u
.param clock_f   = 20e6
.param win_sel   = 0
.param lim_lo    = 1
.param lim_hi    = 4095
.param start1    = 30.025u
.param start2    = 1
.param start3    = 2
.param reset_at  = 1
.param reset_for = 1u
.param stop      = 135u

.param period    = {1 / clock_f}
.param width     = {4 * period}
.csparam stop = {stop}

* ----------------------------------------------------------------------------
* Supplies, 10 us ramp
* ----------------------------------------------------------------------------
* sensor = 0 holds the sensor's supply at ground while the counter runs,
* and sense = 0 keeps the sensor parked in mission mode.

vsupply  supply  0  pwl(0 0 10u {vdd * sensor})
rvdd     supply  vdd   1
rvdda    supply  vdda  1
vdigital digital 0  pwl(0 0 10u {vddd})
rvddd    digital vddd  1
vsense   sense_source 0  pwl(0 0 10u {vddd * sense})
rsense   sense_source sense_en  50

* ----------------------------------------------------------------------------
* Model and its loads
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* Bench sink on the sensed rail, after the supplies are up
isink   vdds  0  pwl(0 0 14u 0 15u {sink})

* ----------------------------------------------------------------------------
* Tester signals through 50 ohm
* ----------------------------------------------------------------------------
* Up to three starts, each four clock periods wide, and one reset during
* the run. Times past stop are never reached.

vclock  clock_source 0 pulse(0 {vddd} 0 2n 2n {0.5 * period - 2n} {period})
rclock  clock_source clock 50

vreset  reset_source 0 pwl(0 0 12u 0 12.002u {vddd}
+                          {reset_at} {vddd} {reset_at + 2n} 0
+                          {reset_at + reset_for} 0 {reset_at + reset_for + 2n} {vddd})
rreset  reset_source reset_n 50

vstart  start_source 0 pwl(0 0
+                          {start1} 0 {start1 + 2n} {vddd} {start1 + width} {vddd} {start1 + width + 2n} 0
+                          {start2} 0 {start2 + 2n} {vddd} {start2 + width} {vddd} {start2 + width + 2n} 0
+                          {start3} 0 {start3 + 2n} {vddd} {start3 + width} {vddd} {start3 + width + 2n} 0)
rstart  start_source start 50

* ----------------------------------------------------------------------------
* Window and limits on the pins
* ----------------------------------------------------------------------------

.subckt pin_bit out weight=1 value=0
vbit  out 0  {vddd * (floor(value / weight) - 2 * floor(value / (2 * weight)))}
.ends pin_bit

xwin1  win1  pin_bit weight=2 value={win_sel}
xwin0  win0  pin_bit weight=1 value={win_sel}

xlo11  lo11  pin_bit weight=2048 value={lim_lo}
xlo10  lo10  pin_bit weight=1024 value={lim_lo}
xlo9   lo9   pin_bit weight=512  value={lim_lo}
xlo8   lo8   pin_bit weight=256  value={lim_lo}
xlo7   lo7   pin_bit weight=128  value={lim_lo}
xlo6   lo6   pin_bit weight=64   value={lim_lo}
xlo5   lo5   pin_bit weight=32   value={lim_lo}
xlo4   lo4   pin_bit weight=16   value={lim_lo}
xlo3   lo3   pin_bit weight=8    value={lim_lo}
xlo2   lo2   pin_bit weight=4    value={lim_lo}
xlo1   lo1   pin_bit weight=2    value={lim_lo}
xlo0   lo0   pin_bit weight=1    value={lim_lo}

xhi11  hi11  pin_bit weight=2048 value={lim_hi}
xhi10  hi10  pin_bit weight=1024 value={lim_hi}
xhi9   hi9   pin_bit weight=512  value={lim_hi}
xhi8   hi8   pin_bit weight=256  value={lim_hi}
xhi7   hi7   pin_bit weight=128  value={lim_hi}
xhi6   hi6   pin_bit weight=64   value={lim_hi}
xhi5   hi5   pin_bit weight=32   value={lim_hi}
xhi4   hi4   pin_bit weight=16   value={lim_hi}
xhi3   hi3   pin_bit weight=8    value={lim_hi}
xhi2   hi2   pin_bit weight=4    value={lim_hi}
xhi1   hi1   pin_bit weight=2    value={lim_hi}
xhi0   hi0   pin_bit weight=1    value={lim_hi}

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
* Bridges switch at one threshold, so no input is ever unknown. The
* outputs stay digital and are written out as events.

abridge_in [clock reset_n start win1 win0 pulse
+           lo11 lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+           hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0]
+          [d_clock d_reset_n d_start d_win1 d_win0 d_pulse
+           d_lo11 d_lo10 d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+           d_hi11 d_hi10 d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+          bridge_in
.model bridge_in adc_bridge in_low={vddd / 2} in_high={vddd / 2}

acounter [d_clock d_reset_n d_start d_win1 d_win0 d_pulse
+         d_lo11 d_lo10 d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+         d_hi11 d_hi10 d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+        [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+         d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done d_pass d_over]
+        counter
.model counter d_cosim simulation="$ROOT/build/cosim/ensor_counter.so"

* scripts/counter_bench.tcl fills in $ROOT, the project's root. Left alone,
* ngspice ran the model on a second thread, so one thread is set before the
* circuit is read.
.control
pre_set num_threads=1
pre_osdi $ROOT/build/model/ensor.osdi
save pulse clock
tran 10n $&stop 0 100n

set wr_singlescale
set wr_vecnames
wrdata counter_bench.dat v(pulse) v(clock)
eprvcd d_start d_reset_n d_done d_pass d_over
+      d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+      d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 > counter_bench.vcd
.endc

.end
