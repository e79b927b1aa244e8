# ============================================================================
# measure.test  Known answers and bad inputs for benches/measure.tcl
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches measure.tcl]

set scratch [makeDirectory measure_scratch]

proc case {name} {
    return [file join $::cases $name]
}

proc figure {figures name} {
    return [dict get $figures $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Sampled waveforms for the pulse measurements
proc write_pulses {path segments {ivdda 0.0}} {
    set fh [open $path w]
    puts $fh " time            pulse           ivdd            vref"
    foreach {t0 t1 rate current} $segments {
        set period [expr {1.0 / $rate}]
        set t $t0
        while {$t < $t1} {
            foreach {dt level} [list 0 0.0 [expr {0.1 * $period}] 0.0 \
                    [expr {0.1 * $period + 2e-9}] 1.2 [expr {0.2 * $period}] 1.2 \
                    [expr {0.2 * $period + 2e-9}] 0.0] {
                puts $fh [format " %.12e  %.6e  %.6e  %.6e" [expr {$t + $dt}] $level $current 0.6]
            }
            set t [expr {$t + $period}]
        }
    }
    close $fh
}

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

test read-missing {a missing file fails} -body {
    measure::read_table [file join $scratch none.dat]
} -returnCodes error -match glob -result {no data file*}

test read-garbled {a value that is no number fails} -body {
    measure::tc [case tc_garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test read-header {a file without its header fails} -body {
    measure::tc [case tc_no_header.dat]
} -returnCodes error -match glob -result {*no header line}

test read-ragged {a short row fails} -body {
    measure::tc [case tc_ragged.dat]
} -returnCodes error -match glob -result {*fields, expected 2}

# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

test tc-linear {a 100 ppm/C slope reads 100 ppm/C and 0.6 V} -body {
    set path [file join $scratch tc_linear.dat]
    set fh [open $path w]
    puts $fh " temp-sweep      v(vref)"
    for {set t -40} {$t <= 125} {incr t 5} {
        puts $fh [format " %.8e  %.10e" $t [expr {0.6 * (1 + 100e-6 * ($t - 27))}]]
    }
    close $fh
    set figures [measure::tc $path]
    list [near [figure $figures tc_ppm] 100 0.5] [near [figure $figures vref_v] 0.6 1e-6]
} -result {1 1}

test tc-span {a sweep that stops short of 125 C fails} -body {
    measure::tc [case tc_short_sweep.dat]
} -returnCodes error -match glob -result {*not -40 to 125}

test line-spread {line regulation is the spread over the sweep} -body {
    near [figure [measure::line [case line_1p5mv.dat]] line_mv] 1.5 1e-6
} -result 1

test psrr-sign {a gain of -46 dB is a PSRR of +46 dB} -body {
    near [figure [measure::psrr [case psrr_46db.dat] 10e3] psrr_db] 46 1e-6
} -result 1

test psrr-range {a frequency outside the sweep fails} -body {
    measure::psrr [case psrr_46db.dat] 10e6
} -returnCodes error -match glob -result {*outside the data*}

test settle-ramp {a ramp from 5 to 15 us settles to 1% at 14.9 us} -body {
    set figures [measure::settle [case settle_ramp.dat] 0 1e-6]
    list [near [figure $figures settle_us] 14.9 1e-6] [near [figure $figures final_error_pct] 0 1e-6]
} -result {1 1}

test settle-wrong-state {a part resting at 0.25 V shows a 58% final error} -body {
    set figures [measure::settle [case settle_wrong_state.dat] 0 1e-6]
    list [near [figure $figures settle_us] 1.98 1e-6] [near [figure $figures final_error_pct] 58.333 0.01]
} -result {1 1}

test settle-drifting {an output still moving at the end fails} -body {
    measure::settle [case settle_drifting.dat] 0 1e-6
} -returnCodes error -match glob -result {*still outside*}

# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------

test pm-known {crossings at -120 and -140 degrees give 60 and 40} -body {
    list [near [figure [measure::pm [case loop_pm60.dat]] pm_deg] 60 1e-6] \
         [near [figure [measure::pm [case loop_pm40.dat]] pm_deg] 40 1e-6]
} -result {1 1}

test pm-worst-both-orders {the worse margin is printed in either order} -body {
    list [figure [measure::pm [case loop_pm60.dat] [case loop_pm40.dat]] pm_deg] \
         [figure [measure::pm [case loop_pm40.dat] [case loop_pm60.dat]] pm_deg]
} -result {40.0 40.0}

test pm-unwrap {a phase that wraps past -180 degrees is unwrapped} -body {
    near [figure [measure::pm [case loop_wrapped.dat]] pm_deg] 0 1e-6
} -result 1

test pm-no-crossing {a loop gain that never falls to 0 dB fails} -body {
    measure::pm [case loop_no_crossing.dat]
} -returnCodes error -match glob -result {*never crosses 0 dB}

# ----------------------------------------------------------------------------
# Current sensor
# ----------------------------------------------------------------------------

test iq-sum {10 uA into vdd and 15 uA into vdda read 25 uA} -body {
    set path [file join $scratch iq.dat]
    set fh [open $path w]
    puts $fh " time            ivdd            ivdda           pulse"
    for {set i 0} {$i <= 500} {incr i} {
        set t [expr {$i * 1e-7}]
        puts $fh [format " %.8e  %.6e  %.6e  %.3f" $t 10e-6 15e-6 [expr {($i % 20) < 2 ? 1.2 : 0.0}]]
    }
    close $fh
    near [figure [measure::iq $path 10e-6 40e-6] iq_ua] 25 1e-6
} -result 1

test iq-sign {a current out of the supply fails} -body {
    set path [file join $scratch iq_negative.dat]
    set fh [open $path w]
    puts $fh " time            ivdd            ivdda           pulse"
    for {set i 0} {$i <= 500} {incr i} {
        set t [expr {$i * 1e-7}]
        puts $fh [format " %.8e  %.6e  %.6e  %.3f" $t -10e-6 -15e-6 [expr {($i % 20) < 2 ? 1.2 : 0.0}]]
    }
    close $fh
    measure::iq $path 10e-6 40e-6
} -returnCodes error -match glob -result {*out of the supply}

test iq-silent {a sensor with no pulse fails} -body {
    set path [file join $scratch iq_silent.dat]
    set fh [open $path w]
    puts $fh " time            ivdd            ivdda           pulse"
    for {set i 0} {$i <= 500} {incr i} {
        puts $fh [format " %.8e  %.6e  %.6e  %.3f" [expr {$i * 1e-7}] 10e-6 15e-6 0.0]
    }
    close $fh
    measure::iq $path 10e-6 40e-6
} -returnCodes error -match glob -result {*pulses between*}

test pulses-window {only the rising edges inside the window count} -body {
    set path [file join $scratch pulses.dat]
    set fh [open $path w]
    puts $fh " time            pulse"
    for {set i 0} {$i <= 400} {incr i} {
        puts $fh [format " %.8e  %.3f" [expr {$i * 1e-7}] [expr {($i % 40) >= 20 ? 1.2 : 0.0}]]
    }
    close $fh
    list [figure [measure::pulses $path 0 40e-6 1.2] pulses] \
         [figure [measure::pulses $path 10e-6 30e-6 1.2] pulses] \
         [figure [measure::pulses $path 10e-6 30e-6 3.0] pulses]
} -result {10 5 0}

test pulses-short-record {a record that ends inside the window fails} -body {
    measure::pulses [file join $scratch pulses.dat] 0 80e-6 1.2
} -returnCodes error -match glob -result {*covers*}

# The design gain is 1 / (50 x 2.67 pF x 0.6 V), 12.48 kHz per uA
test count-known {rates 10% high and 5% low read a 10% error} -body {
    set gain $measure::gain_hz_per_a
    set quiescent [expr {13e-6 * 51 / 50}]
    set full [expr {80e-6 * 51 / 50}]
    set path [file join $scratch count.dat]
    write_pulses $path [list 0 60e-6 [expr {1.10 * 13e-6 * $gain}] $quiescent \
                             60e-6 80e-6 [expr {0.95 * 80e-6 * $gain}] $full]
    set figures [measure::count $path 0.6 10e-6 60e-6 62e-6 80e-6]
    list [near [figure $figures error_pct] 10 0.05] \
         [near [figure $figures rate_fs_mhz] [expr {0.95 * 80e-6 * $gain * 1e-6}] 1e-3] \
         [near [figure $figures iq_sensed_ua] 13 1e-3]
} -result {1 1 1}

test count-worst-both-orders {the larger error wins whichever interval holds it} -body {
    set gain $measure::gain_hz_per_a
    set path [file join $scratch count_swapped.dat]
    write_pulses $path [list 0 60e-6 [expr {0.90 * 13e-6 * $gain}] [expr {13e-6 * 51 / 50}] \
                             60e-6 80e-6 [expr {1.05 * 80e-6 * $gain}] [expr {80e-6 * 51 / 50}]]
    set figures [measure::count $path 0.6 10e-6 60e-6 62e-6 80e-6]
    list [near [figure $figures error_pct] 10 0.05] [near [figure $figures signed_error_pct] -10 0.05]
} -result {1 1}

test count-gain {an exact gain gives 63.9 counts for 10 uA in 512 us} -body {
    set gain $measure::gain_hz_per_a
    set path [file join $scratch count_exact.dat]
    write_pulses $path [list 0 60e-6 [expr {13e-6 * $gain}] [expr {13e-6 * 51 / 50}] \
                             60e-6 80e-6 [expr {80e-6 * $gain}] [expr {80e-6 * 51 / 50}]]
    set figures [measure::count $path 0.6 10e-6 60e-6 62e-6 80e-6]
    list [near [figure $figures counts_10ua] 63.92 0.05] [near [figure $figures error_pct] 0 0.05]
} -result {1 1}

test count-silent {an interval with no pulse fails} -body {
    set path [file join $scratch count_silent.dat]
    write_pulses $path [list 0 60e-6 1e5 13e-6]
    measure::count $path 0.6 10e-6 60e-6 62e-6 80e-6
} -returnCodes error -match glob -result {0 pulses between*}

test count-arguments {a single interval fails} -body {
    measure::count [file join $scratch count.dat] 0.6 10e-6 60e-6
} -returnCodes error -match glob -result {*two or more intervals*}

test function-known {a count of 100 against 105 expected reads -4.76%} -body {
    set window [expr {2048 / 20e6}]
    set current [expr {105 / ($measure::gain_hz_per_a * $window)}]
    set path [file join $scratch function.dat]
    set fh [open $path w]
    puts $fh " time            ivdd            count           done"
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 1e-6}]
        set done [expr {$t > 130e-6 ? 1 : 0}]
        puts $fh [format " %.8e  %.10e  %d  %d" $t [expr {$current * 51 / 50}] [expr {$done ? 100 : 0}] $done]
    }
    close $fh
    set figures [measure::function $path 25e-6 2048 20e6]
    list [near [figure $figures signed_error_pct] -4.762 0.01] [figure $figures count]
} -result {1 100}

test function-not-done {a window that never closes fails} -body {
    set path [file join $scratch function_open.dat]
    set fh [open $path w]
    puts $fh " time            ivdd            count           done"
    for {set i 0} {$i <= 200} {incr i} {
        puts $fh [format " %.8e  %.6e  %d  %d" [expr {$i * 1e-6}] 50e-6 0 0]
    }
    close $fh
    measure::function $path 25e-6 2048 20e6
} -returnCodes error -match glob -result {*never asserted done}

# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# A sawtooth from 0.1 V at 0.6 V/us, 15 ns of delay past the 0.6 V threshold
# and a 10 ns reset, so 25 ns of dead time in a period of 858.33 ns. Each
# column is piecewise linear between the knots below, which the record holds,
# so the answers are exact. The pulse crosses 0.6 V 0.5 ns into each period
# and en 400.5 ns in, a hold-off of 400 ns. h climbs at 5 V/us to its peak.

proc write_integrator {path peaks {enable 1}} {
    set slope  0.6e6
    set floor  0.1
    set vth    0.6
    set delay  15e-9
    set reset  10e-9
    set period [expr {$reset + ($vth - $floor) / $slope + $delay}]
    set top    [expr {$vth + $slope * $delay}]

    set fh [open $path w]
    puts $fh " time            v(iin)          v(pulse)        v(vth)          v(h)            v(en)"
    set previous 0.0
    for {set k 0} {$k < [llength $peaks]} {incr k} {
        set peak [lindex $peaks $k]
        set climb [expr {$reset + $peak / 5e6}]
        set knots(iin)   [list 0 $top $reset $floor $period $top]
        set knots(pulse) [list 0 0 1e-9 1.2 $reset 1.2 [expr {$reset + 1e-9}] 0 $period 0]
        set knots(h)     [list 0 $previous $reset 0 $climb $peak $period $peak]
        if {$enable} {
            set knots(en) [list 0 2.6 $reset 2.6 [expr {$reset + 2e-9}] 0 \
                               399.5e-9 0 401.5e-9 2.6 $period 2.6]
        } else {
            set knots(en) [list 0 2.6 $period 2.6]
        }

        set taus {}
        for {set tau 0.0} {$tau < $period} {set tau [expr {$tau + 20e-9}]} { lappend taus $tau }
        foreach name {iin pulse h en} {
            foreach {tau value} $knots($name) {
                if {$tau < $period} { lappend taus $tau }
            }
        }
        foreach tau [lsort -real -unique $taus] {
            set row [list [expr {$k * $period + $tau}]]
            foreach name {iin pulse} {
                lappend row [measure::interpolate {*}[knot_columns $knots($name)] $tau]
            }
            lappend row $vth
            foreach name {h en} {
                lappend row [measure::interpolate {*}[knot_columns $knots($name)] $tau]
            }
            puts $fh [format " %.15e  %.9e  %.9e  %.9e  %.9e  %.9e" {*}$row]
        }
        set previous $peak
    }
    close $fh
    return $period
}

proc knot_columns {knots} {
    set xs {}
    set ys {}
    foreach {x y} $knots {
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}

test rate-known {25 ns dead time, 400 ns hold-off, 858.33 ns period} -body {
    set path [file join $scratch rate.dat]
    set period [write_integrator $path [lrepeat 8 2.2]]
    set figures [measure::rate $path 0.6 0]
    list [near [figure $figures period_ns] [expr {1e9 * $period}] 1e-3] \
         [near [figure $figures dead_ns] 25 0.01] \
         [near [figure $figures holdoff_ns] 400 0.01] \
         [near [figure $figures hmax_v] 2.2 1e-6] \
         [near [figure $figures rate_mhz] [expr {1e-6 / $period}] 1e-6] \
         [near [figure $figures slope_v_per_us] 0.6 1e-6] \
         [near [figure $figures reset_v] 0.1 1e-9]
} -result {1 1 1 1 1 1 1}

test rate-hmax-both-orders {the larger h peak wins early or late} -body {
    set early [file join $scratch rate_early.dat]
    set late  [file join $scratch rate_late.dat]
    write_integrator $early {2.2 2.9 2.2 2.2 2.2 2.4 2.2 2.2}
    write_integrator $late  {2.2 2.4 2.2 2.2 2.2 2.9 2.2 2.2}
    list [figure [measure::rate $early 0.6 0] hmax_v] [figure [measure::rate $late 0.6 0] hmax_v]
} -result {2.9 2.9}

test rate-settling {pulses before t0 are left out} -body {
    set path [file join $scratch rate.dat]
    measure::rate $path 0.6 3e-6
} -returnCodes error -match glob -result {3 periods after 3e-6 s, at least 4*}

test rate-few-periods {three periods are too few} -body {
    set path [file join $scratch rate_short.dat]
    write_integrator $path [lrepeat 4 2.2]
    measure::rate $path 0.6 0
} -returnCodes error -match glob -result {3 periods after 0 s, at least 4*}

test rate-silent {a record without pulses fails} -body {
    measure::rate [file join $scratch rate.dat] 1.5 0
} -returnCodes error -match glob -result {0 periods after*}

test rate-no-holdoff {an enable that never falls fails} -body {
    set path [file join $scratch rate_no_holdoff.dat]
    write_integrator $path [lrepeat 8 2.2] 0
    measure::rate $path 0.6 0
} -returnCodes error -match glob -result {no hold-off after the pulse*}

test rate-missing {a missing record fails} -body {
    measure::rate [file join $scratch none.dat] 0.6 0
} -returnCodes error -match glob -result {no data file*}

test rate-garbled {a garbled record fails} -body {
    measure::rate [case rate_garbled.dat] 0.6 0
} -returnCodes error -match glob -result {*'0.6O' is not a number}

test rate-columns {a record of another bench fails} -body {
    measure::rate [file join $scratch count.dat] 0.6 0
} -returnCodes error -match glob -result {*has 4 columns, expected 6}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Mission mode
# ----------------------------------------------------------------------------
# The known record is parked at 30 uA with 0.2 mV of ripple, counts four
# pulses 2 us apart from 32 us with 1 mV of ripple, and steps vref by
# 0.5 mV at the exit at 30 us and by 0.3 mV at the entry at 40 us.

proc mode_case {name} {
    return [measure::mode [case $name] 1.2 25e-6 30e-6 30e-6 40e-6]
}

test mode-known {parked current, ripple, counting period and the exit step} -body {
    set figures [mode_case mode_known.dat]
    list [near [figure $figures mission_iq_ua] 30.0 1e-9] [near [figure $figures mission_ripple_mv] 0.2 1e-9] \
         [figure $figures mission_pulses] [figure $figures mode_false_pulses] \
         [near [figure $figures counting_period_us] 2.0 1e-9] [near [figure $figures exit_first_pulse_us] 2.005 1e-9] \
         [near [figure $figures counting_ripple_mv] 1.0 1e-9] [near [figure $figures mode_vref_step_mv] 0.5 1e-9]
} -result {1 1 0 0 1 1 1 1}

test mode-both-orders {the larger step is taken whether it comes at the exit or the entry} -body {
    lmap name {mode_known.dat mode_entry_worse.dat} {
        format %.3f [figure [mode_case $name] mode_vref_step_mv]
    }
} -result {0.500 0.500}

test mode-false-pulses {a pulse soon after the exit and one while parked are both false} -body {
    set figures [mode_case mode_false_pulses.dat]
    list [figure $figures mission_pulses] [figure $figures exit_early_pulses] [figure $figures mode_false_pulses] \
         [near [figure $figures counting_period_us] 2.0 1e-9]
} -result {1 1 2 1}

test mode-no-counting {a run that never counts fails} -body {
    mode_case mode_no_counting.dat
} -returnCodes error -match glob -result {0 pulses while counting*}

test mode-missing {a missing record fails} -body {
    measure::mode [file join $scratch none.dat] 1.2 25e-6 30e-6 30e-6 40e-6
} -returnCodes error -match glob -result {no data file*}

test mode-garbled {a value that is no number fails} -body {
    measure::mode [case mode_garbled.dat] 1.2 25e-6 30e-6 30e-6 40e-6
} -returnCodes error -match glob -result {*'nan' is not a number}

test mode-columns {a record of another bench fails} -body {
    measure::mode [case line_1p5mv.dat] 1.2 25e-6 30e-6 30e-6 40e-6
} -returnCodes error -match glob -result {*columns, expected 6}

test mode-order {windows out of order fail} -body {
    measure::mode [case mode_known.dat] 1.2 25e-6 31e-6 30e-6 40e-6
} -returnCodes error -match glob -result {windows out of order*}

# ----------------------------------------------------------------------------
# Comparator path
# ----------------------------------------------------------------------------
# iin rises from 0.5 to 0.7 V over 0 to 20 us and falls back to 0.3 V by
# 40 us, 10 mV/us up and 20 mV/us down. The pulse is high while the path is
# latched, between the trips given in volts.

proc write_sweep {path rise fall {extra {}} {vth 0.6}} {
    set fh [open $path w]
    puts $fh " time            iin             pulse           vth"
    set high 0
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-8}]
        if {$t <= 20e-6} {
            set v [expr {0.5 + 1e4 * $t}]
            if {$v >= $rise} { set high 1 }
        } else {
            set v [expr {0.7 - 2e4 * ($t - 20e-6)}]
            if {$v <= $fall} { set high 0 }
        }
        set level [expr {$high ? 1.2 : 0.0}]
        foreach {t0 t1} $extra {
            if {$t >= $t0 && $t < $t1} { set level [expr {1.2 - $level}] }
        }
        puts $fh [format " %.12e  %.6e  %.6e  %.6e" $t $v $level $vth]
    }
    close $fh
}

