# ============================================================================
# dcstart_nodesets.tcl  Starting guesses for the dcstart operating point
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build dcstart_nodesets]
file mkdir $work

set models "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models"
set env(PDK) ihp-sg13g2

# Corners as in signoff/ensor.limits.toml, and the sinks of row dcstart
set corners {
    ss {process ss passive wcs vdd 2.7 vddd 1.08 temp -40}
    tt {process tt passive typ vdd 3.3 vddd 1.2  temp 27}
    ff {process ff passive bcs vdd 3.6 vddd 1.32 temp 125}
}
set sinks {0 67e-6}

# Netlists as signoff simulates them: drawn blocks extracted, the rest
# from their schematics
set cells [list \
    [file join $root build extracted ensor_core.spice] \
    [file join $root build extracted ensor_ota.spice] \
    [file join $root build extracted ensor_startup.spice] \
    [file join $root build extracted ensor_mirror.spice] \
    [file join $root build xschem ensor_integrator.spice]]

# The reset loop from iin to the switch drive, in order from the switch
# back to iin. Each node is the output of the stage fed by the next one.
set integrator xdut.xloop.xintegrator
set chain [list rst sb s n1 cmp out2 xb iin]
set chain_nodes [dict create iin xdut.xloop.iout]
foreach name [lrange $chain 0 end-1] {
    dict set chain_nodes $name $integrator.$name
}

# Counting-mode guesses of the reference and the mirror, with iout near its
# threshold, from the committed corner guesses of make nodesets
proc seed {name} {
    global root
    set path [file join $root benches nodesets_corner.spice]
    set column [lsearch {ss tt ff} $name]
    set guesses [dict create]
    set fh [open $path]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\.nodeset v\((xdut\.[^)]+)\)=\{vddd < 1.14 \? (\S+) : vddd < 1.26 \? (\S+) : (\S+)\}$} \
                $line -> node ss tt ff]
                && ![string match *.xintegrator.* $node]} {
            dict set guesses $node [lindex [list $ss $tt $ff] $column]
        }
    }
    close $fh
    if {[dict size $guesses] == 0} {
        error "$path holds no guesses"
    }
    return $guesses
}

# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------
# Every solution must come from Newton iteration; a fallback to a transient
# is an error.

proc simulate {folder corner circuit guesses control} {
    global models cells root
    dict with corner {}
    file mkdir $folder
    file copy -force "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $folder

    set deck [list "* ENSOR dcstart guesses"]
    lappend deck ".lib $models/cornerMOSlv.lib mos_$process" ".lib $models/cornerMOShv.lib mos_$process"
    foreach kind {RES CAP HBT} lower {res cap hbt} {
        lappend deck ".lib $models/corner$kind.lib ${lower}_$passive"
    }
    lappend deck ".lib $models/cornerDIO.lib dio_$process"
    lappend deck ".option reltol=1e-4 method=gear itl1=500 trtol=1 rshunt=1e12" ".temp $temp"
    lappend deck ".param vdd=$vdd" ".param vddd=$vddd"
    foreach cell $cells {
        lappend deck ".include $cell"
    }
    lappend deck ".include [file join $root spice ensor.spice]"
    lappend deck {*}$circuit
    dict for {node value} $guesses {
        lappend deck ".nodeset v($node)=$value"
    }
    lappend deck ".control" "set num_threads=1" "alterparam npn13g2 selft=0" "reset" \
        {*}$control ".endc" ".end"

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
    if {[regexp {stepping failed|Transient op|timestep too small|Error} $text]} {
        error "Newton iteration did not converge, see $log"
    }
    return $text
}

# The whole circuit counting, as dcstart runs it
proc whole {corner sink} {
    dict with corner {}
    return [list "vsupply supply 0 $vdd" "rvdd supply vdd 1" "rvdda supply vdda 1" \
        "vdigital digital 0 $vddd" "rvddd digital vddd 1" \
        "vsense sense_source 0 $vddd" "rsense sense_source sense_en 50" \
        "xdut vdd vdda vddd 0 vref vdds pulse sense_en ensor" "cvref vref 0 1p" "cpulse pulse 0 5f" \
        "isink vdds 0 $sink"]
}

# The integrator alone, instanced where the whole circuit has it, with a
# 1 uA vbn diode and vth at 0.6 V
proc alone {corner} {
    dict with corner {}
    return [list "vsupply vdda 0 $vdd" "rvdds vdda vdds 1" "vdigital vddd 0 $vddd" \
        "vsense sense_en 0 $vddd" "ibias vdda vbn 1u" "xbias vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1" \
        "vth vth 0 0.6" \
        "xdut.xloop.xintegrator vdda 0 vddd xdut.xloop.iout vth vbn vdds pulse sense_en ensor_integrator"]
}

# Sources that hold each node of the reset loop
proc holds {start} {
    global chain chain_nodes
    set lines {}
    foreach stage $chain {
        lappend lines "v_$stage [dict get $chain_nodes $stage] 0 dc [dict get $start $stage]"
    }
    return $lines
}

# Named nodes of the circuit from "print all": the top level and the nets of
# each cell, never the inner nodes of a device
proc solution {text {least 50}} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(xdut\.(?:xloop\.(?:x[a-z]+\.)?)?[a-z][a-z0-9_]*) += (\S+)$} $line -> node value]} {
            dict set values $node $value
        }
    }
    if {[dict size $values] < $least} {
        error "only [dict size $values] nodes in the solution"
    }
    return $values
}

