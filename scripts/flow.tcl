# ============================================================================
# flow.tcl  Counter through the stock ORFS flow, slack and violations
# ============================================================================

package require json

namespace eval flow {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# report_checks gives the worst path of each path group. The figure is the
# least slack over all groups, so a report with no slack line, a path of
# another corner or type, or a slack of the wrong sign for its verdict fails.

proc flow::worst_slack {path corner type} {
    if {![file readable $path]} {
        error "no timing report $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set slacks {}
    foreach line [split $text \n] {
        if {[regexp {^Corner: (\S+)} $line -> found] && $found ne $corner} {
            error "$path holds corner $found, expected $corner"
        }
        if {[regexp {^Path Type: (\S+)} $line -> found] && $found ne $type} {
            error "$path holds path type $found, expected $type"
        }
        if {[string first "slack (" $line] < 0} {
            continue
        }
        if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
            error "$path has an unreadable slack line '[string trim $line]'"
        }
        if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
            error "$path gives slack $slack as $verdict"
        }
        lappend slacks $slack
    }
    if {[llength $slacks] == 0} {
        error "$path holds no slack"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Violations left by the detailed router, from the stage's metrics file
proc flow::route_violations {path} {
    if {![file readable $path]} {
        error "no router metrics $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    if {[catch {json::json2dict $text} metrics]} {
        error "$path is not JSON"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set count [dict get $metrics $key]
    if {![string is entier -strict $count] || $count < 0} {
        error "$path gives '$count' violations"
    }
    return $count
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

proc flow::make_command {work} {
    variable root
    set home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    return [list make --no-print-directory -C $work -f [file join $home Makefile] \
        FLOW_HOME=$home DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
}

# Values of the flow's own variables, as the stages see them
proc flow::settings {work names} {
    set command [make_command $work]
    lappend command --eval {show-%: ; @echo $($*)}
    set lines [split [exec {*}$command {*}[lmap name $names {string cat show- $name}]] \n]
    if {[llength $lines] != [llength $names]} {
        error "the flow's makefile gave [llength $lines] lines for [llength $names] variables"
    }
    set values [dict create]
    foreach name $names line $lines {
        dict set values $name [string trim $line]
    }
    return $values
}

proc flow::tail {path {count 30}} {
    if {![file readable $path]} {
        return ""
    }
    set fh [open $path]
    set lines [split [string trimright [read $fh]] \n]
    close $fh
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc flow::run {work} {
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    if {[catch {exec {*}[make_command $work] >& $log}]} {
        error "the flow failed, see [file join build flow flow.log]\n[tail $log]"
    }
}

# One openroad session on the final database with both Liberty corners and
# the flow's parasitics. The SDC finds the mean clock arrival on those
# parasitics, and its port loads count only once they are read again.
proc flow::timing {work settings} {
    variable corners
    set results [dict get $settings RESULTS_DIR]
    set reports [file join $work timing]
    file mkdir $reports
    foreach name {6_final.odb 6_final.spef} {
        if {![file readable [file join $results $name]]} {
            error "the flow wrote no $name"
        }
    }

    set session [list [list define_corners {*}$corners]]
    foreach corner $corners {
        foreach library [dict get $settings [string toupper $corner]_LIB_FILES] {
            lappend session [list read_liberty -corner $corner $library]
        }
    }
    lappend session \
        [list read_db [file join $results 6_final.odb]] \
        [list read_spef [file join $results 6_final.spef]] \
        [list set ::clock_tree_built 1] \
        [list source [dict get $settings SDC_FILE]] \
        [list read_spef [file join $results 6_final.spef]]
    foreach corner $corners {
        foreach {check type} {setup max hold min} {
            set report [file join $reports ${check}_$corner.rpt]
            lappend session "[list report_checks -path_delay $type -scenes $corner -digits 4\
                -format full_clock_expanded] > [list $report]"
        }
    }

    set script [file join $reports session.tcl]
    set fh [open $script w]
    puts $fh [join $session \n]
    close $fh
    set log [file join $reports session.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log}]} {
        error "the timing session failed\n[tail $log]"
    }
    return $reports
}

proc flow::main {} {
    variable root
    variable corners
    set work [file join $root build flow]

    run $work
    set settings [settings $work {CORNERS SLOW_LIB_FILES FAST_LIB_FILES SDC_FILE RESULTS_DIR LOG_DIR}]
    if {[dict get $settings CORNERS] ne $corners} {
        error "the flow has corners '[dict get $settings CORNERS]', expected '$corners'"
    }
    set reports [timing $work $settings]

    # Every figure is read before any is printed
    set figures {}
    foreach corner $corners {
        foreach {check type} {setup max hold min} {
            set slack [worst_slack [file join $reports ${check}_$corner.rpt] $corner $type]
            lappend figures ${check}_slack_${corner}_ns [format %.4f $slack]
        }
    }
    lappend figures route_violations \
        [route_violations [file join [dict get $settings LOG_DIR] 5_2_route.json]]

    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
