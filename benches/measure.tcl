# ============================================================================
# measure.tcl  Figures from the data that ENSOR benches write
# ============================================================================

namespace eval measure {
    # Conversion design point
    variable copy_ratio   50.0
    variable mim_farad    2.67e-12
    variable vth_volt     0.6
    variable gain_hz_per_a [expr {1.0 / (50.0 * 2.67e-12 * 0.6)}]

    # Counter window for counts_10ua, win_sel = 0 at the nominal 4 MHz clock
    variable window_s [expr {2048 / 4.0e6}]

    # Steady periods that a rate needs
    variable min_periods 4
}

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------
# ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then
# one row of numbers per point.

proc measure::read_table {path {columns 2}} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength $lines] < 3} {
        error "$path holds fewer than two points"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != $columns} {
        error "$path has [llength $names] columns, expected $columns"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
    }

    set data [lrepeat $columns {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number has [llength $fields] fields, expected $columns"
        }
        for {set i 0} {$i < $columns} {incr i} {
            set value [lindex $fields $i]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path line $number: '$value' is not a number"
            }
            lset data $i end+1 $value
        }
    }
    return $data
}

proc measure::interpolate {xs ys x} {
    set n [llength $xs]
    for {set i 1} {$i < $n} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x0 <= $x && $x <= $x1) || ($x1 <= $x && $x <= $x0)} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} { return $y0 }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside the data, [lindex $xs 0] to [lindex $xs end]"
}

proc measure::require_span {xs low high what} {
    set tolerance [expr {1e-6 * max(abs($low), abs($high), 1.0)}]
    set first [tcl::mathfunc::min {*}$xs]
    set last  [tcl::mathfunc::max {*}$xs]
    if {$first > $low + $tolerance || $last < $high - $tolerance} {
        error "$what covers $first to $last, not $low to $high"
    }
}

