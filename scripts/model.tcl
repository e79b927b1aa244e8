# ============================================================================
# model.tcl  Model parameters from block runs, model against transistors
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root scripts model_fit.tcl]

namespace eval model {
    variable root $::root
    variable osdi [file join $::root build model ensor.osdi]

    # Fit temperatures, as the device deck sweeps them
    variable fit_celsius {-40.0 42.5 125.0}

    # Integrator copy currents: quiescent, full scale, above the rate cap
    variable copy_low  0.24e-6
    variable copy_high 1.6e-6
    variable copy_cap  4e-6

    # Count bench intervals: quiescent, then 80 uA sensed
    variable count_intervals {30e-6 60e-6 70e-6 80e-6}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each run gets its own folder under $SIGNOFF_DIR with the kit's .spiceinit,
# the corner's header, the netlist and the deck. Parameters given replace
# the deck's own .param lines, which must exist. The top level comes from
# the cells given, so a deck's own include of it is dropped, and the
# transistors or the model stand in the same deck.

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this through signoff"
    }
    return $::env($name)
}

proc model::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc model::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc model::deck_body {path parameters} {
    variable root
    set lines [split [read_text $path] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+spice/ensor\.spice\s*$} $line]} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> file]
                && [file pathtype $file] eq "relative"} {
            set line ".include [file join $root $file]"
        }
        lappend body $line
    }
    foreach {name value} $parameters {
        set found 0
        set index 0
        foreach line $body {
            if {[regexp "^\\.param\\s+$name\\s*=" $line]} {
                lset body $index ".param $name = $value"
                set found 1
            }
            incr index
        }
        if {!$found} {
            error "[file tail $path] has no .param $name"
        }
    }
    return [join $body \n]
}

proc model::run {name deck cells {parameters {}} {with_model 0}} {
    variable root
    variable osdi
    set folder [file join [environment SIGNOFF_DIR] $name]
    file delete -force $folder
    file mkdir $folder

    set init [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    append init "\nset num_threads=1\n"
    if {$with_model} {
        if {![file exists $osdi]} {
            error "no compiled model $osdi; run make model"
        }
        append init "osdi '$osdi'\n"
    }
    write_text [file join $folder .spiceinit] $init

    set text "* ENSOR model bench, run $name\n"
    append text ".include [environment SIGNOFF_HEADER]\n"
    foreach cell $cells {
        append text ".include $cell\n"
    }
    append text [deck_body [file join $root $deck] $parameters]\n
    write_text [file join $folder run.sp] $text

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {
        exec env PDK=ihp-sg13g2 ngspice -b run.sp >& $log
    } message]
    cd $here
    set output [read_text $log]
    if {$status} {
        error "run $name: ngspice failed ($message), see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|aborted|transient op|timestep too small} $line]} {
            error "run $name: '$line', see $log"
        }
    }
    return $folder
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

proc model::devices {} {
    variable fit_celsius
    set folder [run devices benches/model/devices.sp [list [environment SIGNOFF_NETLIST]]]
    lassign [measure::read_table [file join $folder devices.dat] 5] temps low high unit base
    foreach t $temps expected $fit_celsius {
        if {$expected eq "" || abs($t - $expected) > 1e-6} {
            error "device run at [join $temps {, }] C, not [join $fit_celsius {, }] C"
        }
    }
    set kelvin [lmap t $temps {expr {$t + 273.15}}]
    set parameters [fit::diode $kelvin 16e-9 $low 128e-9 $high]
    lassign [fit::relative $kelvin [lmap v $unit {expr {$v / 1e-6}}]] r0 r1 r2
    dict set parameters r_unit $r0
    dict set parameters r_unit_tc1 $r1
    dict set parameters r_unit_tc2 $r2

    # Base current of a replica unit against a Q1 unit's current
    foreach current $base {
        if {$current <= 0} {
            error "replica base current $current A is not positive"
        }
    }
    lassign [fit::relative $kelvin [lmap i $base {expr {$i / 128e-9}}]] b0 b1 b2
    dict set parameters replica_base $b0
    dict set parameters replica_base_tc1 $b1
    dict set parameters replica_base_tc2 $b2
    return $parameters
}