test hysteresis-known {trips at 600 and 470 mV give 130 mV} -body {
    set path [file join $scratch sweep_known.dat]
    write_sweep $path 0.600 0.470
    set f [measure::hysteresis $path 1.2 20e-6]
    list [near [figure $f hysteresis_mv] 130 0.2] [near [figure $f rising_trip_mv] 600 0.2] \
         [near [figure $f falling_trip_mv] 470 0.2] [near [figure $f rising_offset_mv] 0 0.2] \
         [figure $f trip_edges]
} -result {1 1 1 1 2}

test hysteresis-offset {a rising trip 12 mV below vth shows as its offset} -body {
    set path [file join $scratch sweep_offset.dat]
    write_sweep $path 0.588 0.500
    set f [measure::hysteresis $path 1.2 20e-6]
    list [near [figure $f hysteresis_mv] 88 0.2] [near [figure $f rising_offset_mv] -12 0.2]
} -result {1 1}

test hysteresis-sign {a falling trip above the rising one gives a negative figure} -body {
    set path [file join $scratch sweep_sign.dat]
    write_sweep $path 0.600 0.650
    near [figure [measure::hysteresis $path 1.2 20e-6] hysteresis_mv] -50 0.2
} -result 1

test hysteresis-chatter-rising {a second edge after the rising trip leaves the first one} -body {
    set path [file join $scratch sweep_chatter_up.dat]
    write_sweep $path 0.600 0.470 {10.2e-6 10.3e-6}
    set f [measure::hysteresis $path 1.2 20e-6]
    list [near [figure $f rising_trip_mv] 600 0.2] [figure $f trip_edges]
} -result {1 3}

