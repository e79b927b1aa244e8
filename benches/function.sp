* ENSOR whole circuit from a supply ramp, counter reading a bench sink
* ============================================================================
* function.sp  Whole circuit with the counter RTL through d_cosim
* ============================================================================

.include spice/ensor.spice

.param sink    = 48u
.param clock_f = 20e6
.param half    = {0.5 / clock_f}

* ----------------------------------------------------------------------------
* Supplies, 10 us ramp
* ----------------------------------------------------------------------------
* vdd and vdda share one source, as on a tester. The meters read the
* current into each pin.

vsupply  supply  0  pwl(0 0 10u {vdd})
rvdd     supply  vdd_feed   1
vmeter   vdd_feed  vdd  0
rvdda    supply  vdda  1
vdigital digital 0  pwl(0 0 10u {vddd})
rvddd    digital vddd  1

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut  vdd vdda vddd 0 vref vdds pulse sense_en ensor

cvref   vref  0  1p
cpulse  pulse 0  5f

* Bench sink on the sensed rail, after the reference has started
isink   vdds  0  pwl(0 0 14u 0 15u {sink})

* ----------------------------------------------------------------------------
* Tester signals through 50 ohm
* ----------------------------------------------------------------------------

vclock  clock_source 0 pulse(0 {vddd} 0 2n 2n {half - 2n} {2 * half})
rclock  clock_source clock 50
* The part powers up parked. The sensor is enabled with the counter's
* reset release, and the window opens once its pulses run.
vsense  sense_source 0 pwl(0 0 12u 0 12.002u {vddd})
rsense  sense_source sense_en 50
vreset  reset_source 0 pwl(0 0 12u 0 12.002u {vddd})
rreset  reset_source reset_n 50
vstart  start_source 0 pwl(0 0 25u 0 25.002u {vddd} 25.2u {vddd} 25.202u 0)
rstart  start_source start 50

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
* Bridges switch at one threshold, so no input is ever unknown. The
* Verilator library is two-state and would drop an unknown value, keeping
* the last known one.
* Window 2^11 cycles (win_sel 0), limits 1 to 4095.

abridge_in [clock reset_n start 0 0 pulse
+           0 0 0 0 0 0 0 0 0 0 0 vddd
+           vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd]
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

abridge_out [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+            d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done d_pass d_over]
+           [count11 count10 count9 count8 count7 count6
+            count5 count4 count3 count2 count1 count0 done pass over]
+           bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save vmeter#branch pulse count11 count10 count9 count8 count7 count6
+    count5 count4 count3 count2 count1 count0 done pass over
tran 10n 130u

let count = 2048 * count11 + 1024 * count10 + 512 * count9 + 256 * count8
+         + 128 * count7 + 64 * count6 + 32 * count5 + 16 * count4
+         + 8 * count3 + 4 * count2 + 2 * count1 + count0
let ivdd = i(vmeter)

set wr_singlescale
set wr_vecnames
wrdata function.dat ivdd count done

let pass_final = v(pass)[length(v(pass)) - 1]
let over_final = v(over)[length(v(over)) - 1]
echo "pass_final = $&pass_final"
echo "over_final = $&over_final"
.endc

.end