# Offset and leg ratio of the core loop at the fit temperatures, with the
# leg currents taken from the node voltages and the fitted devices
proc model::loop {parameters} {
    variable root
    variable fit_celsius
    set netlist [environment SIGNOFF_NETLIST]
    set folder [run reference benches/model/reference.sp \
        [list $netlist [file join $root spice ensor.spice]]]

    lassign [measure::read_table [file join $folder reference.dat] 6] \
        temps vref va vb ivdd ivdda
    set order [lsort -real -indices $temps]
    foreach name {temps vref va vb ivdd ivdda} {
        set $name [lmap i $order {lindex [set $name] $i}]
    }
    measure::require_span $temps -40 125 "the reference run"

    set kelvin {}
    set offsets {}
    set errors {}
    foreach celsius $fit_celsius {
        set i [fit::nearest $temps $celsius]
        set t [expr {[lindex $temps $i] + 273.15}]
        lassign [fit::diode_at $parameters $t] is n
        set vt [expr {$fit::boltzmann * $t / $fit::charge}]
        set runit [expr {[dict get $parameters r_unit] * (1.0
                         + [dict get $parameters r_unit_tc1] * ($t - $fit::tnom)
                         + [dict get $parameters r_unit_tc2] * ($t - $fit::tnom) ** 2)}]
        set b [lindex $vb $i]
        set replica [expr {[dict get $parameters replica_base] * (1.0
                           + [dict get $parameters replica_base_tc1] * ($t - $fit::tnom)
                           + [dict get $parameters replica_base_tc2] * ($t - $fit::tnom) ** 2)}]
        set leg [expr {$b / (47.0 * $runit) + 8.0 * $is * exp($b / ($n * $vt)) * (1.0 + $replica)}]
        set output [expr {[lindex $vref $i] / (13.5 * $runit)}]
        lappend kelvin $t
        lappend offsets [expr {[lindex $va $i] - $b}]
        lappend errors [expr {$output / $leg / 2.0 - 1.0}]
    }
    lassign [fit::quadratic $kelvin $offsets] o0 o1 o2
    lassign [fit::quadratic $kelvin $errors] e0 e1 e2
    dict set parameters offset $o0
    dict set parameters offset_tc1 $o1
    dict set parameters offset_tc2 $o2
    dict set parameters mirror_err $e0
    dict set parameters mirror_tc1 $e1
    dict set parameters mirror_tc2 $e2

    # Line slope at 27 C
    lassign [measure::read_table [file join $folder line.dat] 2] supplies outputs
    if {[llength $supplies] != 3} {
        error "line run has [llength $supplies] points, not 3"
    }
    dict set parameters line [expr {([lindex $outputs 2] - [lindex $outputs 0])
                                     / ([lindex $supplies 2] - [lindex $supplies 0])}]
    dict set parameters vdd_fit [environment SIGNOFF_VDD]

    # Sensed current and the parked sensor's own current at the corner
    # temperature. The vdd pin carries the copy as well, which
    # measure::sensed takes out.
    set i [fit::nearest $temps [environment SIGNOFF_TEMP]]
    dict set parameters iq [measure::sensed [lindex $ivdd $i]]
    dict set parameters ia_mission [lindex $ivdda $i]

    return [list $parameters [list $temps $vref]]
}