test hysteresis-chatter-falling {a release and a refire before the last fall leave the last one} -body {
    set path [file join $scratch sweep_chatter_down.dat]
    write_sweep $path 0.600 0.470 {25.0e-6 25.1e-6}
    set f [measure::hysteresis $path 1.2 20e-6]
    list [near [figure $f falling_trip_mv] 470 0.2] [figure $f trip_edges]
} -result {1 3}

test hysteresis-no-rise {a path that never fires fails} -body {
    set path [file join $scratch sweep_no_rise.dat]
    write_sweep $path 0.800 0.470
    measure::hysteresis $path 1.2 20e-6
} -returnCodes error -match glob -result {no rising trip*}

test hysteresis-no-fall {a path that never releases fails} -body {
    set path [file join $scratch sweep_no_fall.dat]
    write_sweep $path 0.600 0.200
    measure::hysteresis $path 1.2 20e-6
} -returnCodes error -match glob -result {no falling trip*}

test hysteresis-short {a record that ends before the turn fails} -body {
    set path [file join $scratch sweep_short.dat]
    write_sweep $path 0.600 0.470
    measure::hysteresis $path 1.2 50e-6
} -returnCodes error -match glob -result {the sweep covers*}

test hysteresis-missing {a missing record fails} -body {
    measure::hysteresis [file join $scratch none.dat] 1.2 20e-6
} -returnCodes error -match glob -result {no data file*}

