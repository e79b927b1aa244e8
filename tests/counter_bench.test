# ============================================================================
# counter_bench.test  Known answers and bad inputs for the counter bench
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts counter_bench.tcl]

set scratch [makeDirectory counter_bench_scratch]

proc case {name} {
    return [file join $::cases $name]
}

proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} { return 0 }
    }
    return 1
}

# Clock edges every 50 ns from 25 ns, a hundred of them
proc clock_edges {} {
    set edges {}
    for {set k 0} {$k < 100} {incr k} {
        lappend edges [expr {25e-9 + 50e-9 * $k}]
    }
    return $edges
}

proc reading {count done pass over} {
    return [dict create count $count done $done pass $pass over $over]
}

# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

test edges-known {rising crossings of 0.6 V, interpolated, falling ones ignored} -body {
    set edges [counter_bench::read_edges [case counter_known.dat] 0.6]
    list [near [dict get $edges pulse] {35e-9 70e-9 85e-9} 1e-15] \
         [near [dict get $edges clock] {5e-9 35e-9 73.3333333333e-9} 1e-15] \
         [near [list [dict get $edges first] [dict get $edges last]] {0.0 90e-9} 1e-18]
} -result {1 1 1}

test edges-missing {a missing waveform fails} -body {
    counter_bench::read_edges [file join $scratch none.dat] 0.6
} -returnCodes error -match glob -result {no waveform*}

test edges-garbled {a value that is no number fails} -body {
    counter_bench::read_edges [case counter_garbled.dat] 0.6
} -returnCodes error -match glob -result {*line 3 is not three numbers*}

test edges-ragged {a short row fails} -body {
    counter_bench::read_edges [case counter_ragged.dat] 0.6
} -returnCodes error -match glob -result {*line 3 is not three numbers*}

test edges-no-header {a file without its header fails} -body {
    counter_bench::read_edges [case counter_no_header.dat] 0.6
} -returnCodes error -match glob -result {*no header*}

test edges-backwards {time that runs backwards fails} -body {
    counter_bench::read_edges [case counter_backwards.dat] 0.6
} -returnCodes error -match glob -result {*line 4: time runs backwards}

# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

test events-known {outputs read back as a count, start edges in seconds} -body {
    set events [counter_bench::read_events [case counter_known.events]]
    list [counter_bench::reading $events 999e-9] \
         [counter_bench::reading $events 1500e-9] \
         [counter_bench::reading $events 2500e-9] \
         [near [counter_bench::changes_to $events d_start 1] {200e-9} 1e-18] \
         [near [counter_bench::changes_to $events d_reset_n 0] {2000e-9} 1e-18]
} -result {{count 0 done 0 pass 0 over 0} {count 5 done 1 pass 1 over 0} {count 1 done 0 pass 0 over 0} 1 1}

test events-missing {a missing event file fails} -body {
    counter_bench::read_events [file join $scratch none.events]
} -returnCodes error -match glob -result {no event file*}

test events-unknown-wire {a change on an undeclared wire fails} -body {
    counter_bench::read_events [case counter_unknown_wire.events]
} -returnCodes error -match glob -result {*no wire '@'}

test events-no-timescale {a file without its timescale fails} -body {
    counter_bench::read_events [case counter_no_timescale.events]
} -returnCodes error -match glob -result {*no timescale}

test events-absent {a wire that the file does not hold fails} -body {
    counter_bench::value_at [counter_bench::read_events [case counter_known.events]] d_clock 1e-6
} -returnCodes error -match glob -result {no events for d_clock}

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------
# Start at 1000 ns is first seen by the edge at 1025 ns, so a window of 8
# cycles closes on the edge at 1425 ns. A window one edge early or late, or
# of 16 cycles, takes one more of the pulses.

test window-known {three of six pulses lie in a window of eight cycles} -body {
    set window [counter_bench::window [clock_edges] 1000e-9 8]
    list [dict get $window open] [dict get $window close] \
         [counter_bench::window_count {1010e-9 1030e-9 1200e-9 1420e-9 1440e-9 1600e-9} \
             [dict get $window open_time] [dict get $window close_time]]
} -result {20 28 {3 3}}

test window-edge {a pulse within 2 ns of the closing edge may fall either side} -body {
    set window [counter_bench::window [clock_edges] 1000e-9 8]
    counter_bench::window_count {1030e-9 1200e-9 1426e-9 1428e-9} \
        [dict get $window open_time] [dict get $window close_time]
} -result {2 3}

test window-start-on-edge {a start within 2 ns of a clock edge fails} -body {
    counter_bench::window [clock_edges] 1024e-9 8
} -returnCodes error -match glob -result {*within*of a clock edge}