# Integrator alone: ramp slope, reset level, dead time at two currents and
# the hold-off above the rate cap
proc model::integrator {parameters} {
    variable copy_low
    variable copy_high
    variable copy_cap
    set netlist [environment SIGNOFF_NETLIST]
    set figures {}
    foreach {name copy} [list low $copy_low high $copy_high cap $copy_cap] {
        set folder [run integrator_$name benches/integrator_rate.sp [list $netlist] \
            [list copy $copy]]
        set path [file join $folder integrator_rate.dat]
        dict set figures $name [measure::rate $path [expr {0.5 * [environment SIGNOFF_VDDD]}] 10e-6]
    }

    set slope [expr {1e6 * [dict get $figures high slope_v_per_us]}]
    dict set parameters cint [expr {$copy_high / $slope}]
    dict set parameters x_reset [dict get $figures high reset_v]

    # dead = dead_min + dead_slope sqrt(1 uA / copy), through both points
    set dead_low  [expr {1e-9 * [dict get $figures low dead_ns]}]
    set dead_high [expr {1e-9 * [dict get $figures high dead_ns]}]
    set root_low  [expr {sqrt(1e-6 / $copy_low)}]
    set root_high [expr {sqrt(1e-6 / $copy_high)}]
    set dead_slope [expr {($dead_low - $dead_high) / ($root_low - $root_high)}]
    dict set parameters dead_slope $dead_slope
    dict set parameters dead_min [expr {$dead_high - $dead_slope * $root_high}]
    dict set parameters holdoff [expr {1e-9 * [dict get $figures cap holdoff_ns]}]
    return $parameters
}

# Sense device and copy ratio at 80 uA sensed
proc model::mirror {parameters} {
    set folder [run mirror benches/drop.sp [list [environment SIGNOFF_NETLIST]]]
    set output [read_text [file join $folder run.log]]
    foreach name {drop_v copy_ratio} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]
                || ![string is double -strict $value]} {
            error "mirror run printed no $name"
        }
        set $name $value
    }
    dict set parameters r_sense [expr {$drop_v / 80e-6}]
    dict set parameters copy_ratio $copy_ratio
    return $parameters
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

proc model::card {parameters} {
    set text "* ENSOR as its Verilog-A model\n"
    append text ".subckt ensor vdd vdda vddd vss vref vdds pulse sense_en\n"
    append text "nmodel vdd vdda vddd vss vref vdds pulse sense_en ensor_model\n"
    append text ".ends ensor\n"
    append text ".model ensor_model ensor\n"
    foreach name [lsort [dict keys $parameters]] {
        append text [format "+ %-16s = %.10g\n" $name [dict get $parameters $name]]
    }
    set path [file join [environment SIGNOFF_DIR] ensor_model.spice]
    write_text $path $text
    return $path
}

proc model::count_rates {folder} {
    variable count_intervals
    lassign [measure::read_table [file join $folder count.dat] 4] times pulse ivdd vref
    set level [expr {0.5 * [environment SIGNOFF_VDDD]}]
    set rates {}
    foreach {t0 t1} $count_intervals {
        lappend rates {*}[measure::rate_point $times $pulse $ivdd $t0 $t1 $level]
    }
    return $rates
}

proc model::main {} {
    variable root
    set parameters [devices]
    lassign [loop $parameters] parameters reference
    set parameters [integrator $parameters]
    set parameters [mirror $parameters]
    set card [card $parameters]

    # Output against temperature
    set folder [run sweep benches/model/sweep.sp [list $card] {} 1]
    lassign [measure::read_table [file join $folder sweep.dat] 2] model_temps model_vref
    lassign $reference temps vref
    lassign [fit::largest_difference $temps $vref $model_temps $model_vref] worst at

    # Count against current, model and transistors at the same two points
    set folder [run count_model benches/count.sp [list $card] {} 1]
    lassign [count_rates $folder] model_low model_low_current model_high model_high_current
    set folder [run count benches/count.sp \
        [list [environment SIGNOFF_NETLIST] [file join $root spice ensor.spice]]]
    lassign [count_rates $folder] low low_current high high_current

    puts [format "error_mv = %.4f" [expr {1e3 * abs($worst)}]]
    puts [format "error_at_c = %.1f" $at]
    puts [format "vref_v = %.5f" [measure::interpolate $model_temps $model_vref 27.0]]
    puts [format "count_low_diff_pct = %.3f" [expr {100.0 * ($model_low / $low - 1.0)}]]
    puts [format "count_high_diff_pct = %.3f" [expr {100.0 * ($model_high / $high - 1.0)}]]
    puts [format "sensed_low_ua = %.3f" [expr {1e6 * $low_current}]]
    puts [format "sensed_high_ua = %.3f" [expr {1e6 * $high_current}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
