# ============================================================================
# ratings.test  Known answers and bad inputs for scripts/ratings.tcl
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts ratings.tcl]

set scratch [makeDirectory ratings_scratch]

proc case {args} {
    return [lmap name $args {file join $::cases $name}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Devices of the known data file: an inverter pair on g1 and d1, a cascode
# NMOS whose source sits on mid, and a diode-connected NMOS on mid, which
# stays below the rating
set known_devices [dict create \
    xn {sg13_hv_nmos d1 g1 0 0} \
    xp {sg13_hv_pmos d1 g1 vdd vdd} \
    xs {sg13_hv_nmos d1 g1 mid 0} \
    xq {sg13_hv_nmos mid mid 0 0}]

proc extreme {extremes device quantity} {
    return [dict get $extremes $device $quantity]
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

test flatten-known {nodes take the parent's name through two levels} -body {
    ratings::devices [case ratings_top.sp ratings_cells.spice]
} -result [dict create \
    xdut.xa.xmn\[1\] {sg13_hv_nmos xdut.mid in 0 0} \
    xdut.xa.xmp {sg13_hv_pmos xdut.mid in xdut.xa.mid vdd} \
    xdut.xb.xmn\[1\] {sg13_hv_nmos out xdut.mid 0 0} \
    xdut.xb.xmp {sg13_hv_pmos out xdut.mid xdut.xb.mid vdd}]

test flatten-saves {the save list holds each node once and never ground} -body {
    set path [file join $scratch saves.spice]
    ratings::write_saves $path [ratings::devices [case ratings_top.sp ratings_cells.spice]]
    set fh [open $path]
    set text [read $fh]
    close $fh
    lmap line [split $text \n] {
        expr {[regexp {^[.+]} $line] ? $line : [continue]}
    }
} -result {{.save v(in) v(out) v(vdd) v(xdut.mid) v(xdut.xa.mid) v(xdut.xb.mid)}}

test flatten-lv {a thin-oxide MOS fails, since its rating is not 3.3 V} -body {
    ratings::devices [case ratings_top.sp ratings_lv.spice]
} -returnCodes error -match glob -result {*sg13_lv_nmos*}

test flatten-ports {an instance with too few nodes fails} -body {
    ratings::devices [case ratings_top.sp ratings_ports.spice]
} -returnCodes error -match glob -result {*connects 3 nodes to pair, which has 4 ports}

test flatten-missing {a missing netlist fails} -body {
    ratings::devices [list {*}[case ratings_top.sp] [file join $scratch none.spice]]
} -returnCodes error -match glob -result {no netlist*}

test flatten-empty {subcircuits with no top-level instance give no device and fail} -body {
    ratings::devices [case ratings_cells.spice]
} -returnCodes error -match glob -result {no hv MOS*}

# ----------------------------------------------------------------------------
# Largest terminal voltages
# ----------------------------------------------------------------------------

test extremes-nmos {the NMOS reads 3.6 V gate-source at 1 us, 3.5 V drain-source at 2 us} -body {
    set extremes [ratings::extremes [case ratings_known.dat] $known_devices]
    list [near [extreme $extremes xn vgs] 3.6 1e-9] [near [extreme $extremes xn vgs_t] 1e-6 1e-12] \
         [near [extreme $extremes xn vgd] 3.5 1e-9] \
         [near [extreme $extremes xn vds] 3.5 1e-9] [near [extreme $extremes xn vds_t] 2e-6 1e-12]
} -result {1 1 1 1 1}

test extremes-pmos {the PMOS reads 3.4 V gate-source from a gate 3.4 V below its source} -body {
    set extremes [ratings::extremes [case ratings_known.dat] $known_devices]
    list [near [extreme $extremes xp vgs] 3.4 1e-9] [near [extreme $extremes xp vgs_t] 2e-6 1e-12] \
         [near [extreme $extremes xp vgd] 3.5 1e-9] [near [extreme $extremes xp vds] 3.5 1e-9] \
         [near [extreme $extremes xp vgb] 3.4 1e-9]
} -result {1 1 1 1 1}

test extremes-cascode {a source off ground reads 1.7 V drain-source, not drain-bulk} -body {
    set extremes [ratings::extremes [case ratings_known.dat] $known_devices]
    list [near [extreme $extremes xs vgs] 1.8 1e-9] [near [extreme $extremes xs vgd] 3.5 1e-9] \
         [near [extreme $extremes xs vds] 1.7 1e-9] [near [extreme $extremes xs vgb] 3.6 1e-9]
} -result {1 1 1 1}

test judge-known {three devices above 3.3 V, worst figures from different devices} -body {
    set extremes [ratings::extremes [case ratings_known.dat] $known_devices]
    lassign [ratings::judge $extremes {ramp 0 on 1e-6 switch 1.5e-6}] figures table
    list [dict get $figures over_rating] \
         [near [dict get $figures vgs_max_v] 3.6 1e-9] [near [dict get $figures vds_max_v] 3.5 1e-9] \
         [lmap row $table {lindex $row 0}] [lmap row $table {lindex $row 8}] \
         [lmap row $table {lindex $row end}]
} -result {3 1 1 {xn xp xs xq} {on on on on} {vgs,vgd,vds vgs,vgd,vds vgd {}}}

test judge-both-orders {the worst device comes first whichever order it is listed in} -body {
    set forward [dict create xn [dict get $known_devices xn] xq [dict get $known_devices xq]]
    set backward [dict create xq [dict get $known_devices xq] xn [dict get $known_devices xn]]
    lmap devices [list $forward $backward] {
        lassign [ratings::judge [ratings::extremes [case ratings_known.dat] $devices] {}] figures table
        list [format %.3f [dict get $figures vgs_max_v]] [lindex $table 0 0] [dict get $figures over_rating]
    }
} -result {{3.600 xn 1} {3.600 xn 1}}

test extremes-missing-node {a device node with no column fails} -body {
    ratings::extremes [case ratings_known.dat] [dict create xz {sg13_hv_nmos d1 gate 0 0}]
} -returnCodes error -match glob -result {*no column for node gate of xz}

test extremes-missing {a missing data file fails} -body {
    ratings::extremes [file join $scratch none.dat] $known_devices
} -returnCodes error -match glob -result {no data file*}

test extremes-garbled {a value that is no number fails} -body {
    ratings::extremes [case ratings_garbled.dat] $known_devices
} -returnCodes error -match glob -result {*'nan' is not a number}

test extremes-ragged {a short row fails} -body {
    ratings::extremes [case ratings_ragged.dat] $known_devices
} -returnCodes error -match glob -result {*line 3 has 5 fields, expected 6}

test extremes-no-header {a file without its header fails} -body {
    ratings::extremes [case ratings_no_header.dat] $known_devices
} -returnCodes error -match glob -result {*no header line*}

# ----------------------------------------------------------------------------
# Node excursions
# ----------------------------------------------------------------------------
# In the known file, out falls 0.45 V below ground at 2 us and rises 0.6 V
# above the well of xb.xmp at 3 us, in, which only gates see, rises 0.5 V
# above the supply at 2 us, and mid rises 0.2 V above the well of xa.xmp.

set excursion_netlists [case ratings_top.sp ratings_cells.spice]

test rails-known {a PMOS diffusion takes its well, a gate-only node none} -body {
    set rails [ratings::rails $excursion_netlists]
    list [dict get $rails out] [dict get $rails xdut.mid] [dict get $rails in] [lsort [dict keys $rails]]
} -result {vdd vdd {} {in out vdd xdut.mid xdut.xa.mid xdut.xb.mid}}

test excursions-known {out reads 0.45 V below ground and 0.6 V above its well} -body {
    set values [ratings::excursions [case excursion_known.dat] [ratings::rails $excursion_netlists] vdd]
    set out [dict get $values out]
    set in [dict get $values in]
    set mid [dict get $values xdut.mid]
    list [near [dict get $out below] 0.45 1e-9] [near [dict get $out below_t] 2e-6 1e-12] \
         [near [dict get $out above] 0.6 1e-9] [near [dict get $out above_t] 3e-6 1e-12] \
         [near [dict get $in above] 0.5 1e-9] [near [dict get $mid above] 0.2 1e-9] \
         [near [dict get $mid below] 0.0 1e-12]
} -result {1 1 1 1 1 1 1}

test excursions-judge {the largest excursion and its node, in both column orders} -body {
    lmap file {excursion_known.dat excursion_swapped.dat} {
        lassign [ratings::judge_excursions [ratings::excursions [case $file] \
            [ratings::rails $excursion_netlists] vdd]] figures node table
        list [format %.3f [dict get $figures excursion_v]] [format %.3f [dict get $figures below_ground_v]] \
             [format %.3f [dict get $figures above_rail_v]] $node [lindex $table 1 0]
    }
} -result {{0.600 0.450 0.600 out in} {0.600 0.450 0.600 out in}}

test excursions-inner-well {a diffusion above an inner well is reported apart, not against the supply} -body {
    set netlists [case excursion_top.sp excursion_cells.spice]
    set rails [ratings::rails $netlists]
    lassign [ratings::judge_excursions [ratings::excursions [case excursion_well.dat] $rails vdd]] figures node table
    list [dict get $rails out] [format %.3f [dict get $figures excursion_v]] \
         [format %.3f [dict get $figures above_well_v]] [lrange [lsearch -inline -index 0 $table out] 5 6]
} -result {xdut.tail 0.000 0.500 {supply 0.5}}

test excursions-missing-node {a node of the netlist with no column fails} -body {
    ratings::excursions [case excursion_no_node.dat] [ratings::rails $excursion_netlists] vdd
} -returnCodes error -match glob -result {*no column for node xdut.xb.mid}

test excursions-missing-supply {a supply with no column fails} -body {
    ratings::excursions [case excursion_known.dat] [ratings::rails $excursion_netlists] vdda
} -returnCodes error -match glob -result {*no column for node vdda}

test excursions-garbled {a value that is no number fails} -body {
    ratings::excursions [case ratings_garbled.dat] [dict create g1 {}] vdd
} -returnCodes error -match glob -result {*'nan' is not a number}

test excursions-missing {a missing data file fails} -body {
    ratings::excursions [file join $scratch none.dat] [dict create g1 {}] vdd
} -returnCodes error -match glob -result {no data file*}

test cli-excursion {the command prints the largest excursion and its node} -body {
    file copy -force [case excursion_known.dat] [file join $scratch excursion.dat]
    exec tclsh [file join $here .. scripts ratings.tcl] excursion [file join $scratch excursion.dat] vdd \
        {*}$excursion_netlists
} -match glob -result {*beyond 0.3 V: out,*excursion_node: out*excursion_v = 0.6*}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test cli-unknown {an unknown command exits non-zero} -body {
    exec tclsh [file join $here .. scripts ratings.tcl] rate
} -returnCodes error -match glob -result {*unknown command*}

test cli-pairs {a phase without its start time exits non-zero} -body {
    exec tclsh [file join $here .. scripts ratings.tcl] report [case ratings_known.dat] ramp
} -returnCodes error -match glob -result {*phase and start pairs}

cleanupTests