test hysteresis-garbled {a value that is no number fails} -body {
    measure::hysteresis [case hysteresis_garbled.dat] 1.2 20e-6
} -returnCodes error -match glob -result {*'nan' is not a number}

test hysteresis-columns {a record of another bench fails} -body {
    measure::hysteresis [case line_1p5mv.dat] 1.2 20e-6
} -returnCodes error -match glob -result {*columns, expected 4}

# ----------------------------------------------------------------------------
# Run from the DC point
# ----------------------------------------------------------------------------
# 200 kHz pulses from 1 us, 140 uA at the start falling to 30 uA, and vref
# starting at v0 and settling to 0.6 V by 5 us

proc write_dcstart {path v0} {
    set fh [open $path w]
    puts $fh " time            pulse           isupply         vref"
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-8}]
        set phase [expr {fmod($t, 5e-6)}]
        set level [expr {$t > 1e-6 && $phase < 0.5e-6 ? 1.2 : 0.0}]
        set current [expr {$t < 1e-8 ? 140e-6 : 30e-6}]
        set v [expr {$t < 5e-6 ? $v0 + (0.6 - $v0) * $t / 5e-6 : 0.6}]
        puts $fh [format " %.12e  %.6e  %.6e  %.6e" $t $level $current $v]
    }
    close $fh
}

