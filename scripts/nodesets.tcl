# ============================================================================
# nodesets.tcl  Starting guesses for the whole-circuit operating point
# ============================================================================
# The integrator's reset loop has its DC point with every gate between the
# comparator and the switch at mid-rail, and Newton iteration only finds it
# from guesses close to the solution. This script solves each sign-off
# corner at 27 C from the guesses already committed, follows the solution
# in temperature to the corner's own, then steps the supply in 20 mV steps
# from one Newton solution to the next, and writes all three sets back,
# keyed by the corner's vddd, which is unique to each corner.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build nodesets]
file mkdir $work

set models "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models"
set env(PDK) ihp-sg13g2

# Corners as in signoff/ensor.limits.toml
set corners {
    ss {process ss passive wcs vdd 2.7 vddd 1.08 temp -40 step -0.5}
    tt {process tt passive typ vdd 3.3 vddd 1.2  temp 27  step 1}
    ff {process ff passive bcs vdd 3.6 vddd 1.32 temp 125 step 0.5}
}

# Supplies of the line bench, in tenths of a volt
set supplies {27 28 29 30 31 32 33 34 35 36}

# ----------------------------------------------------------------------------
# Committed guesses
# ----------------------------------------------------------------------------
# Each line holds one node and its value at ss, tt and ff, in that order:
#   .nodeset v(NODE)={vddd < 1.14 ? SS : vddd < 1.26 ? TT : FF}

proc read_guesses {path} {
    set guesses [dict create]
    set fh [open $path]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\.nodeset (v\(xdut\.[^)]+\))=\{vddd < 1.14 \? (\S+) : vddd < 1.26 \? (\S+) : (\S+)\}$} \
                $line -> node ss tt ff]} {
            dict set guesses $node [dict create ss $ss tt $tt ff $ff]
        }
    }
    close $fh
    if {[dict size $guesses] == 0} {
        error "$path holds no guesses"
    }
    return $guesses
}

proc banner {fh path title} {
    puts $fh "* [string repeat = 76]"
    puts $fh "* [file tail $path]  $title"
    puts $fh "* [string repeat = 76]"
    puts $fh "* Written by scripts/nodesets.tcl (make nodesets) from Newton solutions of"
    puts $fh "* the schematic netlists."
    puts $fh ""
}

proc by_corner {values} {
    format {vddd < 1.14 ? %.4f : vddd < 1.26 ? %.4f : %.4f} \
        [dict get $values ss] [dict get $values tt] [dict get $values ff]
}

proc write_guesses {path title guesses} {
    set fh [open $path w]
    banner $fh $path "$title"
    puts $fh "* Values are ss, tt and ff, chosen by vddd."
    puts $fh ""
    dict for {node values} $guesses {
        puts $fh ".nodeset $node=\{[by_corner $values]\}"
    }
    close $fh
}

# ----------------------------------------------------------------------------
# One ngspice run on the whole circuit
# ----------------------------------------------------------------------------
# The run must reach every solution by Newton iteration; a stepping or
# transient fallback is an error.

proc simulate {folder corner supply celsius guesses control} {
    global root models
    dict with corner {}
    file mkdir $folder
    file copy -force "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $folder

    set deck [list "* ENSOR starting guesses"]
    lappend deck ".lib $models/cornerMOSlv.lib mos_$process" ".lib $models/cornerMOShv.lib mos_$process"
    foreach kind {RES CAP HBT} lower {res cap hbt} {
        lappend deck ".lib $models/corner$kind.lib ${lower}_$passive"
    }
    lappend deck ".lib $models/cornerDIO.lib dio_$process"
    lappend deck ".option reltol=1e-4 method=gear itl1=500 rshunt=1e12" ".temp $celsius"
    lappend deck ".param vdd=$vdd" ".param vddd=$vddd"
    foreach cell {ensor_core ensor_ota ensor_startup ensor_mirror ensor_integrator} {
        lappend deck ".include [file join $root build xschem $cell.spice]"
    }
    lappend deck ".include [file join $root spice ensor.spice]"
    lappend deck "vsupply supply 0 $supply" "rvdd supply vdd 1" "rvdda supply vdda 1"
    lappend deck "vdigital digital 0 {vddd}" "rvddd digital vddd 1"
    lappend deck "vsense sense_source 0 0" "rsense sense_source sense_en 50"
    lappend deck "xdut vdd vdda vddd 0 vref vdds pulse sense_en ensor" "cvref vref 0 1p" "cpulse pulse 0 5f"
    dict for {node value} $guesses {
        lappend deck ".nodeset $node=$value"
    }
    lappend deck ".control" {*}$control ".endc" ".end"

    set fh [open [file join $folder run.sp] w]
    puts $fh [join $deck \n]
    close $fh

    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp" > $log 2>@1}]} {
        error "ngspice failed, see $log"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {[regexp {stepping failed|Transient op|timestep too small} $text]} {
        error "Newton iteration did not converge, see $log"
    }
    return $text
}

