# ============================================================================
# plots.tcl  Datasheet plots from bench runs through gnuplot
# ============================================================================
# tclsh scripts/plots.tcl ?--model FILE? ?tc psrr startup rate?

namespace eval plots {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable config  signoff/ensor.toml
    variable runs    build/plots
    variable images  doc/img
    variable typical tt_27C_3v3
    variable corners {tt_27C_3v3 ss_m40C_2v7 ff_125C_3v6}
    variable startup_temps {-40 125}
    variable names   {tc psrr startup rate}
}

source [file join $plots::root benches measure.tcl]

# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
# signoff sim writes each run to OUT/spec/BENCH/CORNER, with _NAME_VALUE
# added for every --at setting.

proc plots::simulate {bench corner args} {
    variable config
    variable runs
    set folder [file join $runs ${bench}_$corner]
    puts "== signoff sim $bench at $corner $args"
    if {[catch {exec signoff sim $config $bench --corner $corner --out $folder -j 2 {*}$args \
            >@ stdout 2>@ stderr} message]} {
        error "signoff sim $bench at $corner failed: $message"
    }
    return $folder
}

proc plots::run_data {folder bench corner file} {
    set path [file join $folder spec $bench $corner $file]
    if {![file readable $path]} {
        error "no data file $path"
    }
    return $path
}

# One file a value, in the order given, matched by number so that 125 finds
# the folder that signoff names 125.0
proc plots::swept_data {folder bench corner parameter values file} {
    set found [dict create]
    set prefix ${corner}_${parameter}_
    foreach run [glob -nocomplain -type d -directory [file join $folder spec $bench] ${prefix}*] {
        set value [string range [file tail $run] [string length $prefix] end]
        if {[string is double -strict $value]} {
            dict set found [expr {double($value)}] $run
        }
    }
    set paths {}
    foreach value $values {
        set key [expr {double($value)}]
        if {![dict exists $found $key]} {
            error "no $bench run at $corner with $parameter = $value under $folder"
        }
        set path [file join [dict get $found $key] $file]
        if {![file readable $path]} {
            error "no data file $path"
        }
        lappend paths $path
    }
    return $paths
}

# ----------------------------------------------------------------------------
# Pulse rate
# ----------------------------------------------------------------------------

# Level and intervals of the count measurement, read from the count bench's
# post command so that the plot and the row time the same steps
proc plots::count_setup {path} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    # Tables, each from its header to the next
    set tables {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            lappend tables [string trim $line] {}
        } elseif {[llength $tables]} {
            lset tables end "[lindex $tables end]$line\n"
        }
    }

    foreach {header body} $tables {
        if {$header ne {[[bench]]}} { continue }
        if {![regexp -line {^\s*name\s*=\s*"count"\s*$} $body]} { continue }
        if {![regexp -line {^\s*post\s*=\s*"([^"]*)"} $body -> post]} {
            error "$path: the count bench has no post command"
        }
        set words [regexp -all -inline {\S+} $post]
        set start [lsearch -exact $words count]
        set setup [lrange $words [expr {$start + 2}] end]
        if {$start < 0 || [llength $setup] < 5 || [llength $setup] % 2 == 0} {
            error "$path: no level and interval pairs in '$post'"
        }
        foreach value $setup {
            if {![string is double -strict $value]} {
                error "$path: '$value' in '$post' is not a number"
            }
        }
        return $setup
    }
    error "$path has no count bench"
}

# Sensed current and pulse rate in each interval, the lowest current first
proc plots::rate_points {path level intervals} {
    if {[llength $intervals] < 2 || [llength $intervals] % 2} {
        error "rate points need start and end pairs, not '$intervals'"
    }
    lassign [measure::read_table $path 4] times pulse ivdd
    set points {}
    foreach {t0 t1} $intervals {
        lassign [measure::rate_point $times $pulse $ivdd $t0 $t1 $level] rate current
        lappend points [list $current $rate]
    }
    return [lsort -real -index 0 $points]
}

# Current in A and rate in Hz, two columns and no header, as wrdata writes
# them without names
proc plots::write_points {path points} {
    set fh [open $path w]
    foreach point $points {
        puts $fh [format " %.10e  %.10e" {*}$point]
    }
    close $fh
}

