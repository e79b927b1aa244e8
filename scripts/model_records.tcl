# ============================================================================
# model_records.tcl  Long model sweeps for the datasheet, outside CI
# ============================================================================
# tclsh scripts/model_records.tcl BENCH_FOLDER OUT_FOLDER, where BENCH_FOLDER
# is the model bench's run folder at one corner (its header.spice and
# ensor_model.spice are taken from there).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model.tcl]

namespace eval records {
    # Bench sink in uA; the model's own quiescent current comes on top
    variable sinks {0 5 10 20 30 45 63 80 100 125 150 200 250 300 350 400 500 600 683}
}

proc records::main {bench out} {
    variable sinks
    foreach name {header.spice ensor_model.spice} {
        if {![file readable [file join $bench $name]]} {
            error "no $name in $bench; run the model bench first"
        }
    }
    file mkdir $out
    set ::env(SIGNOFF_DIR) [file normalize $out]
    set ::env(SIGNOFF_HEADER) [file normalize [file join $bench header.spice]]
    set header [model::read_text $::env(SIGNOFF_HEADER)]
    if {![regexp -line {^\.param vddd=(\S+)} $header -> vddd]} {
        error "no vddd in [file join $bench header.spice]"
    }
    set card [file normalize [file join $bench ensor_model.spice]]

    set points {}
    foreach sink $sinks {
        set folder [model::run rate_$sink benches/model/rate.sp [list $card] \
            [list sink ${sink}u] 1]
        lassign [measure::read_table [file join $folder rate.dat] 4] times pulse ivdd vref
        lassign [measure::rate_point $times $pulse $ivdd 20e-6 60e-6 [expr {0.5 * $vddd}]] \
            rate current
        lappend points [list $current $rate]
        puts [format "sink %6.1f uA: sensed %7.2f uA, %.4f MHz" $sink \
                  [expr {1e6 * $current}] [expr {1e-6 * $rate}]]
    }

    set fh [open [file join $out rate_sweep.dat] w]
    foreach point $points {
        puts $fh [format "%.6e %.6e" {*}$point]
    }
    close $fh
}

if {[catch {records::main {*}$argv} message]} {
    puts stderr "model_records: $message"
    exit 1
}
