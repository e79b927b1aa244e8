# ============================================================================
# flow.test  Known answers and bad inputs for scripts/flow.tcl
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts flow.tcl]

set scratch [makeDirectory flow_scratch]

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------

test slack-setup {four groups, the worst in the third: 9.1872 ns from the rst_n bound} -body {
    near [flow::worst_slack [case flow_setup_slow.rpt] slow max] 9.1872 1e-4
} -result 1

test slack-hold {the worst hold group is not the first one: 0.1029 ns} -body {
    near [flow::worst_slack [case flow_hold_fast.rpt] fast min] 0.1029 1e-4
} -result 1

test slack-violated {a violated hold path reads negative} -body {
    near [flow::worst_slack [case flow_hold_violated.rpt] fast min] -0.0771 1e-4
} -result 1

test slack-corner {a report of the other corner fails} -body {
    flow::worst_slack [case flow_setup_slow.rpt] fast max
} -returnCodes error -match glob -result {*holds corner slow, expected fast}

test slack-type {a setup report read as hold fails} -body {
    flow::worst_slack [case flow_setup_slow.rpt] slow min
} -returnCodes error -match glob -result {*holds path type max, expected min}

test slack-missing {a missing report fails} -body {
    flow::worst_slack [file join $scratch none.rpt] slow max
} -returnCodes error -match glob -result {no timing report*}

test slack-garbled {a slack that is no number fails} -body {
    flow::worst_slack [case flow_hold_garbled.rpt] fast min
} -returnCodes error -match glob -result {*unreadable slack line 'nan   slack (MET)'}

test slack-empty {a report with no path fails} -body {
    flow::worst_slack [case flow_no_paths.rpt] slow max
} -returnCodes error -match glob -result {*holds no slack}

# ----------------------------------------------------------------------------
# Router metrics
# ----------------------------------------------------------------------------

test route-known {the final count, 3, not an earlier iteration's} -body {
    flow::route_violations [case flow_route_known.json]
} -result 3

test route-missing {a missing metrics file fails} -body {
    flow::route_violations [file join $scratch none.json]
} -returnCodes error -match glob -result {no router metrics*}

test route-garbled {a cut metrics file fails} -body {
    flow::route_violations [case flow_route_garbled.json]
} -returnCodes error -match glob -result {*is not JSON}

test route-no-count {a metrics file without the final count fails} -body {
    flow::route_violations [case flow_route_no_count.json]
} -returnCodes error -match glob -result {*has no detailedroute__route__drc_errors}

cleanupTests