proc plots::read_points {path} {
    if {![file readable $path]} {
        error "no rate sweep $path"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh

    set points {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number has [llength $fields] fields, expected 2"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend points $fields
    }
    if {[llength $points] < 2} {
        error "$path holds fewer than two points"
    }
    return $points
}

# ----------------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------------
# Each picture is drawn in build/plots first and copied to doc/img only when
# gnuplot succeeds, so a failed run leaves the committed picture whole.

proc plots::draw {script name args} {
    variable runs
    variable images
    set drawn [file join $runs $name.png]
    file delete $drawn
    if {[catch {exec gnuplot -c plot/$script.gp $drawn {*}$args >@ stdout 2>@ stderr} message]} {
        error "gnuplot plot/$script.gp failed: $message"
    }
    if {![file exists $drawn] || [file size $drawn] == 0} {
        error "gnuplot plot/$script.gp wrote no $drawn"
    }
    file mkdir $images
    file copy -force $drawn [file join $images $name.png]
    puts "== wrote [file join $images $name.png]"
}

# tt_27C_3v3 reads as "tt, 3.3 V", or with its temperature "tt, 3.3 V, 27 C"
proc plots::corner_title {corner {with_temperature 0}} {
    if {![regexp {^([a-z]+)_(m?)(\d+)C_(\d+)v(\d+)$} $corner -> process minus temp volts tenths]} {
        error "corner name '$corner' is not of the form tt_27C_3v3"
    }
    set title "$process, $volts.$tenths V"
    if {$with_temperature} {
        append title ", [expr {$minus eq "m" ? "-" : ""}]$temp °C"
    }
    return $title
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

proc plots::tc {} {
    variable corners
    set arguments {}
    foreach corner $corners {
        set folder [simulate tc $corner]
        set path [run_data $folder tc $corner tc.dat]
        lassign [measure::read_table $path 2] temps
        measure::require_span $temps -40 125 "$path"
        lappend arguments $path [corner_title $corner]
    }
    draw tc plot_tc {*}$arguments
}

proc plots::psrr {} {
    variable typical
    set folder [simulate psrr $typical]
    set path [run_data $folder psrr $typical psrr.dat]
    measure::read_table $path 2
    draw psrr plot_psrr $path [corner_title $typical 1]
}

proc plots::startup {} {
    variable typical
    variable startup_temps
    set values [join $startup_temps ,]
    set folder [simulate startup $typical --at temp=$values --samples 0]
    set paths [swept_data $folder startup $typical temp $startup_temps startup.dat]
    set arguments {}
    foreach path $paths temp $startup_temps {
        measure::read_table $path 2
        lappend arguments $path "$temp °C"
    }
    draw startup plot_startup [corner_title $typical] {*}$arguments
}

proc plots::rate {model} {
    variable config
    variable typical
    variable runs
    set intervals [lassign [count_setup $config] level]
    set folder [simulate count $typical --samples 0]
    set path [run_data $folder count $typical count.dat]
    set points [file join $runs rate_points.dat]
    write_points $points [rate_points $path $level $intervals]

    set arguments [list $measure::gain_hz_per_a $points "count bench, [corner_title $typical 1]"]
    if {$model ne ""} {
        read_points $model
        lappend arguments $model
    }
    draw rate plot_rate {*}$arguments
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc plots::main {argv} {
    variable root
    variable names
    variable runs

    set model ""
    set chosen {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set argument [lindex $argv $i]
        if {$argument eq "--model"} {
            incr i
            if {$i >= [llength $argv]} {
                error "--model needs a file"
            }
            set model [file normalize [lindex $argv $i]]
        } elseif {$argument in $names} {
            lappend chosen $argument
        } else {
            error "unknown plot '$argument', expected one of: $names"
        }
    }
    if {[llength $chosen] == 0} {
        set chosen $names
    }

    # The model sweep is checked before any bench runs, to fail in seconds
    if {$model ne ""} {
        if {"rate" ni $chosen} {
            error "--model is given but the rate plot is not chosen"
        }
        read_points $model
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }

    cd $root
    file mkdir $runs
    foreach name $chosen {
        if {$name eq "rate"} {
            rate $model
        } else {
            $name
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
