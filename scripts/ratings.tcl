# ============================================================================
# ratings.tcl  Terminal voltages of every hv MOS against its rating
# ============================================================================

namespace eval ratings {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable rating 3.3
    variable margin 0.3
    variable models {sg13_hv_nmos sg13_hv_pmos}
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# SPICE lines with continuations joined, comments and control blocks
# dropped, in lower case as ngspice names nodes.

proc ratings::lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set fh [open $path]
    set text [string tolower [read $fh]]
    close $fh

    set joined {}
    set control 0
    foreach line [split $text \n] {
        regsub {[;$].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[regexp {^\.control\M} $line]} { set control 1; continue }
        if {[regexp {^\.endc\M} $line]} { set control 0; continue }
        if {$control} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "$path starts with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Nodes and model of an instance or subcircuit line, parameters dropped
proc ratings::terminals {line} {
    regsub -all {\s*=\s*} $line {=} line
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0 || $word eq "params:"} { break }
        lappend words $word
    }
    return $words
}

# Subcircuits and top-level instances of a set of files. Each subcircuit is
# {ports instances}, each instance {name nodes model}.
proc ratings::read_netlists {paths} {
    set subcircuits [dict create]
    set top {}
    foreach path $paths {
        set current ""
        foreach line [lines $path] {
            if {[regexp {^\.subckt\M} $line]} {
                if {$current ne ""} {
                    error "$path: subcircuit $current has no .ends"
                }
                set words [terminals $line]
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "$path: a .subckt line has no name"
                }
                if {[dict exists $subcircuits $current]} {
                    error "$path: subcircuit $current is defined twice"
                }
                dict set subcircuits $current [list [lrange $words 2 end] {}]
                continue
            }
            if {[regexp {^\.ends\M} $line]} {
                if {$current eq ""} {
                    error "$path: .ends outside a subcircuit"
                }
                set current ""
                continue
            }
            if {[string index $line 0] ne "x"} { continue }

            set words [terminals $line]
            if {[llength $words] < 3} {
                error "$path: instance '$line' has no model"
            }
            set instance [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
            if {$current eq ""} {
                lappend top $instance
            } else {
                set body [dict get $subcircuits $current]
                lset body 1 end+1 $instance
                dict set subcircuits $current $body
            }
        }
        if {$current ne ""} {
            error "$path: subcircuit $current has no .ends"
        }
    }
    return [list $subcircuits $top]
}

# ngspice node names. A port takes its parent's node and ground stays 0,
# while any other net is prefixed by the instance path.
proc ratings::node {net path ports} {
    if {$net in {0 gnd}} { return 0 }
    if {[dict exists $ports $net]} { return [dict get $ports $net] }
    if {$path eq ""} { return $net }
    return $path.$net
}

# Every hv MOS below the top-level instances, as a dict from its path to
# {model drain gate source bulk}
proc ratings::flatten {subcircuits instances {path ""} {ports {}} {devices {}}} {
    variable models
    foreach instance $instances {
        lassign $instance name nodes model
        set name [expr {$path eq "" ? $name : "$path.$name"}]
        set actual [lmap net $nodes {node $net $path $ports}]

        if {$model in $models} {
            if {[llength $actual] != 4} {
                error "$name has [llength $actual] terminals, a MOS has 4"
            }
            dict set devices $name [list $model {*}$actual]
        } elseif {[dict exists $subcircuits $model]} {
            lassign [dict get $subcircuits $model] formal body
            if {[llength $formal] != [llength $actual]} {
                error "$name connects [llength $actual] nodes to $model, which has [llength $formal] ports"
            }
            set inner [dict create]
            foreach port $formal net $actual {
                dict set inner $port $net
            }
            set devices [flatten $subcircuits $body $name $inner $devices]
        } elseif {[regexp {^sg13_.*mos} $model]} {
            error "$name is a $model, which has no 3.3 V rating"
        }
    }
    return $devices
}

proc ratings::devices {paths} {
    lassign [read_netlists $paths] subcircuits top
    set devices [flatten $subcircuits $top]
    if {[dict size $devices] == 0} {
        error "no hv MOS in [join $paths {, }]"
    }
    return $devices
}