# Node values printed as v(NODE) = VALUE, or v(NODE)[INDEX] = VALUE
proc printed {text nodes indexed} {
    set values [dict create]
    foreach line [split $text \n] {
        if {$indexed && [regexp {^(v\([^)\[]+\))\[[0-9]+\] = (\S+)$} $line -> node value]} {
            dict set values $node $value
        } elseif {!$indexed && [regexp {^(v\([^)]+\)) = (\S+)$} $line -> node value]} {
            dict set values $node $value
        }
    }
    foreach node $nodes {
        if {![dict exists $values $node]} {
            error "no solution printed for $node"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# One corner: 27 C, its own temperature, then the supply steps there
# ----------------------------------------------------------------------------

proc solve {name corner seed} {
    global work supplies
    dict with corner {}
    set nodes [dict keys $seed]
    set guesses [dict create]
    dict for {node values} $seed {
        dict set guesses $node [dict get $values $name]
    }

    set control [list "op" "print [join $nodes { }]"]
    set last [expr {round(abs($temp - 27) / abs($step))}]
    if {$last > 0} {
        lappend control "dc temp 27 $temp $step"
        lappend control "print [join [lmap node $nodes {string cat $node "\[$last\]"}] { }]"
    }
    set text [simulate [file join $work $name] $corner {{vdd}} 27 $guesses $control]
    set at27 [printed $text $nodes 0]
    set atcorner [expr {$last > 0 ? [printed $text $nodes 1] : $at27}]

    # Supply steps outward from the corner supply, each from the last solution
    set start [expr {round(10 * $vdd)}]
    set line [dict create $start $atcorner]
    foreach direction {1 -1} {
        set previous $atcorner
        set tenths [expr {$start + $direction}]
        while {$tenths >= [lindex $supplies 0] && $tenths <= [lindex $supplies end]} {
            # five 20 mV substeps, each from the last solution
            foreach fifth {4 3 2 1 0} {
                set supply [expr {($tenths - $direction * $fifth / 5.0) / 10.0}]
                set folder [file join $work $name supply_$tenths.$fifth]
                set text [simulate $folder $corner $supply $temp $previous \
                    [list "op" "print [join $nodes { }]"]]
                set previous [printed $text $nodes 0]
            }
            dict set line $tenths $previous
            incr tenths $direction
        }
    }
    return [list $at27 $atcorner $line]
}

# ----------------------------------------------------------------------------
# All corners
# ----------------------------------------------------------------------------

set file27     [file join $root benches nodesets_27c.spice]
set filecorner [file join $root benches nodesets_corner.spice]
set fileline   [file join $root benches nodesets_line.spice]
set seed [read_guesses $file27]

set new27 [dict create]
set newcorner [dict create]
set newline [dict create]
dict for {name corner} $corners {
    if {[catch {solve $name $corner $seed} result]} {
        puts stderr "nodesets: $name: $result"
        exit 1
    }
    lassign $result at27 atcorner line
    dict for {node value} $at27 {
        dict set new27 $node $name $value
        dict set newcorner $node $name [dict get $atcorner $node]
    }
    dict for {tenths values} $line {
        dict for {node value} $values {
            dict set newline $node $tenths $name $value
        }
    }
    puts "nodesets: $name solved"
}

write_guesses $file27 "Operating-point guesses at 27 C for each corner" $new27
write_guesses $filecorner "Operating-point guesses at each corner's temperature" $newcorner

# The line bench sets supply_v; its guesses are chosen by vddd within each
# supply step.
set fh [open $fileline w]
banner $fh $fileline "Operating-point guesses for the line bench"
puts $fh "* Values are ss, tt and ff, chosen by vddd, within each 100 mV supply step."
puts $fh ""
dict for {node steps} $newline {
    set expression ""
    foreach tenths [lrange $supplies 0 end-1] {
        append expression [format {supply_v < %.2f ? (%s) : } [expr {$tenths / 10.0 + 0.05}] \
            [by_corner [dict get $steps $tenths]]]
    }
    append expression "([by_corner [dict get $steps [lindex $supplies end]]])"
    puts $fh ".nodeset $node=\{$expression\}"
}
close $fh

puts "nodesets: [file join benches nodesets_27c.spice], [file join benches nodesets_corner.spice],\
      [file join benches nodesets_line.spice]"