# Mean over [t0, t1] by trapezoids, with the ends interpolated
proc measure::average {times values t0 t1} {
    if {$t1 <= $t0} {
        error "empty interval $t0 to $t1"
    }
    require_span $times $t0 $t1 "the record"
    set area 0.0
    set previous_t $t0
    set previous_v [interpolate $times $values $t0]
    foreach t $times v $values {
        if {$t <= $t0} { continue }
        if {$t >= $t1} { break }
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v1 [interpolate $times $values $t1]
    set area [expr {$area + 0.5 * ($v1 + $previous_v) * ($t1 - $previous_t)}]
    return [expr {$area / ($t1 - $t0)}]
}

# Rising crossings of a level, interpolated
proc measure::rising_edges {times values level} {
    set edges {}
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $edges
}

# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

# Box method over -40 to 125 C, against the output at 27 C
proc measure::tc {path} {
    lassign [read_table $path 2] temps vref
    require_span $temps -40 125 "the temperature sweep"
    set nominal [interpolate $temps $vref 27]
    if {$nominal <= 0} {
        error "output at 27 C is $nominal V"
    }
    set spread [expr {[tcl::mathfunc::max {*}$vref] - [tcl::mathfunc::min {*}$vref]}]
    set ppm [expr {1e6 * $spread / ($nominal * 165.0)}]
    return [list tc_ppm $ppm vref_v $nominal]
}

proc measure::line {path} {
    lassign [read_table $path 2] supply vref
    require_span $supply 2.7 3.6 "the supply sweep"
    set inside {}
    foreach s $supply v $vref {
        if {$s >= 2.7 - 1e-6 && $s <= 3.6 + 1e-6} { lappend inside $v }
    }
    set spread [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
    return [list line_mv [expr {1e3 * $spread}]]
}

# Gain from supply to output in dB, read at one frequency on a log axis
proc measure::psrr {path {frequency 10e3}} {
    lassign [read_table $path 2] freqs gain_db
    foreach f $freqs {
        if {$f <= 0} { error "frequency $f is not positive" }
    }
    set logs [lmap f $freqs {expr {log10($f)}}]
    set gain [interpolate $logs $gain_db [expr {log10($frequency)}]]
    return [list psrr_db [expr {-$gain}]]
}

# Time from the ramp start until the output stays within 1% of its final
# value, the final value being the mean of the last tail seconds
proc measure::settle {path {ramp_start 0.0} {tail 1e-6} {nominal 0.6}} {
    lassign [read_table $path 2] times vref
    set end [lindex $times end]
    set final [average $times $vref [expr {$end - $tail}] $end]
    set band [expr {0.01 * abs($final)}]

    set last_out -1
    set n [llength $times]
    for {set i 0} {$i < $n} {incr i} {
        if {abs([lindex $vref $i] - $final) > $band} { set last_out $i }
    }
    if {$last_out == $n - 1} {
        error "the output is still outside 1% of its final value at the end"
    }
    if {$last_out < 0} {
        set settled [lindex $times 0]
    } else {
        set t0 [lindex $times $last_out]
        set t1 [lindex $times [expr {$last_out + 1}]]
        set v0 [expr {abs([lindex $vref $last_out] - $final)}]
        set v1 [expr {abs([lindex $vref [expr {$last_out + 1}]] - $final)}]
        set settled [expr {$v0 == $v1 ? $t1 : $t0 + ($t1 - $t0) * ($v0 - $band) / ($v0 - $v1)}]
    }
    set error_pct [expr {100.0 * abs($final - $nominal) / $nominal}]
    return [list settle_us [expr {1e6 * ($settled - $ramp_start)}] \
                 vref_final_v $final final_error_pct $error_pct]
}

# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------
# A file holds frequency, loop gain in dB and its phase in degrees, with the
# sign taken so that negative feedback starts near 0 degrees.

proc measure::phase_margin {path} {
    lassign [read_table $path 3] freqs mag_db phase
    if {[lindex $mag_db 0] <= 0} {
        error "$path: loop gain is [lindex $mag_db 0] dB at the lowest frequency"
    }

    # Unwrap
    set unwrapped [list [lindex $phase 0]]
    set offset 0.0
    for {set i 1} {$i < [llength $phase]} {incr i} {
        set step [expr {[lindex $phase $i] - [lindex $phase [expr {$i - 1}]]}]
        if {$step > 180} { set offset [expr {$offset - 360}] }
        if {$step < -180} { set offset [expr {$offset + 360}] }
        lappend unwrapped [expr {[lindex $phase $i] + $offset}]
    }

    set margins {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set m0 [lindex $mag_db [expr {$i - 1}]]
        set m1 [lindex $mag_db $i]
        if {($m0 > 0) != ($m1 > 0)} {
            set p0 [lindex $unwrapped [expr {$i - 1}]]
            set p1 [lindex $unwrapped $i]
            set p [expr {$p0 + ($p1 - $p0) * $m0 / ($m0 - $m1)}]
            lappend margins [expr {180.0 + $p}]
        }
    }
    if {[llength $margins] == 0} {
        error "$path: loop gain never crosses 0 dB"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The worst margin of several operating points
proc measure::pm {args} {
    if {[llength $args] == 0} {
        error "no loop gain file"
    }
    set margins [lmap path $args {phase_margin $path}]
    return [list pm_deg [tcl::mathfunc::min {*}$margins]]
}

# ----------------------------------------------------------------------------
# Current sensor
# ----------------------------------------------------------------------------
# The sensed current is the current into the vdd pin less the copy, which is
# a 1/50 share of the sensed current, so I_sensed = I_vdd * 50 / 51.

proc measure::sensed {current} {
    variable copy_ratio
    return [expr {$current * $copy_ratio / ($copy_ratio + 1.0)}]
}

# Supply current: time, vdd pin current, vdda pin current, pulse. The
# average must span running pulses, so a silent sensor fails here.
proc measure::iq {path t0 t1} {
    lassign [read_table $path 4] times ivdd ivdda pulse
    set level [expr {0.5 * [tcl::mathfunc::max {*}$pulse]}]
    set edges 0
    foreach edge [rising_edges $times $pulse $level] {
        if {$edge >= $t0 && $edge <= $t1} { incr edges }
    }
    if {$edges < 2 || $level <= 0} {
        error "$edges pulses between $t0 and $t1 s, at least 2 are needed"
    }
    set total [lmap a $ivdd b $ivdda {expr {$a + $b}}]
    set mean [average $times $total $t0 $t1]
    if {$mean <= 0} {
        error "supply current is $mean A, out of the supply"
    }
    return [list iq_ua [expr {1e6 * $mean}]]
}

# Pulses in a window: time, pulse. The level is half the supply given.
proc measure::pulses {path t0 t1 supply} {
    lassign [read_table $path 2] times pulse
    require_span $times $t0 $t1 "the record"
    set count 0
    foreach edge [rising_edges $times $pulse [expr {0.5 * $supply}]] {
        if {$edge >= $t0 && $edge <= $t1} { incr count }
    }
    return [list pulses $count]
}

# Run from the DC point: time, pulse, supply current, vref. The first point
# must be the Newton solution, whose vref lies within tolerance of its
# running value at the end. A fallback to a short transient op leaves the
# reference still starting there. The supply current is that of the DC
# point, and the pulses are counted over [t0, t1].
proc measure::dcstart {path supply t0 t1 {span 10e-6} {tolerance 3e-3}} {
    lassign [read_table $path 4] times pulse current vref
    require_span $times 0 $t1 "the record"
    set start [lindex $vref 0]
    set running [average $times $vref [expr {$t1 - $span}] $t1]
    set offset [expr {abs($start - $running)}]
    if {$offset > $tolerance} {
        error [format "vref starts %.1f mV from its running %.4f V: no settled operating point" \
            [expr {1e3 * $offset}] $running]
    }
    set dc_current [lindex $current 0]
    if {$dc_current <= 0} {
        error "supply current at the operating point is $dc_current A"
    }
    set count 0
    foreach edge [rising_edges $times $pulse [expr {0.5 * $supply}]] {
        if {$edge >= $t0 && $edge <= $t1} { incr count }
    }
    return [list pulses $count dc_supply_ua [expr {1e6 * $dc_current}] \
                 vref_start_mv [expr {1e3 * $offset}]]
}

# Pulse rate and sensed current over one interval
proc measure::rate_point {times pulse ivdd t0 t1 level} {
    set edges {}
    foreach edge [rising_edges $times $pulse $level] {
        if {$edge >= $t0 && $edge <= $t1} { lappend edges $edge }
    }
    if {[llength $edges] < 3} {
        error "[llength $edges] pulses between $t0 and $t1 s, at least 3 are needed"
    }
    set first [lindex $edges 0]
    set last  [lindex $edges end]
    set rate [expr {([llength $edges] - 1) / ($last - $first)}]
    set current [sensed [average $times $ivdd $first $last]]
    if {$current <= 0} {
        error "sensed current is $current A between $t0 and $t1 s"
    }
    return [list $rate $current]
}

# Count transient: time, pulse, vdd pin current, vref. Each interval pair is
# one sink setting, the lowest current first and full scale last.
proc measure::count {path level args} {
    variable gain_hz_per_a
    variable window_s
    if {[llength $args] < 4 || [llength $args] % 2} {
        error "count needs two or more intervals, as start and end pairs"
    }
    lassign [read_table $path 4] times pulse ivdd vref

    set worst 0.0
    set points {}
    foreach {t0 t1} $args {
        lassign [rate_point $times $pulse $ivdd $t0 $t1 $level] rate current
        set error [expr {100.0 * ($rate / ($current * $gain_hz_per_a) - 1.0)}]
        if {abs($error) > abs($worst)} { set worst $error }
        lappend points $rate $current
    }

    lassign [lrange $points 0 1] rate_low current_low
    lassign [lrange $points end-1 end] rate_high current_high
    if {$current_high <= $current_low} {
        error "the last interval carries no more current than the first"
    }
    set gain [expr {($rate_high - $rate_low) / ($current_high - $current_low)}]

    # vref ripple over the measured intervals
    set inside {}
    set first [lindex $args 0]
    set last [lindex $args end]
    foreach t $times v $vref {
        if {$t >= $first && $t <= $last} { lappend inside $v }
    }
    set ripple [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]

    return [list error_pct [expr {abs($worst)}] \
                 signed_error_pct $worst \
                 counts_10ua [expr {$gain * 10e-6 * $window_s}] \
                 rate_fs_mhz [expr {1e-6 * $rate_high}] \
                 iq_sensed_ua [expr {1e6 * $current_low}] \
                 vref_ripple_mv [expr {1e3 * $ripple}]]
}

# Counter reading: time, vdd pin current, count as a number, done. The
# window opens at t0 and lasts cycles clock periods; the count is read at
# the end, where done must be high.
proc measure::function {path t0 cycles clock_hz} {
    variable gain_hz_per_a
    lassign [read_table $path 4] times ivdd counts done
    if {[lindex $done end] < 0.5} {
        error "the counter never asserted done"
    }
    set window [expr {$cycles / double($clock_hz)}]
    set t1 [expr {$t0 + $window}]
    set current [sensed [average $times $ivdd $t0 $t1]]
    set count [lindex $counts end]
    if {abs($count - round($count)) > 1e-6 || $count < 0} {
        error "count $count is no whole number"
    }
    set expected [expr {$current * $gain_hz_per_a * $window}]
    if {$expected <= 0} {
        error "expected count $expected from $current A"
    }
    set error [expr {100.0 * ($count / $expected - 1.0)}]
    return [list error_pct [expr {abs($error)}] signed_error_pct $error \
                 count [expr {round($count)}] expected_count $expected \
                 sensed_ua [expr {1e6 * $current}]]
}

# ----------------------------------------------------------------------------
# Mission mode
# ----------------------------------------------------------------------------
# Mode run: time, pulse, vdd pin current, vdda pin current, vref, sense_en.
# The part is parked from power-up, counts from exit to entry and is parked
# again until the end. The parked supply current and ripple are read over
# [t0, t1]. A pulse while parked is false, and so is one that follows the
# exit by less than half the counting period, since the integrator starts
# from its reset level. vref may move by its counting ripple at each change.

proc measure::peak_to_peak {times values t0 t1} {
    set inside {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} { lappend inside $v }
    }
    if {[llength $inside] < 2} {
        error "fewer than two points between $t0 and $t1 s"
    }
    return [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
}

# Largest deviation over [t, t + span] from the mean over [t - span, t]
proc measure::step_at {times values t span} {
    set before [average $times $values [expr {$t - $span}] $t]
    set largest 0.0
    foreach time $times v $values {
        if {$time >= $t && $time <= $t + $span} {
            set largest [expr {max($largest, abs($v - $before))}]
        }
    }
    return $largest
}

proc measure::mode {path supply t0 t1 exit entry {span 1e-6}} {
    lassign [read_table $path 6] times pulse ivdd ivdda vref sense
    require_span $times 0 [expr {$entry + $span}] "the record"
    if {!($t0 < $t1 && $t1 <= $exit && $exit + $span < $entry)} {
        error "windows out of order: parked $t0 to $t1, exit $exit, entry $entry"
    }

    set edges [rising_edges $times $pulse [expr {0.5 * $supply}]]
    set parked 0
    set counting {}
    foreach edge $edges {
        if {$edge <= $exit || $edge > $entry} {
            incr parked
        } else {
            lappend counting $edge
        }
    }
    if {[llength $counting] < 3} {
        error "[llength $counting] pulses while counting, at least 3 are needed"
    }
    set period [expr {([lindex $counting end] - [lindex $counting 1]) / ([llength $counting] - 2)}]
    set early 0
    foreach edge $counting {
        if {$edge - $exit < 0.5 * $period} { incr early }
    }

    set total [lmap a $ivdd b $ivdda {expr {$a + $b}}]
    set current [average $times $total $t0 $t1]
    if {$current <= 0} {
        error "parked supply current is $current A"
    }
    set step [expr {max([step_at $times $vref $exit $span], [step_at $times $vref $entry $span])}]

    return [list mission_iq_ua [expr {1e6 * $current}] \
                 mission_ripple_mv [expr {1e3 * [peak_to_peak $times $vref $t0 $t1]}] \
                 mission_pulses $parked \
                 exit_early_pulses $early \
                 mode_false_pulses [expr {$parked + $early}] \
                 exit_first_pulse_us [expr {1e6 * ([lindex $counting 0] - $exit)}] \
                 counting_period_us [expr {1e6 * $period}] \
                 counting_ripple_mv [expr {1e3 * [peak_to_peak $times $vref [expr {$exit + $span}] $entry]}] \
                 mode_vref_step_mv [expr {1e3 * $step}]]
}

# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# Integrator alone: time, iin, pulse, vth, h, en. The ramp of iin is timed
# between a quarter and three quarters of its swing, and the ideal period is
# that swing over the measured slope, so no MIM value enters the dead time.
# The hold-off runs from each pulse to the rising edge of en. Above the rate
# cap iin waits at the top for en, and that wait counts as dead time.

proc measure::rate {path level t0} {
    variable min_periods
    lassign [read_table $path 6] times iin pulse vth h en

    # Steady pulses
    set edges {}
    foreach edge [rising_edges $times $pulse $level] {
        if {$edge >= $t0} { lappend edges $edge }
    }
    set periods [expr {[llength $edges] - 1}]
    if {$periods < $min_periods} {
        error "[expr {max($periods, 0)}] periods after $t0 s, at least $min_periods are needed"
    }
    set first [lindex $edges 0]
    set last  [lindex $edges end]
    set period [expr {($last - $first) / $periods}]

    # Reset level of each period, largest h and en
    set floors [lrepeat $periods Inf]
    set hmax -Inf
    set en_low Inf
    set en_high -Inf
    set k 0
    foreach t $times v $iin vh $h ve $en {
        if {$t < $first} { continue }
        if {$t >= $last} { break }
        while {$t >= [lindex $edges [expr {$k + 1}]]} { incr k }
        if {$v < [lindex $floors $k]} { lset floors $k $v }
        set hmax    [expr {max($hmax, $vh)}]
        set en_low  [expr {min($en_low, $ve)}]
        set en_high [expr {max($en_high, $ve)}]
    }
    set floor [expr {[tcl::mathop::+ {*}$floors] / $periods}]
    set threshold [average $times $vth $first $last]
    set swing [expr {$threshold - $floor}]
    if {$swing <= 0} {
        error "iin never falls below vth, reset level $floor V"
    }

    # Ramp slope and hold-off, period by period
    set low  [expr {$floor + 0.25 * $swing}]
    set high [expr {$floor + 0.75 * $swing}]
    set lows  [rising_edges $times $iin $low]
    set highs [rising_edges $times $iin $high]
    set enables [rising_edges $times $en [expr {0.5 * ($en_low + $en_high)}]]
    set ramps {}
    set holdoffs {}
    for {set k 0} {$k < $periods} {incr k} {
        set start [lindex $edges $k]
        set end   [lindex $edges [expr {$k + 1}]]
        set t_low  [first_between $lows $start $end]
        set t_high [first_between $highs $t_low $end]
        set t_enable [first_between $enables $start $end]
        if {$t_low eq "" || $t_high eq ""} {
            error "iin does not ramp through $low to $high V after the pulse at $start s"
        }
        if {$t_enable eq ""} {
            error "no hold-off after the pulse at $start s"
        }
        set slope [expr {($high - $low) / ($t_high - $t_low)}]
        lappend ramps [expr {($threshold - [lindex $floors $k]) / $slope}]
        lappend holdoffs [expr {$t_enable - $start}]
    }
    set ramp    [expr {[tcl::mathop::+ {*}$ramps] / $periods}]
    set holdoff [expr {[tcl::mathop::+ {*}$holdoffs] / $periods}]
    set slope   [expr {$swing / $ramp}]

    return [list period_ns [expr {1e9 * $period}] \
                 dead_ns [expr {1e9 * ($period - $ramp)}] \
                 holdoff_ns [expr {1e9 * $holdoff}] \
                 hmax_v $hmax \
                 rate_mhz [expr {1e-6 / $period}] \
                 slope_v_per_us [expr {1e-6 * $slope}] \
                 reset_v $floor]
}

# First of a sorted list of times inside (start, end), or ""
proc measure::first_between {times start end} {
    if {$start eq ""} { return "" }
    foreach t $times {
        if {$t > $start && $t < $end} { return $t }
        if {$t >= $end} { break }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Comparator path
# ----------------------------------------------------------------------------
# Open-loop sweep: time, iin, pulse, vth. iin rises through vth until turn
# and falls after it. The rising trip is iin at the first rising pulse edge
# before turn, and the falling trip iin at the last falling edge after it.

proc measure::falling_edges {times values level} {
    set edges {}
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 >= $level && $v1 < $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1)}]
        }
    }
    return $edges
}

proc measure::hysteresis {path supply turn} {
    lassign [read_table $path 4] times iin pulse vth
    require_span $times 0 $turn "the sweep"
    set level [expr {0.5 * $supply}]

    set rises [lmap edge [rising_edges $times $pulse $level] {
        if {$edge < $turn} { set edge } else { continue }
    }]
    set falls [lmap edge [falling_edges $times $pulse $level] {
        if {$edge > $turn} { set edge } else { continue }
    }]
    if {[llength $rises] == 0} {
        error "no rising trip before $turn s"
    }
    if {[llength $falls] == 0} {
        error "no falling trip after $turn s"
    }
    set rising  [interpolate $times $iin [lindex $rises 0]]
    set falling [interpolate $times $iin [lindex $falls end]]
    set threshold [average $times $vth [lindex $times 0] [lindex $times end]]

    return [list hysteresis_mv [expr {1e3 * ($rising - $falling)}] \
                 rising_trip_mv [expr {1e3 * $rising}] \
                 falling_trip_mv [expr {1e3 * $falling}] \
                 rising_offset_mv [expr {1e3 * ($rising - $threshold)}] \
                 trip_edges [expr {[llength $rises] + [llength $falls]}]]
}

# ----------------------------------------------------------------------------
# Tester reading
# ----------------------------------------------------------------------------
# Defect run: time, pulse, vref, vdds. A tester reads vref and the pulse
# rate over [t0, t1]. The rate comes from the periods where three or more
# edges fall in the window, and from the count where fewer do, so a part
# that has stopped reads near zero.

proc measure::tester {path supply t0 t1} {
    if {$t1 <= $t0} {
        error "the window ends at $t1 s, before it starts at $t0 s"
    }
    lassign [read_table $path 4] times pulse vref vdds
    require_span $times $t0 $t1 "the record"

    set edges {}
    foreach edge [rising_edges $times $pulse [expr {0.5 * $supply}]] {
        if {$edge >= $t0 && $edge <= $t1} { lappend edges $edge }
    }
    set count [llength $edges]
    if {$count >= 3} {
        set rate [expr {($count - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    } else {
        set rate [expr {$count / ($t1 - $t0)}]
    }

    set inside {}
    foreach t $times v $vdds {
        if {$t >= $t0 && $t <= $t1} { lappend inside $v }
    }
    set lowest [tcl::mathfunc::min {*}$inside]
    return [list rate_khz [expr {1e-3 * $rate}] \
                 pulses $count \
                 vref_v [average $times $vref $t0 $t1] \
                 vdds_min_v $lowest]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# tclsh benches/measure.tcl KIND FILE ?ARG ...?, where a relative FILE is
# read from $SIGNOFF_DIR when that is set.

proc measure::main {argv} {
    set kind [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    set files {}
    foreach argument $arguments {
        if {[string is double -strict $argument]} {
            lappend files $argument
        } elseif {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $argument] eq "relative"} {
            lappend files [file join $::env(SIGNOFF_DIR) $argument]
        } else {
            lappend files $argument
        }
    }
    switch -- $kind {
        tc - line - psrr - settle - pm - iq - pulses - count - function - rate - mode - hysteresis - dcstart - tester {
            set figures [$kind {*}$files]
        }
        default {
            error "unknown measurement '$kind'"
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