# Sources of the rating run: its deck, the top level, and the leaf netlists
proc ratings::sources {} {
    variable root
    set netlists [lsort [glob -nocomplain -directory [file join $root build xschem] *.spice]]
    if {[llength $netlists] == 0} {
        error "no netlists in build/xschem, run make netlists"
    }
    return [list [file join $root benches ratings.sp] [file join $root spice ensor.spice] {*}$netlists]
}

# ----------------------------------------------------------------------------
# Save list
# ----------------------------------------------------------------------------

proc ratings::nodes {devices} {
    set nodes {}
    dict for {name device} $devices {
        foreach net [lrange $device 1 end] {
            if {$net ne "0"} { lappend nodes $net }
        }
    }
    return [lsort -unique $nodes]
}

proc ratings::write_saves {path devices {more {}}} {
    set nodes [lsort -unique [concat [nodes $devices] $more]]
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "* [string repeat = 76]"
    puts $fh "* [file tail $path]  Nodes of every device for a rating run"
    puts $fh "* [string repeat = 76]"
    puts $fh "* Written by scripts/ratings.tcl from the netlists of the run."
    puts $fh ""
    for {set i 0} {$i < [llength $nodes]} {incr i 6} {
        set group [lmap net [lrange $nodes $i [expr {$i + 5}]] {string cat "v(" $net ")"}]
        puts $fh "[expr {$i == 0 ? ".save" : "+"}] [join $group { }]"
    }
    close $fh
    return [llength $nodes]
}

# ----------------------------------------------------------------------------
# Largest terminal voltages
# ----------------------------------------------------------------------------
# The data file is ngspice wrdata with wr_singlescale and wr_vecnames: time
# first, then one column per node. wrdata of "all" repeats time as a
# vector, and that column is skipped.

proc ratings::phase {phases time} {
    set name ""
    foreach {label start} $phases {
        if {$time >= $start} { set name $label }
    }
    return $name
}

# Per device: the largest |Vgs|, |Vgd|, |Vds| and |Vgb|, each with its time
proc ratings::extremes {path devices} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set fh [open $path]
    set header [regexp -all -inline {\S+} [gets $fh]]
    if {[llength $header] < 2 || [lindex $header 0] ne "time"} {
        close $fh
        error "$path has no header line starting with time"
    }

    # Column of each node
    set columns [dict create]
    set index 0
    foreach name $header {
        if {$index > 0 && $name ne "time"} {
            regexp {^v\((.*)\)$} $name -> name
            dict set columns $name $index
        }
        incr index
    }

    # One slot per distinct terminal set, so repeated instances cost nothing.
    # Ground reads the 0 appended to every row.
    set width [llength $header]
    set slots [dict create]
    dict for {name device} $devices {
        set terminals [lrange $device 1 end]
        foreach net $terminals {
            if {$net ne "0" && ![dict exists $columns $net]} {
                close $fh
                error "$path has no column for node $net of $name"
            }
        }
        if {![dict exists $slots $terminals]} {
            dict set slots $terminals [lmap net $terminals {
                expr {$net eq "0" ? $width : [dict get $columns $net]}
            }]
        }
    }
    set keys [dict keys $slots]
    set indices [dict values $slots]
    set worst [lrepeat [llength $keys] {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}]

    set number 1
    set rows 0
    while {[gets $fh line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != $width} {
            close $fh
            error "$path line $number has [llength $fields] fields, expected $width"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                close $fh
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend fields 0.0
        set time [lindex $fields 0]
        set slot 0
        foreach index $indices {
            lassign $index d g s b
            set vd [lindex $fields $d]
            set vg [lindex $fields $g]
            set vs [lindex $fields $s]
            set vb [lindex $fields $b]
            set record [lindex $worst $slot]
            set k 0
            foreach value [list [expr {abs($vg - $vs)}] [expr {abs($vg - $vd)}] \
                                [expr {abs($vd - $vs)}] [expr {abs($vg - $vb)}]] {
                if {$value > [lindex $record $k]} {
                    lset record $k $value
                    lset record [expr {$k + 1}] $time
                }
                incr k 2
            }
            lset worst $slot $record
            incr slot
        }
        incr rows
    }
    close $fh
    if {$rows < 2} {
        error "$path holds fewer than two points"
    }

    set result [dict create]
    dict for {name device} $devices {
        set slot [lsearch -exact $keys [lrange $device 1 end]]
        lassign [lindex $worst $slot] vgs vgs_t vgd vgd_t vds vds_t vgb vgb_t
        dict set result $name [dict create model [lindex $device 0] \
            vgs $vgs vgs_t $vgs_t vgd $vgd vgd_t $vgd_t vds $vds vds_t $vds_t vgb $vgb vgb_t $vgb_t]
    }
    return $result
}

