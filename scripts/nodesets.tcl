# ============================================================================
# nodesets.tcl  Starting guesses for the whole-circuit operating point
# ============================================================================
# The integrator's reset loop has its DC point with every gate between the
# comparator and the switch at mid-rail, so Newton iteration only finds it
# from guesses close to the solution. This script solves each sign-off
# corner at 27 C from the guesses already committed, follows the solution
# in temperature to the corner's own, and writes both sets back, keyed by
# the corner's vddd, which is unique to each corner.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build nodesets]
file mkdir $work

set models "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models"
set env(PDK) ihp-sg13g2

# Corners as in signoff/ensor.limits.toml
set corners {
    tt {process tt passive typ vdd 3.3 vddd 1.2  temp 27  step 1}
    ss {process ss passive wcs vdd 2.7 vddd 1.08 temp -40 step -0.5}
    ff {process ff passive bcs vdd 3.6 vddd 1.32 temp 125 step 0.5}
}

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

proc write_guesses {path title guesses} {
    set fh [open $path w]
    puts $fh "* [string repeat = 76]"
    puts $fh "* [file tail $path]  $title"
    puts $fh "* [string repeat = 76]"
    puts $fh "* Written by scripts/nodesets.tcl (make nodesets) from Newton solutions of"
    puts $fh "* the schematic netlists. Values are ss, tt and ff, chosen by vddd."
    puts $fh ""
    dict for {node values} $guesses {
        puts $fh [format {.nodeset %s={vddd < 1.14 ? %.4f : vddd < 1.26 ? %.4f : %.4f}} \
            $node [dict get $values ss] [dict get $values tt] [dict get $values ff]]
    }
    close $fh
}

# ----------------------------------------------------------------------------
# One corner: Newton at 27 C, then a temperature sweep to the corner
# ----------------------------------------------------------------------------

proc solve {name corner guesses} {
    global root work models
    dict with corner {}
    set folder [file join $work $name]
    file mkdir $folder
    file copy -force "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $folder

    set nodes [dict keys $guesses]
    set deck [list "* ENSOR starting guesses at $name"]
    lappend deck ".lib $models/cornerMOSlv.lib mos_$process" ".lib $models/cornerMOShv.lib mos_$process"
    foreach kind {RES CAP HBT} lower {res cap hbt} {
        lappend deck ".lib $models/corner$kind.lib ${lower}_$passive"
    }
    lappend deck ".lib $models/cornerDIO.lib dio_$process"
    lappend deck ".option reltol=1e-4 method=gear itl1=500 rshunt=1e12" ".temp 27"
    lappend deck ".param vdd=$vdd" ".param vddd=$vddd"
    foreach cell {ensor_core ensor_ota ensor_startup ensor_mirror ensor_integrator} {
        lappend deck ".include [file join $root build xschem $cell.spice]"
    }
    lappend deck ".include [file join $root spice ensor.spice]"
    lappend deck "vsupply supply 0 {vdd}" "rvdd supply vdd 1" "rvdda supply vdda 1"
    lappend deck "vdigital digital 0 {vddd}" "rvddd digital vddd 1"
    lappend deck "xdut vdd vdda vddd 0 vref vdds pulse ensor" "cvref vref 0 1p" "cpulse pulse 0 5f"
    dict for {node values} $guesses {
        lappend deck ".nodeset $node=[dict get $values $name]"
    }
    set last [expr {round(abs($temp - 27) / abs($step))}]
    lappend deck ".control" "op" "print [join $nodes { }]"
    if {$last > 0} {
        lappend deck "dc temp 27 $temp $step"
        set indexed {}
        foreach node $nodes { lappend indexed "$node\[$last\]" }
        lappend deck "print [join $indexed { }]"
    }
    lappend deck ".endc" ".end"

    set fh [open [file join $folder run.sp] w]
    puts $fh [join $deck \n]
    close $fh

    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp" > $log 2>@1} message]} {
        error "$name: ngspice failed, see $log"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {[regexp {stepping failed|Transient op|timestep too small} $text]} {
        error "$name: Newton iteration did not converge at 27 C, see $log"
    }

    set at27 [dict create]
    set atcorner [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(v\([^)\[]+\))\[[0-9]+\] = (\S+)$} $line -> node value]} {
            dict set atcorner $node $value
        } elseif {[regexp {^(v\([^)]+\)) = (\S+)$} $line -> node value]} {
            dict set at27 $node $value
        }
    }
    if {$last == 0} {
        set atcorner $at27
    }
    foreach node $nodes {
        if {![dict exists $at27 $node] || ![dict exists $atcorner $node]} {
            error "$name: no solution printed for $node, see $log"
        }
    }
    return [list $at27 $atcorner]
}

# ----------------------------------------------------------------------------
# All corners
# ----------------------------------------------------------------------------

set file27     [file join $root benches nodesets_27c.spice]
set filecorner [file join $root benches nodesets_corner.spice]
set seed [read_guesses $file27]

set new27 [dict create]
set newcorner [dict create]
dict for {name corner} $corners {
    lassign [solve $name $corner $seed] at27 atcorner
    dict for {node value} $at27 {
        dict set new27 $node $name $value
        dict set newcorner $node $name [dict get $atcorner $node]
    }
    puts "nodesets: $name solved"
}

write_guesses $file27 "Operating-point guesses at 27 C for each corner" $new27
write_guesses $filecorner "Operating-point guesses at each corner's temperature" $newcorner
puts "nodesets: [file join benches nodesets_27c.spice], [file join benches nodesets_corner.spice]"