test dcstart-known {pulses in the window and the DC supply current} -body {
    set path [file join $scratch dcstart_known.dat]
    write_dcstart $path 0.6005
    set f [measure::dcstart $path 1.2 10e-6 40e-6]
    list [figure $f pulses] [near [figure $f dc_supply_ua] 140 0.01] [near [figure $f vref_start_mv] 0.5 0.01]
} -result {6 1 1}

test dcstart-unsettled {a start from a reference still rising fails} -body {
    set path [file join $scratch dcstart_unsettled.dat]
    write_dcstart $path 0.12
    measure::dcstart $path 1.2 10e-6 40e-6
} -returnCodes error -match glob -result {vref starts 480.0 mV from*}

test dcstart-low {a start 5 mV low fails as a start 5 mV high does} -body {
    set low [file join $scratch dcstart_low.dat]
    set high [file join $scratch dcstart_high.dat]
    write_dcstart $low 0.595
    write_dcstart $high 0.605
    list [catch {measure::dcstart $low 1.2 10e-6 40e-6}] [catch {measure::dcstart $high 1.2 10e-6 40e-6}]
} -result {1 1}

test dcstart-short {a record that ends before the window fails} -body {
    set path [file join $scratch dcstart_short.dat]
    write_dcstart $path 0.6
    measure::dcstart $path 1.2 10e-6 50e-6
} -returnCodes error -match glob -result {the record covers*}