# Rated voltages are gate-source, gate-drain and drain-source. Gate-bulk is
# listed beside them but not counted, because the rating given is vgs.
# Rows come largest rated voltage first, then by name.
proc ratings::judge {extremes phases} {
    variable rating
    set rows {}
    set over 0
    set figures [dict create vgs_max_v 0.0 vgd_max_v 0.0 vds_max_v 0.0 vgb_max_v 0.0]
    dict for {name values} $extremes {
        dict with values {}
        set above {}
        set largest vgs
        foreach quantity {vgs vgd vds} {
            if {[set $quantity] > $rating} { lappend above $quantity }
            if {[set $quantity] > [set $largest]} { set largest $quantity }
        }
        if {[llength $above] > 0} { incr over }
        foreach quantity {vgs vgd vds vgb} {
            if {[set $quantity] > [dict get $figures ${quantity}_max_v]} {
                dict set figures ${quantity}_max_v [set $quantity]
            }
        }

        set time [set ${largest}_t]
        lappend rows [list [set $largest] $name $model $vgs $vgd $vds $vgb $largest $time \
            [phase $phases $time] [join $above ,]]
    }
    dict set figures over_rating $over

    set rows [lsort -dictionary -index 1 $rows]
    set rows [lsort -real -decreasing -index 0 $rows]
    return [list $figures [lmap row $rows {lrange $row 1 end}]]
}