test window-short {a record that ends before the window closes fails} -body {
    counter_bench::window [clock_edges] 4000e-9 2048
} -returnCodes error -match glob -result {the record ends*}

test edge-index {last edge at or before a time} -body {
    set edges [clock_edges]
    list [counter_bench::edge_index $edges 0.0] [counter_bench::edge_index $edges 25e-9] \
         [counter_bench::edge_index $edges 74e-9] [counter_bench::edge_index $edges 1e-3]
} -result {-1 0 0 99}

# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

test judge-known {a count equal to the bench's passes inside its limits} -body {
    counter_bench::judge_reading {37 37} [reading 37 1 1 0] 1 4095
} -result {}

test judge-off-by-one {a count one above the bench's fails} -body {
    counter_bench::judge_reading {37 37} [reading 38 1 1 0] 1 4095
} -result {{count 38, bench counted 37 to 37}}

test judge-limits {limits are inclusive on both sides} -body {
    list [counter_bench::judge_reading {37 37} [reading 37 1 1 0] 37 37] \
         [counter_bench::judge_reading {37 37} [reading 37 1 1 0] 38 4095] \
         [counter_bench::judge_reading {37 37} [reading 37 1 0 0] 1 36]
} -result {{} {{pass is 1, expected 0 for count 37 in 38 to 4095}} {}}

test judge-zero {a count of zero never passes, even with lim_lo at zero} -body {
    counter_bench::judge_reading {0 0} [reading 0 1 1 0] 0 4095
} -result {{pass is 1, expected 0 for count 0 in 0 to 4095}}

test judge-saturated {more pulses than 4095 read as 4095 with over, and never pass} -body {
    list [counter_bench::judge_reading {5608 5608} [reading 4095 1 0 1] 1 4095] \
         [counter_bench::judge_reading {5608 5608} [reading 4095 1 1 0] 1 4095]
} -result {{} {{over is 0, expected 1} {pass is 1, expected 0 for count 4095 in 1 to 4095}}}

test judge-saturation-edge {a bench count of 4095 or 4096 allows over either way} -body {
    list [counter_bench::judge_reading {4095 4096} [reading 4095 1 1 0] 1 4095] \
         [counter_bench::judge_reading {4095 4096} [reading 4095 1 0 1] 1 4095]
} -result {{} {}}

test judge-not-done {a reading without done fails, and unknown bits stop the check} -body {
    list [counter_bench::judge_reading {3 3} [reading 3 0 0 0] 1 4095] \
         [counter_bench::judge_reading {3 3} [reading "" 1 x x] 1 4095]
} -result {{{done is 0} {pass is 0, expected 1 for count 3 in 1 to 4095}} {{count has unknown bits}}}

# ----------------------------------------------------------------------------
# Fold-back
# ----------------------------------------------------------------------------

test fold-back-orders {the largest fall is the same whichever order the points come in} -body {
    set points {50e-6 495 90e-6 720 150e-6 705 300e-6 702}
    set reversed {300e-6 702 150e-6 705 90e-6 720 50e-6 495}
    list [counter_bench::fold_back $points] [counter_bench::fold_back $reversed]
} -result {{18 300e-6} {18 300e-6}}

test fold-back-rising {a count that only rises falls by nothing} -body {
    counter_bench::fold_back {1 10 2 20 3 20 4 30}
} -result {0 1}

test fold-back-pairs {an odd list fails} -body {
    counter_bench::fold_back {1 10 2}
} -returnCodes error -match glob -result {*pairs}

# ----------------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------------

test schedule-mid-period {every start and the reset fall half a period from a clock edge} -body {
    set case [dict create name reset clock 4e6 win_sel 1 sink 0 sensor 1 sense 1 lim_lo 1 lim_hi 4095 plan reset]
    set plan [counter_bench::schedule $case]
    set params [dict get $plan params]
    list [dict get $plan cycles] [dict get $plan windows] \
         {*}[lmap name {start1 start2 start3 reset_at} {
             set phase [expr {fmod([dict get $params $name] * 4e6, 1.0)}]
             expr {abs($phase - 0.5) < 1e-6}
         }]
} -result {4096 {full reset full} 1 1 1 1}

test deck-parameters {the deck's parameters take the run's values, and an unknown one fails} -body {
    set path [file join $scratch run.sp]
    counter_bench::write_deck ".param sink    = 20u\n.param stop    = 135u\n" {sink 5e-05} $path
    set fh [open $path]
    set text [read $fh]
    close $fh
    list $text [catch {counter_bench::write_deck ".param sink = 1\n" {clock 1} $path} message] $message
} -result {{.param sink      = 5e-05
.param stop    = 135u
} 1 {the deck has no parameter clock}}

cleanupTests
