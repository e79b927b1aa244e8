# ============================================================================
# plots.test  Known answers and bad inputs for scripts/plots.tcl
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts plots.tcl]

set scratch [makeDirectory plots_scratch]

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Count record: time, pulse, vdd pin current, vref. Each segment holds
# pulses of 2 ns edges at one rate and one pin current.
proc write_count {path segments} {
    set fh [open $path w]
    puts $fh " time              v(pulse)          ivdd              v(vref)"
    foreach {t0 t1 rate current} $segments {
        set period [expr {1.0 / $rate}]
        for {set k 0} {$t0 + $k * $period < $t1} {incr k} {
            set t [expr {$t0 + $k * $period}]
            foreach {dt level} [list 0 0.0 [expr {0.1 * $period}] 0.0 \
                    [expr {0.1 * $period + 2e-9}] 1.2 [expr {0.2 * $period}] 1.2 \
                    [expr {0.2 * $period + 2e-9}] 0.0] {
                puts $fh [format " %.12e  %.6e  %.6e  %.6e" [expr {$t + $dt}] $level $current 0.6]
            }
        }
    }
    close $fh
}

# Run gnuplot from the project's root, where the scripts load their style
proc gnuplot {args} {
    set caller [pwd]
    cd $::root
    try {
        exec gnuplot {*}$args 2>@1
    } finally {
        cd $caller
    }
}

proc png {path} {
    set fh [open $path rb]
    set signature [read $fh 8]
    close $fh
    return [expr {$signature eq "\x89PNG\r\n\x1a\n" && [file size $path] > 5000}]
}

# ----------------------------------------------------------------------------
# Count setup from the configuration
# ----------------------------------------------------------------------------

test setup-known {level and intervals come from the count bench's post command} -body {
    plots::count_setup [case plots_count.toml]
} -result {0.6 30e-6 60e-6 70e-6 80e-6}

test setup-no-bench {a post command outside a bench table is not taken} -body {
    plots::count_setup [case plots_no_count.toml]
} -returnCodes error -match glob -result {*has no count bench}

test setup-missing {a missing configuration fails} -body {
    plots::count_setup [file join $scratch none.toml]
} -returnCodes error -match glob -result {no configuration*}

# ----------------------------------------------------------------------------
# Rate points from a count record
# ----------------------------------------------------------------------------
# 0.4 MHz at 32 uA into vdd, then 1 MHz at 81.6 uA: the sensed currents are
# 50/51 of those, 31.37 uA and 80 uA.

set count_path [file join $scratch count.dat]
write_count $count_path {0 20e-6 0.4e6 32e-6 20e-6 40e-6 1.0e6 81.6e-6}

test points-known {two steps read 0.4 and 1 MHz at 31.37 and 80 uA} -body {
    set points [plots::rate_points $count_path 0.6 {5e-6 15e-6 25e-6 35e-6}]
    lassign $points low high
    list [llength $points] \
         [near [lindex $low 0] [expr {32e-6 * 50 / 51.0}] 1e-4] [near [lindex $low 1] 0.4e6 1e-4] \
         [near [lindex $high 0] 80e-6 1e-4] [near [lindex $high 1] 1.0e6 1e-4]
} -result {2 1 1 1 1}

test points-both-orders {the lowest current comes first whichever interval holds it} -body {
    set forward  [plots::rate_points $count_path 0.6 {5e-6 15e-6 25e-6 35e-6}]
    set backward [plots::rate_points $count_path 0.6 {25e-6 35e-6 5e-6 15e-6}]
    expr {$forward eq $backward && [lindex $forward 0 0] < [lindex $forward 1 0]}
} -result 1

test points-write-read {written points read back as two numbers a line} -body {
    set points [plots::rate_points $count_path 0.6 {5e-6 15e-6 25e-6 35e-6}]
    set path [file join $scratch rate_points.dat]
    plots::write_points $path $points
    set read [plots::read_points $path]
    list [llength $read] [near [lindex $read 1 1] 1.0e6 1e-6]
} -result {2 1}

test points-silent {a step without pulses fails} -body {
    plots::rate_points $count_path 0.6 {5e-6 15e-6 45e-6 55e-6}
} -returnCodes error -match glob -result {*at least 3 are needed}

test points-pairs {an interval without its end fails} -body {
    plots::rate_points $count_path 0.6 {5e-6 15e-6 25e-6}
} -returnCodes error -match glob -result {*start and end pairs*}

test points-missing {a missing count record fails} -body {
    plots::rate_points [file join $scratch none.dat] 0.6 {5e-6 15e-6}
} -returnCodes error -match glob -result {no data file*}