proc ratings::format_table {table} {
    set lines [list [format "%-40s %-13s %6s %6s %6s %6s  %-5s %8s  %-12s %s" \
        device model vgs vgd vds vgb worst at_us phase above]]
    foreach row $table {
        lassign $row name model vgs vgd vds vgb largest time phase above
        lappend lines [format "%-40s %-13s %6.3f %6.3f %6.3f %6.3f  %-5s %8.3f  %-12s %s" \
            $name $model $vgs $vgd $vds $vgb $largest [expr {1e6 * $time}] $phase $above]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Node excursions beyond the rails
# ----------------------------------------------------------------------------
# The lower rail of every node is ground, the substrate. A node on the
# drain or source of a PMOS whose well is a supply pin has that pin as its
# upper rail, the lowest of several counting, and any other node is held to
# the highest supply given. A well that is an inner node (a pair's tail, the
# logic rail) is no supply, so a diffusion above it is reported apart as
# above_well_v.

# Every node of a leaf device below the top-level instances
proc ratings::leaf_nodes {subcircuits instances {path ""} {ports {}} {nodes {}}} {
    foreach instance $instances {
        lassign $instance name net_list model
        set name [expr {$path eq "" ? $name : "$path.$name"}]
        set actual [lmap net $net_list {node $net $path $ports}]
        if {[dict exists $subcircuits $model]} {
            lassign [dict get $subcircuits $model] formal body
            if {[llength $formal] != [llength $actual]} {
                error "$name connects [llength $actual] nodes to $model, which has [llength $formal] ports"
            }
            set inner [dict create]
            foreach port $formal net $actual {
                dict set inner $port $net
            }
            set nodes [leaf_nodes $subcircuits $body $name $inner $nodes]
        } else {
            foreach net $actual {
                if {$net ne "0"} { dict set nodes $net 1 }
            }
        }
    }
    return $nodes
}

# Node -> wells of the PMOS diffusions on it, empty where there is none
proc ratings::rails {paths} {
    lassign [read_netlists $paths] subcircuits top
    set rails [dict create]
    foreach net [dict keys [leaf_nodes $subcircuits $top]] {
        dict set rails $net {}
    }
    if {[dict size $rails] == 0} {
        error "no device nodes in [join $paths {, }]"
    }
    dict for {name device} [flatten $subcircuits $top] {
        lassign $device model drain gate source bulk
        if {$model ne "sg13_hv_pmos"} { continue }
        foreach net [list $drain $source] {
            if {$net ne "0" && $bulk ni [dict get $rails $net]} {
                dict lappend rails $net $bulk
            }
        }
    }
    return $rails
}

# Per node: the largest excursion below ground and above its rail, each
# with its time
proc ratings::excursions {path rails supplies} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set fh [open $path]
    set header [regexp -all -inline {\S+} [gets $fh]]
    if {[llength $header] < 2 || [lindex $header 0] ne "time"} {
        close $fh
        error "$path has no header line starting with time"
    }
    set columns [dict create]
    set index 0
    foreach name $header {
        if {$index > 0 && $name ne "time"} {
            regexp {^v\((.*)\)$} $name -> name
            dict set columns $name $index
        }
        incr index
    }
    set column {apply {{columns path net} {
        if {![dict exists $columns $net]} {
            error "$path has no column for node $net"
        }
        return [dict get $columns $net]
    }}}
    if {[llength $supplies] == 0} {
        close $fh
        error "no supply names the default rail"
    }
    if {[catch {
        set supply_columns [lmap net $supplies {{*}$column $columns $path $net}]
        set plan {}
        dict for {net wells} $rails {
            set pins {}
            set inner {}
            foreach well $wells {
                if {[string first . $well] < 0} {
                    lappend pins [{*}$column $columns $path $well]
                } else {
                    lappend inner [{*}$column $columns $path $well]
                }
            }
            lappend plan [list $net [{*}$column $columns $path $net] $pins $inner]
        }
    } message]} {
        close $fh
        error $message
    }
    set width [llength $header]
    set worst [lrepeat [llength $plan] {0.0 0.0 0.0 0.0 0.0}]

    set number 1
    set rows 0
    while {[gets $fh line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != $width} {
            close $fh
            error "$path line $number has [llength $fields] fields, expected $width"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                close $fh
                error "$path line $number: '$value' is not a number"
            }
        }
        set time [lindex $fields 0]
        set supply [tcl::mathfunc::max {*}[lmap i $supply_columns {lindex $fields $i}]]
        set slot 0
        foreach entry $plan {
            lassign $entry net at pins inner
            set v [lindex $fields $at]
            if {[llength $pins] == 0} {
                set rail $supply
            } else {
                set rail [tcl::mathfunc::min {*}[lmap i $pins {lindex $fields $i}]]
            }
            set well $rail
            if {[llength $inner] > 0} {
                set well [expr {min($rail, [tcl::mathfunc::min {*}[lmap i $inner {lindex $fields $i}]])}]
            }
            lassign [lindex $worst $slot] below below_t above above_t over_well
            if {-$v > $below} {
                lset worst $slot 0 [expr {-$v}]
                lset worst $slot 1 $time
            }
            if {$v - $rail > $above} {
                lset worst $slot 2 [expr {$v - $rail}]
                lset worst $slot 3 $time
            }
            if {$v - $well > $over_well} {
                lset worst $slot 4 [expr {$v - $well}]
            }
            incr slot
        }
        incr rows
    }
    close $fh
    if {$rows < 2} {
        error "$path holds fewer than two points"
    }

    set result [dict create]
    foreach entry $plan record $worst {
        lassign $record below below_t above above_t over_well
        set net [lindex $entry 0]
        set pins [lmap well [dict get $rails $net] {expr {[string first . $well] < 0 ? $well : [continue]}}]
        dict set result $net [dict create below $below below_t $below_t \
            above $above above_t $above_t over_well $over_well \
            rail [expr {[llength $pins] ? [join $pins ,] : "supply"}]]
    }
    return $result
}

# Figures and rows, largest excursion first, then by name
proc ratings::judge_excursions {excursions} {
    set rows {}
    set figures [dict create excursion_v 0.0 below_ground_v 0.0 above_rail_v 0.0 above_well_v 0.0]
    set worst_node ""
    dict for {net values} $excursions {
        dict with values {}
        set largest [expr {max($below, $above)}]
        if {$below > [dict get $figures below_ground_v]} { dict set figures below_ground_v $below }
        if {$above > [dict get $figures above_rail_v]} { dict set figures above_rail_v $above }
        if {$over_well > [dict get $figures above_well_v]} { dict set figures above_well_v $over_well }
        lappend rows [list $largest $net $below $below_t $above $above_t $rail $over_well]
    }
    set rows [lsort -dictionary -index 1 $rows]
    set rows [lsort -real -decreasing -index 0 $rows]
    if {[llength $rows] > 0} {
        dict set figures excursion_v [lindex $rows 0 0]
        set worst_node [lindex $rows 0 1]
    }
    return [list $figures $worst_node [lmap row $rows {lrange $row 1 end}]]
}