# Bisection on one forcing source until the current in another is zero
proc bisect {source target raise_on_positive low high steps} {
    set lines [list "let lo = $low" "let hi = $high" "repeat $steps" \
        "let v = (lo + hi) / 2" "alter v_$source dc = \$&v" "op" "if v_$target#branch > 0"]
    if {$raise_on_positive} {
        lappend lines "let lo = v" "else" "let hi = v"
    } else {
        lappend lines "let hi = v" "else" "let lo = v"
    }
    lappend lines "end" "end" "let v = (lo + hi) / 2" "alter v_$source dc = \$&v"
    return $lines
}

# The committed guesses hold at no sink. The sink is stepped up from zero
# with the loop held, from the held solution at no sink, and the last point
# of that sweep gives the guesses.
proc loaded {folder corner sink start guesses} {
    set step [expr {$sink / 20.0}]
    simulate $folder $corner [concat [whole $corner 0] [holds $start]] $guesses \
        [list "dc isink 0 $sink $step" "set wr_singlescale" "set wr_vecnames" "wrdata loaded.dat all"]
    set fh [open [file join $folder loaded.dat]]
    set rows [split [string trim [read $fh]] \n]
    close $fh
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    set last [regexp -all -inline {\S+} [lindex $rows end]]
    if {[llength $names] != [llength $last] || [llength $rows] < 21} {
        error "the sink sweep in $folder did not reach $sink A"
    }
    set values [dict create]
    foreach node $names value $last {
        if {[regexp {^xdut\.(?:xloop\.(?:x[a-z]+\.)?)?[a-z][a-z0-9_]*$} $node]} {
            dict set values $node $value
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# One corner and sink
# ----------------------------------------------------------------------------
# Every node of the reset loop is held by a source. The integrator alone is
# solved that way first, and gives the guesses of its other nodes; the
# reference and the mirror start from the committed guesses of make
# nodesets, stepped to the sink where there is one. Each stage is then solved in turn from the switch back to iin:
# rst passes the copy current, and each input makes its stage's output
# source carry no current. The loop, closed again, must converge from there.

proc solve {name corner sink {unloaded {}}} {
    global work chain
    set folder [file join $work $name[expr {$sink > 0 ? "_sink" : ""}]]
    set start {rst 0.6 sb 1.0 s 1.0 n1 1.5 cmp 1.0 out2 1.0 xb 0.8 iin 0.6}

    set integrator [solution [simulate [file join $folder alone] $corner \
        [concat [alone $corner] [holds $start]] {} {op "print all"}] 20]

    set control [bisect rst iin 1 0.0 1.5 40]
    set previous rst
    foreach stage [lrange $chain 1 end] {
        if {$stage eq "iin"} {
            lappend control {*}[bisect iin $previous 0 0.3 0.9 50]
        } else {
            lappend control {*}[bisect $stage $previous 1 0.0 [dict get $corner vdd] 32]
        }
        set previous $stage
    }
    lappend control op "print all"
    set guesses [dict merge [seed $name] $integrator]
    if {$sink > 0} {
        set guesses [loaded [file join $folder loaded] $corner $sink $start [dict merge $guesses $unloaded]]
    }
    set forced [solution [simulate [file join $folder forced] $corner \
        [concat [whole $corner $sink] [holds $start]] $guesses $control]]

    set closed [solution [simulate [file join $folder closed] $corner [whole $corner $sink] $forced \
        {op "print all"}]]
    return [list $forced $closed]
}

# ----------------------------------------------------------------------------
# All corners and sinks
# ----------------------------------------------------------------------------

set solved [dict create]
dict for {name corner} $corners {
    set unloaded {}
    foreach sink $sinks {
        if {[catch {solve $name $corner $sink $unloaded} result]} {
            puts stderr "dcstart_nodesets: $name, sink $sink: $result"
            exit 1
        }
        lassign $result forced closed
        if {$sink == 0} {
            set unloaded $forced
        }
        dict set solved $name,$sink $closed
        puts "dcstart_nodesets: $name, sink $sink solved"
        flush stdout
    }
}

# Nodes present in every solution
set nodes [dict keys [dict get $solved tt,0]]
dict for {key values} $solved {
    set nodes [lmap node $nodes {expr {[dict exists $values $node] ? $node : [continue]}}]
}

proc by_corner {solved node sink} {
    format {vddd < 1.14 ? %.6f : vddd < 1.26 ? %.6f : %.6f} \
        [dict get $solved ss,$sink $node] [dict get $solved tt,$sink $node] [dict get $solved ff,$sink $node]
}

set path [file join $root benches nodesets_dcstart.spice]
set fh [open $path w]
puts $fh "* [string repeat = 76]"
puts $fh "* nodesets_dcstart.spice  Operating-point guesses for the dcstart bench"
puts $fh "* [string repeat = 76]"
puts $fh "* Written by scripts/dcstart_nodesets.tcl (make dcstart-nodesets) from Newton"
puts $fh "* solutions of the netlists that sign-off simulates. Values are ss, tt and"
puts $fh "* ff, chosen by vddd, at no sink and at the 67 uA sink."
puts $fh ""
foreach node [lsort $nodes] {
    puts $fh ".nodeset v($node)=\{sink < 33.5e-6 ? ([by_corner $solved $node 0]) : ([by_corner $solved $node 67e-6])\}"
}
close $fh
puts "dcstart_nodesets: [llength $nodes] nodes -> [file join benches nodesets_dcstart.spice]"