test dcstart-missing {a missing record fails} -body {
    measure::dcstart [file join $scratch none.dat] 1.2 10e-6 40e-6
} -returnCodes error -match glob -result {no data file*}

test dcstart-garbled {a value that is no number fails} -body {
    measure::dcstart [case hysteresis_garbled.dat] 1.2 10e-6 40e-6
} -returnCodes error -match glob -result {*'nan' is not a number}

test dcstart-columns {a record of another bench fails} -body {
    measure::dcstart [case line_1p5mv.dat] 1.2 10e-6 40e-6
} -returnCodes error -match glob -result {*columns, expected 4}

# ----------------------------------------------------------------------------
# Tester reading
# ----------------------------------------------------------------------------

# Pulses at a rate from t0 on, vref steady, vdds dipping at 45 us
proc write_tester {path rate t0 vref vdds dip} {
    set rows [list [list 0.0 0.0 $vdds] [list 45e-6 0.0 $dip] [list 60e-6 0.0 $vdds]]
    set period [expr {$rate > 0 ? 1.0 / $rate : 1.0}]
    for {set t $t0} {$t < 59e-6} {set t [expr {$t + $period}]} {
        foreach {dt level} [list 0 0.0 2e-9 1.2 [expr {0.1 * $period}] 1.2 \
                [expr {0.1 * $period + 2e-9}] 0.0] {
            lappend rows [list [expr {$t + $dt}] $level $vdds]
        }
    }
    set fh [open $path w]
    puts $fh " time            pulse           vref            vdds"
    foreach row [lsort -real -index 0 $rows] {
        lassign $row t level v
        puts $fh [format " %.12e  %.6e  %.6e  %.6e" $t $level $vref $v]
    }
    close $fh
}