test points-garbled {a garbled count record fails} -body {
    plots::rate_points [case count_garbled.dat] 0.6 {0 3e-6}
} -returnCodes error -match glob -result {*'3.2O00000000e-05' is not a number}

# ----------------------------------------------------------------------------
# Rate sweep of the model
# ----------------------------------------------------------------------------

test sweep-known {the test line holds 20 points of 12 kHz/uA} -body {
    set points [plots::read_points [case rate_sweep_test_input_line.dat]]
    lassign [lindex $points 0] current_first rate_first
    lassign [lindex $points end] current_last rate_last
    list [llength $points] [near [expr {($rate_last - $rate_first) / ($current_last - $current_first)}] 1.2e10 1e-6]
} -result {20 1}

test sweep-missing {a missing sweep fails} -body {
    plots::read_points [file join $scratch none.dat]
} -returnCodes error -match glob -result {no rate sweep*}

test sweep-garbled {a value that is no number fails} -body {
    plots::read_points [case rate_sweep_garbled.dat]
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test sweep-one-column {a single column fails} -body {
    plots::read_points [case rate_sweep_one_column.dat]
} -returnCodes error -match glob -result {*line 1 has 1 fields, expected 2}

test sweep-header {a header line fails, since the sweep has none} -body {
    plots::read_points [case rate_sweep_header.dat]
} -returnCodes error -match glob -result {*line 1: 'isensed' is not a number}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

set sweep_folder [file join $scratch startup_tt]
foreach temp {-40.0 125.0} {
    file mkdir [file join $sweep_folder spec startup tt_27C_3v3_temp_$temp]
    close [open [file join $sweep_folder spec startup tt_27C_3v3_temp_$temp startup.dat] w]
}

test swept-known {the runs are found by value, in the order asked} -body {
    lmap path [plots::swept_data $sweep_folder startup tt_27C_3v3 temp {125 -40} startup.dat] {
        file tail [file dirname $path]
    }
} -result {tt_27C_3v3_temp_125.0 tt_27C_3v3_temp_-40.0}

test swept-missing {a value without a run fails} -body {
    plots::swept_data $sweep_folder startup tt_27C_3v3 temp {-40 27} startup.dat
} -returnCodes error -match glob -result {no startup run at tt_27C_3v3 with temp = 27*}

test run-missing {a run without its data file fails} -body {
    plots::run_data $sweep_folder startup tt_27C_3v3 startup.dat
} -returnCodes error -match glob -result {no data file*}

test corner-title {corner names read as process, supply and temperature} -body {
    list [plots::corner_title ss_m40C_2v7] [plots::corner_title ff_125C_3v6 1] \
         [plots::corner_title ss_m40C_2v7 1]
} -result {{ss, 2.7 V} {ff, 3.6 V, 125 °C} {ss, 2.7 V, -40 °C}}

test corner-title-bad {a corner name of another form fails} -body {
    plots::corner_title typical
} -returnCodes error -match glob -result {*not of the form*}

# ----------------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------------

set bench_points [file join $scratch bench_points.dat]
plots::write_points $bench_points {{17e-6 2.1e5} {84e-6 1.0e6}}

test gnuplot-rate {the rate plot draws the bench points alone} -body {
    set out [file join $scratch rate.png]
    gnuplot -c plot/rate.gp $out $measure::gain_hz_per_a $bench_points bench
    png $out
} -result 1

test gnuplot-rate-model {the rate plot draws the model sweep with the bench points} -body {
    set out [file join $scratch rate_model.png]
    gnuplot -c plot/rate.gp $out $measure::gain_hz_per_a $bench_points bench \
        [case rate_sweep_test_input_line.dat]
    png $out
} -result 1

test gnuplot-rate-no-model {a missing model sweep makes gnuplot fail} -body {
    gnuplot -c plot/rate.gp [file join $scratch rate_none.png] $measure::gain_hz_per_a \
        $bench_points bench [file join $scratch none.dat]
} -returnCodes error -match glob -result {*none.dat*}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Both fail before any bench runs.

test cli-model-missing {a missing model sweep exits non-zero} -body {
    exec tclsh [file join $root scripts plots.tcl] --model [file join $scratch none.dat]
} -returnCodes error -match glob -result {plots: no rate sweep*}

test cli-unknown {an unknown plot exits non-zero} -body {
    exec tclsh [file join $root scripts plots.tcl] noise
} -returnCodes error -match glob -result {plots: unknown plot 'noise'*}

cleanupTests
