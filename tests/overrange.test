# ============================================================================
# overrange.test  Known verdicts and bad logs for scripts/overrange.tcl
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts overrange.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc judge {healthy figures} {
    return [lindex [overrange::judge $healthy $figures] 0]
}

set healthy {rate_khz 200.0 vref_v 0.6 vdds_min_v 2.6}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

test judge-escape {10% fast and 1% low on vref escapes} -body {
    judge $healthy {rate_khz 220.0 vref_v 0.594 vdds_min_v 2.5}
} -result escape

test judge-double {twice the rate is caught by the count} -body {
    judge $healthy {rate_khz 400.0 vref_v 0.6 vdds_min_v 2.5}
} -result {caught by count}

test judge-slow {20% slow is caught, as 20% fast is} -body {
    list [judge $healthy {rate_khz 160.0 vref_v 0.6 vdds_min_v 2.5}] \
         [judge $healthy {rate_khz 240.0 vref_v 0.6 vdds_min_v 2.5}]
} -result {{caught by count} {caught by count}}

test judge-vref {vref 5% low, either way round, is caught by vref} -body {
    list [judge $healthy {rate_khz 190.0 vref_v 0.57 vdds_min_v 1.2}] \
         [judge $healthy {rate_khz 190.0 vref_v 0.63 vdds_min_v 1.2}]
} -result {{caught by vref} {caught by vref}}

test judge-both {a collapsed part is caught by both} -body {
    judge $healthy {rate_khz 0.0 vref_v 1e-8 vdds_min_v 0.35}
} -result {caught by both}

test judge-offsets {offsets are signed percentages} -body {
    lrange [overrange::judge $healthy {rate_khz 170.0 vref_v 0.612 vdds_min_v 2.5}] 1 2
} -result {2.0000000000000018 -15.000000000000002}

test judge-dead-healthy {a healthy part with no rate fails} -body {
    overrange::judge {rate_khz 0.0 vref_v 0.6} {rate_khz 200.0 vref_v 0.6}
} -returnCodes error -match glob -result {the healthy part reads*}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

test main-known {the known logs give one escape} -body {
    exec tclsh $script [case overrange_healthy.log] [case overrange_leak.log]
} -match glob -result {*40000.0 *(  +10.0%)  escape*10000.0 *caught by count*5000.0 *(  -20.0%)  caught by count*2000.0 *caught by vref*500.0 *caught by both*escapes: 1: ss_m40C_2v7 leak=40000.0}

test main-data {points are written a file a defect and corner, in value order} -body {
    set folder [makeDirectory overrange_data]
    exec tclsh $script --data $folder [case overrange_healthy.log] [case overrange_leak.log]
    set fh [open [file join $folder leak_ss_m40C_2v7.dat]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    list [llength $lines] [lindex $lines 1] [lindex $lines end] \
        [file exists [file join $folder leak_tt_27C_3v3.dat]]
} -result {5 {2000 1.2 0.55 190 -8.3333 -5.0000} {40000 2.5 0.595 220 -0.8333 10.0000} 1}

test main-failed {a run with no reading is listed and fails} -body {
    exec tclsh $script [case overrange_healthy.log] [case overrange_failed.log]
} -returnCodes error -match glob -result {*no reading: ngspice exited*2 failures: signoff sim exited with 1 *, ss_m40C_2v7 leak=1000.0}

test main-garbled {a figure that is no number fails} -body {
    exec tclsh $script [case overrange_healthy.log] [case overrange_garbled.log]
} -returnCodes error -match glob -result {*unparsed figure*}

test main-missing {a missing log fails} -body {
    exec tclsh $script [case overrange_healthy.log] [case overrange_none.log]
} -returnCodes error -match glob -result {*no log*}

test main-status {a log without the exit status of signoff sim fails} -body {
    set log [makeFile "overrange ss_m40C_2v7 leak=500.0: rate_khz=0, pulses=0, vref_v=0, vdds_min_v=0.3" cut.log]
    exec tclsh $script [case overrange_healthy.log] $log
} -returnCodes error -match glob -result {*no exit status*}

test main-swapped {a defect log given as the healthy one fails} -body {
    exec tclsh $script [case overrange_leak.log] [case overrange_healthy.log]
} -returnCodes error -match glob -result {*holds a defect run*}

test main-corner {a defect at a corner with no healthy run fails} -body {
    set log [makeFile "overrange ff_125C_2v7 leak=500.0: rate_khz=0, pulses=0, vref_v=0, vdds_min_v=0.3\nsignoff sim exit 0" ff.log]
    exec tclsh $script [case overrange_healthy.log] $log
} -returnCodes error -match glob -result {*no healthy run at ff_125C_2v7}

cleanupTests