proc ratings::format_excursions {table} {
    set lines [list [format "%-48s %7s %9s %7s %9s %7s  %s" node below at_us above at_us well rail]]
    foreach row $table {
        lassign $row net below below_t above above_t rail over_well
        lappend lines [format "%-48s %7.3f %9.3f %7.3f %9.3f %7.3f  %s" \
            $net $below [expr {1e6 * $below_t}] $above [expr {1e6 * $above_t}] $over_well $rail]
    }
    return [join $lines \n]
}

proc ratings::print_excursions {data netlists supplies} {
    variable margin
    set rails [rails $netlists]
    lassign [judge_excursions [excursions $data $rails $supplies]] figures worst_node table
    set fh [open [file join [file dirname $data] excursions.txt] w]
    puts $fh [format_excursions $table]
    close $fh
    foreach row $table {
        lassign $row net below below_t above above_t rail
        if {max($below, $above) > $margin} {
            puts [format "beyond %.1f V: %s, %.3f V below ground at %.3f us, %.3f V above %s at %.3f us" \
                $margin $net $below [expr {1e6 * $below_t}] $above $rail [expr {1e6 * $above_t}]]
        }
    }
    puts "excursion_node: $worst_node"
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
#   tclsh scripts/ratings.tcl saves FILE ?DECK NETLIST ...?
#   tclsh scripts/ratings.tcl report DATA ?PHASE START ...?
#   tclsh scripts/ratings.tcl excursion DATA SUPPLY,... NETLIST ...
# A relative DATA is read from $SIGNOFF_DIR when that is set, and the table
# is written beside it as ratings.txt.

proc ratings::main {argv} {
    variable rating
    set arguments [lassign $argv command]
    switch -- $command {
        saves {
            set netlists [lassign $arguments path]
            if {$path eq ""} {
                error "saves needs an output file"
            }
            if {[llength $netlists] == 0} {
                set netlists [sources]
            }
            set devices [devices $netlists]
            set count [write_saves $path $devices [dict keys [rails $netlists]]]
            puts "ratings: [dict size $devices] hv MOS, $count nodes -> $path"
        }
        report {
            set phases [lassign $arguments data]
            if {$data eq "" || [llength $phases] % 2} {
                error "report needs a data file and phase and start pairs"
            }
            if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $data] eq "relative"} {
                set data [file join $::env(SIGNOFF_DIR) $data]
            }
            set devices [devices [sources]]
            lassign [judge [extremes $data $devices] $phases] figures table

            set fh [open [file join [file dirname $data] ratings.txt] w]
            puts $fh [format_table $table]
            close $fh

            # Devices above the rating, in words, then the figures
            foreach row $table {
                lassign $row name model vgs vgd vds vgb largest time phase above
                if {$above ne ""} {
                    puts [format "above %.1f V: %s %s, vgs %.3f, vgd %.3f, vds %.3f, largest at %.3f us (%s)" \
                        $rating $name $model $vgs $vgd $vds [expr {1e6 * $time}] $phase]
                }
            }
            dict for {name value} $figures {
                puts [format "%s = %.6g" $name $value]
            }
            print_excursions $data [sources] {vdd vdda}
        }
        excursion {
            set netlists [lassign $arguments data supplies]
            if {$data eq "" || $supplies eq "" || [llength $netlists] == 0} {
                error "excursion needs a data file, the supplies and the netlists of the run"
            }
            set paths {}
            foreach path [list $data {*}$netlists] {
                if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
                    set path [file join $::env(SIGNOFF_DIR) $path]
                }
                lappend paths $path
            }
            print_excursions [lindex $paths 0] [lrange $paths 1 end] [split $supplies ,]
        }
        default {
            error "unknown command '$command'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ratings::main $argv} message]} {
        puts stderr "ratings: $message"
        exit 1
    }
}