test tester-known {250 kHz, vref 0.6 V and vdds dipping to 2.9 V} -body {
    set path [file join $scratch tester_known.dat]
    write_tester $path 250e3 1e-6 0.6 3.2 2.9
    set f [measure::tester $path 1.2 30e-6 60e-6]
    list [near [figure $f rate_khz] 250 0.5] [figure $f pulses] \
        [near [figure $f vref_v] 0.6 1e-6] [near [figure $f vdds_min_v] 2.9 1e-6]
} -result {1 7 1 1}

test tester-stopped {one pulse in the window reads as a count, not a period} -body {
    set path [file join $scratch tester_stopped.dat]
    write_tester $path 40e3 20e-6 0.12 -0.1 -0.1
    set f [measure::tester $path 1.2 30e-6 60e-6]
    list [near [figure $f rate_khz] 33.33 0.01] [figure $f pulses] [near [figure $f vdds_min_v] -0.1 1e-6]
} -result {1 1 1}

test tester-window {a window that ends before it starts fails} -body {
    set path [file join $scratch tester_known.dat]
    measure::tester $path 1.2 60e-6 30e-6
} -returnCodes error -match glob -result {the window ends*}

test tester-short {a record that ends before the window fails} -body {
    set path [file join $scratch tester_known.dat]
    measure::tester $path 1.2 30e-6 80e-6
} -returnCodes error -match glob -result {the record covers*}

test tester-garbled {a value that is no number fails} -body {
    measure::tester [case hysteresis_garbled.dat] 1.2 10e-6 40e-6
} -returnCodes error -match glob -result {*'nan' is not a number}

test tester-columns {a record of another bench fails} -body {
    measure::tester [case line_1p5mv.dat] 1.2 10e-6 40e-6
} -returnCodes error -match glob -result {*columns, expected 4}

test cli-unknown {an unknown measurement exits non-zero} -body {
    exec tclsh [file join $here .. benches measure.tcl] gain [case line_1p5mv.dat]
} -returnCodes error -match glob -result {*unknown measurement*}

test cli-figures {figures are printed as name = number} -body {
    exec tclsh [file join $here .. benches measure.tcl] line [case line_1p5mv.dat]
} -result {line_mv = 1.5}

cleanupTests
