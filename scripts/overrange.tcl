# ============================================================================
# overrange.tcl  Defect runs judged as a tester would
# ============================================================================
# tclsh scripts/overrange.tcl ?--data FOLDER? HEALTHY_LOG DEFECT_LOG ?...?
#
# Each log holds what signoff sim printed for benches/overrange.sp, a line a
# run, and a last line "signoff sim exit N" with its exit status. A part with a defect escapes when its vref lies within 3% and its
# rate within 15% of the healthy part at the same corner.

namespace eval overrange {
    variable vref_band 0.03
    variable rate_band 0.15
}

# Exit status of signoff sim and the runs of one log, a list of
# {corner defect value figures}, where defect is "" for a healthy run and
# figures is a dict
proc overrange::read_log {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set runs {}
    set status ""
    foreach line [split $text \n] {
        if {[regexp {^signoff sim exit (\d+)$} $line -> status]} { continue }
        if {![string match "overrange *" $line]} { continue }
        if {![regexp {^overrange (\S+?)(?: (\w+)=(\S+))?: (.*)$} $line -> corner defect value rest]} {
            error "unparsed line in $path: $line"
        }
        # A run that printed no figures failed, and stands with its message
        if {![regexp {^\w+=} $rest]} {
            lappend runs [list $corner $defect $value [dict create failed $rest]]
            continue
        }
        set figures {}
        foreach item [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name number] ||
                ![string is double -strict $number]} {
                error "unparsed figure in $path: $line"
            }
            dict set figures $name $number
        }
        foreach name {rate_khz vref_v vdds_min_v} {
            if {![dict exists $figures $name]} {
                error "no $name in $path: $line"
            }
        }
        lappend runs [list $corner $defect $value $figures]
    }
    if {[llength $runs] == 0} {
        error "no overrange run in $path"
    }
    if {$status eq ""} {
        error "no exit status of signoff sim in $path"
    }
    return [list $status $runs]
}

# Verdict of one defect run against the healthy figures
proc overrange::judge {healthy figures} {
    variable vref_band
    variable rate_band
    set vref_h [dict get $healthy vref_v]
    set rate_h [dict get $healthy rate_khz]
    if {$vref_h <= 0 || $rate_h <= 0} {
        error "the healthy part reads vref $vref_h V and $rate_h kHz"
    }
    set vref_off [expr {double([dict get $figures vref_v]) / $vref_h - 1.0}]
    set rate_off [expr {double([dict get $figures rate_khz]) / $rate_h - 1.0}]
    set vref_bad [expr {abs($vref_off) > $vref_band}]
    set rate_bad [expr {abs($rate_off) > $rate_band}]
    if {$vref_bad && $rate_bad} {
        set verdict "caught by both"
    } elseif {$vref_bad} {
        set verdict "caught by vref"
    } elseif {$rate_bad} {
        set verdict "caught by count"
    } else {
        set verdict "escape"
    }
    return [list $verdict [expr {100.0 * $vref_off}] [expr {100.0 * $rate_off}]]
}

# Points of one defect at one corner, for the datasheet plot: the defect's
# value in ohm or A, vdds, vref and rate, and both offsets in %
proc overrange::write_data {folder points} {
    file mkdir $folder
    dict for {key rows} $points {
        lassign $key defect corner
        set fh [open [file join $folder ${defect}_$corner.dat] w]
        puts $fh "# $defect  vdds_v  vref_v  rate_khz  vref_pct  rate_pct"
        foreach row [lsort -real -index 0 $rows] {
            puts $fh [format "%.6g %.6g %.6g %.6g %.4f %.4f" {*}$row]
        }
        close $fh
    }
}

# Runs of one log, with a failure noted where signoff sim did not exit 0
proc overrange::runs_of {path failures_name} {
    upvar 1 $failures_name failures
    lassign [read_log $path] status runs
    if {$status != 0} {
        lappend failures "signoff sim exited with $status for $path"
    }
    return $runs
}

proc overrange::main {argv} {
    set data ""
    if {[lindex $argv 0] eq "--data"} {
        set data [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        error "usage: overrange.tcl ?--data FOLDER? HEALTHY_LOG DEFECT_LOG ?DEFECT_LOG ...?"
    }
    set healthy {}
    set failures {}
    foreach run [runs_of [lindex $argv 0] failures] {
        lassign $run corner defect value figures
        if {$defect ne ""} {
            error "the healthy log holds a defect run at $corner ($defect=$value)"
        }
        if {[dict exists $figures failed]} {
            error "the healthy run at $corner failed: [dict get $figures failed]"
        }
        dict set healthy $corner $figures
    }

    set escapes {}
    set points {}
    foreach path [lrange $argv 1 end] {
        foreach run [runs_of $path failures] {
            lassign $run corner defect value figures
            if {$defect eq ""} {
                error "a defect log holds a healthy run at $corner: $path"
            }
            if {![dict exists $healthy $corner]} {
                error "no healthy run at $corner"
            }
            if {[dict exists $figures failed]} {
                puts [format "%-14s %-6s %-10s no reading: %s" $corner $defect $value \
                    [dict get $figures failed]]
                lappend failures "$corner $defect=$value"
                continue
            }
            lassign [judge [dict get $healthy $corner] $figures] verdict vref_pct rate_pct
            puts [format "%-14s %-6s %-10s vdds %7.3f V  vref %7.4f V (%+7.1f%%)  %8.1f kHz (%+7.1f%%)  %s" \
                $corner $defect $value [dict get $figures vdds_min_v] [dict get $figures vref_v] \
                $vref_pct [dict get $figures rate_khz] $rate_pct $verdict]
            set number [string map {k e3 u e-6 m e-3} $value]
            if {![string is double -strict $number]} {
                error "the $defect value $value is no number"
            }
            dict lappend points [list $defect $corner] [list $number \
                [dict get $figures vdds_min_v] [dict get $figures vref_v] \
                [dict get $figures rate_khz] $vref_pct $rate_pct]
            if {$verdict eq "escape"} {
                lappend escapes "$corner $defect=$value"
            }
        }
    }

    dict for {corner figures} $healthy {
        puts [format "%-14s healthy: vref %.4f V, %.1f kHz" $corner \
            [dict get $figures vref_v] [dict get $figures rate_khz]]
    }
    if {[llength $escapes] == 0} {
        puts "escapes: none"
    } else {
        puts "escapes: [llength $escapes]: [join $escapes {, }]"
    }
    if {$data ne ""} {
        write_data $data $points
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] failures: [join $failures {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {overrange::main $argv} message]} {
        puts stderr "overrange: $message"
        exit 1
    }
}
