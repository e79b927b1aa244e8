# ============================================================================
# ensor_mirror.tcl  Sensing mirror layout, written to GDS
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------
# Widths are per finger. The input pair is given as in the schematic, total
# width over its fingers.

set unit_size         {w 2   l 8}          ;# MS, MC
set cascode_size      {w 1   l 3}          ;# MK
set pair_size         {w 160 l 10 ng 16}   ;# M1, M2
set tail_size         {w 2   l 4}          ;# MT
set fold_size         {w 12  l 20}         ;# M5A, M5B, M6A, M6B
set fold_cascode_size {w 8   l 4}          ;# M7, M8
set load_size         {w 2   l 20}         ;# M9A, M9B, M10A, M10B
set load_cascode_size {w 2   l 4}          ;# M11, M12
set clamp_size        {w 0.5 l 20}         ;# MCL
set bias_size         {w 16  l 20}         ;# MBA, MBB
set gate_bias_size    {w 8   l 20}         ;# MGS
set gate_diode_size   {w 1.5 l 8}          ;# MG
set sink_size         {w 8   l 4}          ;# MNP1 to MNP4
set vcp_sink_size     {w 2   l 4}          ;# MNC1 to MNC4
set vcp_diode_size    {w 0.7 l 10}         ;# MCP
set mim_size          {w 40  l 40}         ;# CC

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Distances in um, on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y {half 0.3}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.3}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via stack from metal level 'from' up to 'to', single cuts on 0.4 um pads
proc via {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        foreach layer [list m$level m[expr {$level + 1}]] {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# hv MOS from the kit's generator, centred at (x, y), gate contacts on top
proc mos {type size nf x y} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type \
        w [dict get $size w] l [dict get $size l] nf $nf guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pitch {size} { return [expr {[dict get $size l] + 0.38}] }

# Source or drain column k of a device centred at x
proc column {x size nf k} {
    return [expr {$x + ($k - $nf / 2.0) * [pitch $size]}]
}

# Centre of finger k
proc finger {x size nf k} {
    return [expr {[column $x $size $nf $k] + [pitch $size] / 2.0}]
}

# Gate line centre and the ends of the source and drain strips, as the
# generator draws them
proc gate_y {y size} { return [expr {$y + [dict get $size w] / 2.0 + 0.175}] }
proc strip_top {y size} { return [expr {$y + [dict get $size w] / 2.0 - 0.165}] }
proc strip_bottom {y size} { return [expr {$y - [dict get $size w] / 2.0 - 0.025}] }

# Centre height of a device whose top edge is at 'top'
proc below {top size} { return [expr {$top - [dict get $size w] / 2.0}] }

# M1 joining the gate contacts of fingers first to last
proc gate_line {x y size nf first last} {
    rect m1 [expr {[column $x $size $nf $first] + 0.21}] [expr {[gate_y $y $size] - 0.13}] \
        [expr {[column $x $size $nf [expr {$last + 1}]] - 0.21}] [expr {[gate_y $y $size] + 0.13}]
}

# M1 from column k to the gate of the finger on side -1 (left) or 1 (right)
proc strap {x y size nf k side} {
    set xk [column $x $size $nf $k]
    rect m1 [expr {$xk - 0.13 * $side}] [expr {[strip_top $y $size] - 0.3}] \
        [expr {$xk + 0.6 * $side}] [expr {[gate_y $y $size] + 0.13}]
}

# Tap row of 0.5 um diffusion with contacts
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 [expr {$x1 + 0.07}] [expr {$y - 0.18}] [expr {$x2 - 0.07}] [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
}

proc vtap {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect m1 [expr {$x - 0.18}] [expr {$y1 + 0.07}] [expr {$x + 0.18}] [expr {$y2 - 0.07}]
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.17}] [expr {$x + 0.08}] [expr {$y2 - 0.17}]
}

# Tap ring whose outer edge is the box x1 y1 x2 y2
proc ring {diffusion contact x1 y1 x2 y2} {
    tap $diffusion $contact $x1 $x2 [expr {$y1 + 0.25}]
    tap $diffusion $contact $x1 $x2 [expr {$y2 - 0.25}]
    vtap $diffusion $contact [expr {$x1 + 0.25}] $y1 $y2
    vtap $diffusion $contact [expr {$x2 - 0.25}] $y1 $y2
}

cellname rename (UNNAMED) mirror_draft
load mirror_draft

# ----------------------------------------------------------------------------
# Sense array
# ----------------------------------------------------------------------------
# 13 x 7 units: 50 sense units and the copy unit inside a ring of dummies.
# The corners of the inner 11 x 5 block are dummies too, so that the copy
# unit sits at the centre of a symmetric sense array. Every unit has its own
# diffusion, so the copy unit sees the same surroundings as a sense unit.

set columns    13
set rows       7
set centre_column 6
set centre_row 3
set pitch_x [expr {[pitch $unit_size] + 0.82}]
set pitch_y [expr {[dict get $unit_size w] + 2.4}]

proc unit_x {c} { global pitch_x; return [expr {$c * $pitch_x}] }
proc unit_y {r} { global pitch_y; return [expr {$r * $pitch_y}] }
proc role {c r} {
    global columns rows centre_column centre_row
    if {$c == 0 || $r == 0 || $c == $columns - 1 || $r == $rows - 1} { return dummy }
    if {($c == 1 || $c == $columns - 2) && ($r == 1 || $r == $rows - 2)} { return dummy }
    if {$c == $centre_column && $r == $centre_row} { return copy }
    return sense
}

set centre_x [unit_x $centre_column]
set half_unit [expr {[pitch $unit_size] / 2.0}]
set array_left  [expr {[unit_x 0] - $half_unit - 1.6}]
set array_right [expr {[unit_x [expr {$columns - 1}]] + $half_unit + 1.6}]
set copy_x [expr {$centre_x - 1.2}]
set gate_x [expr {$centre_x + 1.2}]
proc vdd_y {r} { global unit_size; return [expr {[strip_bottom [unit_y $r] $unit_size] + 0.365}] }
proc vdds_y {r} { return [expr {[unit_y $r] + 0.35}] }

for {set r 0} {$r < $rows} {incr r} {
    set y [unit_y $r]
    set first -1

    # vdd rail under every row, tied to the ring at both ends
    hline m2 $array_left $array_right [expr {[vdd_y $r] + 0.01}] 0.35
    via [expr {$array_left + 0.25}] [vdd_y $r] 1 2
    via [expr {$array_right - 0.25}] [vdd_y $r] 1 2

    for {set c 0} {$c < $columns} {incr c} {
        set x [unit_x $c]
        set drain [column $x $unit_size 1 0]
        mos pmos $unit_size 1 $x $y
        via [column $x $unit_size 1 1] [vdd_y $r] 1 2
        if {[role $c $r] eq "dummy"} {
            via $drain [vdd_y $r] 1 2
            hline m1 [expr {$x - 0.3}] [expr {$x + 0.3}] [gate_y $y $unit_size] 0.13
            via $x [gate_y $y $unit_size] 1 2
            vline m2 $x [vdd_y $r] [gate_y $y $unit_size] 0.2
        } else {
            via $drain [vdds_y $r] 1 3
            if {$first < 0} { set first $c }
            set last $c
        }
    }
    if {$first < 0} { continue }

    # sense_gate along the row, vdds rail above the vdd rail
    hline m1 [expr {[unit_x $first] - $half_unit + 0.21}] [expr {[unit_x $last] + $half_unit - 0.21}] \
        [gate_y $y $unit_size] 0.13
    via $gate_x [gate_y $y $unit_size] 1 4
    if {$r == $centre_row} {
        set drain [column $centre_x $unit_size 1 0]
        hline m3 $array_left [expr {$drain - 0.5}] [expr {[vdds_y $r] + 0.05}] 0.35
        hline m3 [expr {$drain - 0.2}] [expr {$copy_x + 0.2}] [expr {[vdds_y $r] + 0.05}] 0.35
        hline m3 [expr {$copy_x + 0.5}] $array_right [expr {[vdds_y $r] + 0.05}] 0.35
        via $copy_x [vdds_y $r] 3 4
    } else {
        hline m3 $array_left $array_right [expr {[vdds_y $r] + 0.05}] 0.35
    }
}

# Cascode MK above the array, its source on the copy line
set cascode_x [expr {$copy_x - [pitch $cascode_size] / 2.0}]
set cascode_y [expr {[unit_y [expr {$rows - 1}]] + $pitch_y}]
set iout_x [column $cascode_x $cascode_size 1 0]
set cascode_strip_y [expr {[strip_bottom $cascode_y $cascode_size] + 0.3}]
mos pmos $cascode_size 1 $cascode_x $cascode_y
via $copy_x $cascode_strip_y 1 4
vline m4 $copy_x [unit_y $centre_row] $cascode_strip_y

# Ring, well and the M5 buses
set ring_bottom [expr {[unit_y 0] - [dict get $unit_size w] / 2.0 - 1.6}]
set ring_top [expr {$cascode_y + [dict get $cascode_size w] / 2.0 + 1.6}]
ring hvnsd hvnsc $array_left $ring_bottom $array_right $ring_top
rect nwell [expr {$array_left - 0.62}] [expr {$ring_bottom - 0.62}] \
    [expr {$array_right + 0.62}] [expr {$ring_top + 0.62}]
set vdd_bus_y [expr {$ring_top + 1.5}]
set vdds_bus_y [expr {$ring_bottom - 1.5}]
hline m5 $array_left $array_right $vdd_bus_y 1.0
hline m5 $array_left $array_right $vdds_bus_y 1.0

# vdd straps up to their bus, vdds straps down to theirs
for {set c 1} {$c < $columns - 1} {incr c} {
    set vdd_strap [expr {[unit_x $c] - 3.1}]
    set vdds_strap [expr {[unit_x $c] + 3.1}]
    vline m4 $vdd_strap [expr {[unit_y 0] - 1.0}] [expr {$vdd_bus_y + 0.5}] 0.5
    vline m4 $vdds_strap [expr {$vdds_bus_y - 0.5}] [expr {[unit_y [expr {$rows - 2}]] + 0.8}] 0.5
    via $vdd_strap $vdd_bus_y 4 5
    via $vdds_strap $vdds_bus_y 4 5
    for {set r 0} {$r < $rows} {incr r} {
        via $vdd_strap [vdd_y $r] 2 4
        if {$r > 0 && $r < $rows - 1} { via $vdds_strap [vdds_y $r] 3 4 }
    }
}

# sense_gate down the centre column, out to the right between rows 0 and 1
set sense_gate_y [expr {[unit_y 0] + $pitch_y / 2.0}]
vline m4 $gate_x [expr {$sense_gate_y - 0.3}] [gate_y [unit_y [expr {$rows - 2}]] $unit_size]
via $gate_x $sense_gate_y 3 4
hline m3 [expr {$gate_x - 0.2}] [expr {$array_right + 1.2}] $sense_gate_y
via [expr {$array_right + 1.0}] $sense_gate_y 2 3

# iout and reggate up through the ring to their ports
set reggate_y [gate_y $cascode_y $cascode_size]
set port_y [expr {$ring_top + 3.5}]
via $iout_x $cascode_strip_y 1 2
vline m2 $iout_x $cascode_strip_y $port_y 0.2
hline m1 [expr {$cascode_x - 0.3}] [expr {$cascode_x + 0.3}] $reggate_y 0.13
via $cascode_x $reggate_y 1 2
vline m2 $cascode_x $reggate_y $port_y 0.2

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# M1 (a) and M2 (b) in four rows of ten fingers. Finger pairs share a drain
# in the order abba, baab, abba, baab, so that both centroids fall at the
# centre. The end fingers are dummies with gate, source and drain on tail.

set finger_size [dict create w [expr {[dict get $pair_size w] / [dict get $pair_size ng]}] \
    l [dict get $pair_size l]]
set fingers 10
set patterns {{a b b a} {b a a b} {a b b a} {b a a b}}
set pair_pitch [expr {[dict get $finger_size w] + 2.4}]
set pair_ring_top [expr {$ring_bottom - 3.62}]
set pair_y0 [expr {[below [expr {$pair_ring_top - 2.9}] $finger_size]}]
set pair_first [column $centre_x $finger_size $fingers 0]
set pair_last [column $centre_x $finger_size $fingers $fingers]
set tail_x [expr {$pair_last + 1.5}]
set fold_copy_x [expr {$pair_last + 2.5}]
set fold_rail_x [expr {$pair_last + 3.5}]
set vdds_x [expr {$centre_x + 3.1}]

# A tap row between rows 1 and 2 keeps every finger within reach of a tie
proc pair_y {i} {
    global pair_y0 pair_pitch
    return [expr {$pair_y0 - $i * $pair_pitch - ($i >= 2 ? 2.0 : 0.0)}]
}

for {set i 0} {$i < 4} {incr i} {
    set y [pair_y $i]
    set tail_y [expr {[strip_bottom $y $finger_size] + 0.5}]
    set drain_y(a) [expr {$y - 0.1}]
    set drain_y(b) [expr {[strip_top $y $finger_size] - 0.5}]
    set input_y(a) [expr {[gate_y $y $finger_size] + 0.75}]
    set input_y(b) [expr {[gate_y $y $finger_size] + 1.55}]
    mos nmos $finger_size $fingers $centre_x $y

    hline m2 [expr {$pair_first - 0.3}] [expr {$tail_x + 0.3}] $tail_y
    hline m2 [expr {$pair_first - 0.3}] [expr {$fold_copy_x + 0.3}] $drain_y(a)
    hline m2 [expr {$pair_first - 0.3}] [expr {$fold_rail_x + 0.3}] $drain_y(b)
    via $tail_x $tail_y 2 3
    via $fold_copy_x $drain_y(a) 2 3
    via $fold_rail_x $drain_y(b) 2 3
    via $copy_x $input_y(a) 2 4
    via $vdds_x $input_y(b) 2 4
    set span(a) [list $copy_x]
    set span(b) [list $vdds_x]

    foreach k {0 1 3 5 7 9 10} { via [column $centre_x $finger_size $fingers $k] $tail_y 1 2 }
    set pair 0
    foreach side [lindex $patterns $i] {
        via [column $centre_x $finger_size $fingers [expr {2 * $pair + 2}]] $drain_y($side) 1 2
        foreach k [list [expr {2 * $pair + 1}] [expr {2 * $pair + 2}]] {
            set finger_x [finger $centre_x $finger_size $fingers $k]
            rect m1 [expr {$finger_x - 0.2}] [expr {[gate_y $y $finger_size] - 0.13}] \
                [expr {$finger_x + 0.2}] [expr {$input_y($side) + 0.2}]
            via $finger_x $input_y($side) 1 2
            lappend span($side) $finger_x
        }
        incr pair
    }
    foreach side {a b} {
        hline m2 [expr {[tcl::mathfunc::min {*}$span($side)] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$span($side)] + 0.2}] $input_y($side) 0.25
    }
    strap $centre_x $y $finger_size $fingers 0 1
    strap $centre_x $y $finger_size $fingers $fingers -1
}

set pair_left [expr {$pair_first - 1.6}]
set pair_right [expr {$pair_last + 1.6}]
set pair_ring_bottom [expr {[strip_bottom [pair_y 3] $finger_size] - 2.1}]
set pair_tap_y [expr {[strip_bottom [pair_y 1] $finger_size] - 1.2}]
ring hvpsd hvpsc $pair_left $pair_ring_bottom $pair_right $pair_ring_top
tap hvpsd hvpsc $pair_left $pair_right $pair_tap_y

# Row joins, copy and vdds down from the array
foreach x [list $tail_x $fold_copy_x $fold_rail_x] {
    vline m3 $x [expr {[strip_bottom [pair_y 3] $finger_size] + 0.2}] \
        [expr {[strip_top $pair_y0 $finger_size] - 0.2}]
}
vline m4 $copy_x [expr {[gate_y [pair_y 3] $finger_size] + 0.5}] [unit_y $centre_row]
vline m4 $vdds_x [expr {[gate_y [pair_y 3] $finger_size] + 1.3}] $vdds_bus_y 0.5

# ----------------------------------------------------------------------------
# Routing channel
# ----------------------------------------------------------------------------
# Vertical M3 tracks between the left column (array, pair, loads) and the
# folding stage, joined by M2 from either side.

set channel_x0 [expr {max($array_right + 0.62, $pair_right + 2.0) + 2.0}]
foreach {net k} {fold_copy 0 fold_rail 1 vbp 2 vcp 3 mirror_top 4 regout 5 sense_gate 6 vdda 7} {
    set track($net) [expr {$channel_x0 + $k}]
    set track_low($net) 1e9
    set track_high($net) -1e9
}

# M2 from x to the channel track of net at height y
proc to_track {net x y} {
    global track track_low track_high
    hline m2 $x $track($net) $y
    via $track($net) $y 2 3
    set track_low($net) [expr {min($track_low($net), $y)}]
    set track_high($net) [expr {max($track_high($net), $y)}]
}

to_track sense_gate [expr {$array_right + 1.0}] $sense_gate_y
to_track fold_copy $fold_copy_x [expr {$pair_tap_y - 0.6}]
to_track fold_rail $fold_rail_x [expr {$pair_tap_y + 0.5}]
via $fold_copy_x [expr {$pair_tap_y - 0.6}] 2 3
via $fold_rail_x [expr {$pair_tap_y + 0.5}] 2 3

# ----------------------------------------------------------------------------
# Loads, clamp and bias sinks
# ----------------------------------------------------------------------------
# M9B M9A M10A M10B share one diffusion, the matched pairs mirrored about
# the vss column, with M11 and M12 at its ends. The second row holds the
# sinks from vbn, the clamp, the tail source and the sense-gate diode.

set load_top [expr {$pair_ring_bottom - 2.0}]
set load_y [below $load_top $load_size]
set m11_x [expr {[column $centre_x $load_size 4 0] - 1.24 - [pitch $load_cascode_size] / 2.0}]
set m12_x [expr {[column $centre_x $load_size 4 4] + 1.24 + [pitch $load_cascode_size] / 2.0}]
set load_cascode_y [below $load_top $load_cascode_size]
mos nmos $load_size 4 $centre_x $load_y
mos nmos $load_cascode_size 1 $m11_x $load_cascode_y
mos nmos $load_cascode_size 1 $m12_x $load_cascode_y

# mirror_mid on the load gates, M11 and M12 sources joined in M1
gate_line $centre_x $load_y $load_size 4 0 3
strap $centre_x $load_y $load_size 4 0 1
set bridge_y [expr {[strip_bottom $load_y $load_size] + 0.5}]
hline m1 [column $m11_x $load_cascode_size 1 1] [column $centre_x $load_size 4 0] $bridge_y 0.2
hline m1 [column $centre_x $load_size 4 4] [column $m12_x $load_cascode_size 1 0] $bridge_y 0.2

# mirror_top on the cascode gates and M11 drain
set mirror_y [gate_y $load_cascode_y $load_cascode_size]
gate_line $m11_x $load_cascode_y $load_cascode_size 1 0 0
gate_line $m12_x $load_cascode_y $load_cascode_size 1 0 0
strap $m11_x $load_cascode_y $load_cascode_size 1 0 1
via $m11_x $mirror_y 1 2
via $m12_x $mirror_y 1 2
to_track mirror_top $m11_x $mirror_y

# vss from the centre column, regout from M12
set load_vss_y [expr {$bridge_y + 0.05}]
via $centre_x $load_vss_y 1 2
hline m2 [expr {$pair_left + 0.25}] $centre_x $load_vss_y
via [expr {$pair_left + 0.25}] $load_vss_y 1 2
set m12_drain_y [expr {[strip_top $load_cascode_y $load_cascode_size] - 0.6}]
via [column $m12_x $load_cascode_size 1 1] $m12_drain_y 1 2
to_track regout [column $m12_x $load_cascode_size 1 1] $m12_drain_y

# Second row, aligned at the top, MT under the tail track
set sink_top [expr {$load_top - 4.6}]
set mt_x [expr {$tail_x - [pitch $tail_size] / 2.0}]
set mcl_x [expr {[column $mt_x $tail_size 1 0] - 1.24 - [pitch $clamp_size] / 2.0}]
set mnp_x [expr {[column $mcl_x $clamp_size 1 0] - 1.24 - 2.0 * [pitch $sink_size]}]
set mnc_x [expr {[column $mnp_x $sink_size 4 0] - 1.24 - 2.0 * [pitch $vcp_sink_size]}]
set mg_x [expr {[column $mnc_x $vcp_sink_size 4 0] - 1.24 - [pitch $gate_diode_size] / 2.0}]
foreach {name size nf} {mt tail_size 1 mcl clamp_size 1 mnp sink_size 4 mnc vcp_sink_size 4 mg gate_diode_size 1} {
    set sink_row($name) [list [set ${name}_x] [below $sink_top [set $size]] [set $size] $nf]
    mos nmos [set $size] $nf [set ${name}_x] [below $sink_top [set $size]]
}
proc sink_column {name k} {
    global sink_row
    lassign $sink_row($name) x y size nf
    return [column $x $size $nf $k]
}
proc sink_bottom {name} {
    global sink_row
    lassign $sink_row($name) x y size nf
    return [strip_bottom $y $size]
}
set sink_gate_y [gate_y [lindex $sink_row(mt) 1] $tail_size]

# vbn on the sink and tail gates, its port line above the row
set vbn_y [expr {$sink_top + 1.0}]
gate_line $mnc_x [lindex $sink_row(mnc) 1] $vcp_sink_size 4 0 3
rect m1 [expr {[sink_column mnc 4] - 0.21}] [expr {$sink_gate_y - 0.13}] \
    [expr {[sink_column mnp 0] + 0.21}] [expr {$sink_gate_y + 0.13}]
gate_line $mnp_x [lindex $sink_row(mnp) 1] $sink_size 4 0 3
gate_line $mt_x [lindex $sink_row(mt) 1] $tail_size 1 0 0
hline m2 [finger $mnc_x $vcp_sink_size 4 0] $mt_x $vbn_y
foreach x [list [finger $mnc_x $vcp_sink_size 4 0] $mt_x] {
    via $x $sink_gate_y 1 2
    vline m2 $x $sink_gate_y $vbn_y 0.2
}

# Tail source on the tail track
via [sink_column mt 1] [expr {$sink_top - 1.0}] 1 3
vline m3 $tail_x [expr {$sink_top - 1.2}] [strip_top $pair_y0 $finger_size]

# Clamp gate up to mirror_top, diode gate on its drain
gate_line $mcl_x [lindex $sink_row(mcl) 1] $clamp_size 1 0 0
hline m1 [expr {$mcl_x - 0.3}] [expr {$mcl_x + 0.3}] $sink_gate_y 0.13
via $mcl_x $sink_gate_y 1 3
via $mcl_x $mirror_y 2 3
vline m3 $mcl_x $sink_gate_y $mirror_y
gate_line $mg_x [lindex $sink_row(mg) 1] $gate_diode_size 1 0 0
strap $mg_x [lindex $sink_row(mg) 1] $gate_diode_size 1 1 -1

# Terminals down to tracks under the row, vss down to the ring
set track_y0 [expr {[sink_bottom mnp] - 0.8}]
set nmos_ring_bottom [expr {$track_y0 - 5 * 0.9 - 0.6}]
set nmos_right [expr {$pair_right + 2.0}]
set index 0
foreach {name k net} {mnp 0 vbp mnc 0 vcp mg 1 sense_gate mcl 0 regout mcl 1 vdda} {
    set x [sink_column $name $k]
    set y [expr {$track_y0 - $index * 0.9}]
    vline m1 $x [expr {[sink_bottom $name] + 0.3}] $y 0.13
    via $x $y 1 2
    to_track $net $x $y
    incr index
}
foreach {name k} {mg 0 mnc 4 mnp 4 mt 0} {
    vline m1 [sink_column $name $k] [expr {[sink_bottom $name] + 0.3}] [expr {$nmos_ring_bottom + 0.25}] 0.13
}
ring hvpsd hvpsc $pair_left $nmos_ring_bottom $nmos_right [expr {$pair_ring_bottom + 0.5}]

# ----------------------------------------------------------------------------
# Folding stage and bias
# ----------------------------------------------------------------------------
# M5B M5A M6A M6B share one diffusion, the matched pairs mirrored about the
# vdda column. MBA and MBB share one too, and M7 and M8 sit side by side.

set pmos_left [expr {$track(vdda) + 2.3}]
set pmos_top $pair_ring_top
set pmos_inner [expr {$pmos_left + 2.0}]
set bias_top [expr {$pmos_top - 2.2}]
set bias_y [below $bias_top $bias_size]
set bias_x [expr {$pmos_inner + [pitch $bias_size]}]
set mgs_x [expr {$pmos_inner + 2.0 * [pitch $bias_size] + 1.24 + [pitch $gate_bias_size] / 2.0}]
set mgs_y [below $bias_top $gate_bias_size]
set fold_top [expr {$bias_top - [dict get $bias_size w] - 3.2}]
set fold_y [below $fold_top $fold_size]
set fold_x [expr {$pmos_inner + 2.0 * [pitch $fold_size]}]
set fold_cascode_top [expr {$fold_y - [dict get $fold_size w] / 2.0 - 3.2}]
set m7_x [expr {$pmos_inner + [pitch $fold_cascode_size] / 2.0}]
set m8_x [expr {$m7_x + [pitch $fold_cascode_size] + 1.24}]
set mcp_x [expr {[column $m8_x $fold_cascode_size 1 1] + 1.24 + [pitch $vcp_diode_size] / 2.0}]
set fold_cascode_y [below $fold_cascode_top $fold_cascode_size]
set mcp_y [below $fold_cascode_top $vcp_diode_size]
set pmos_right [expr {[column $fold_x $fold_size 4 4] + 2.0}]
set pmos_bottom [expr {[strip_bottom $fold_cascode_y $fold_cascode_size] - 2.1}]

mos pmos $bias_size 2 $bias_x $bias_y
mos pmos $gate_bias_size 1 $mgs_x $mgs_y
mos pmos $fold_size 4 $fold_x $fold_y
mos pmos $fold_cascode_size 1 $m7_x $fold_cascode_y
mos pmos $fold_cascode_size 1 $m8_x $fold_cascode_y
mos pmos $vcp_diode_size 1 $mcp_x $mcp_y

# vbp on the bias gates and MBB drain
gate_line $bias_x $bias_y $bias_size 2 0 1
gate_line $mgs_x $mgs_y $gate_bias_size 1 0 0
rect m1 [expr {[column $bias_x $bias_size 2 2] - 0.21}] [expr {[gate_y $bias_y $bias_size] - 0.13}] \
    [expr {[column $mgs_x $gate_bias_size 1 0] + 0.21}] [expr {[gate_y $bias_y $bias_size] + 0.13}]
strap $bias_x $bias_y $bias_size 2 2 -1
set vbp_y [expr {$bias_top - 4.5}]
via [column $bias_x $bias_size 2 2] $vbp_y 1 2
to_track vbp [column $bias_x $bias_size 2 2] $vbp_y

# vdda across the bias row, sense_gate from MGS
set vdda_y [expr {$bias_top - 1.5}]
hline m2 $track(vdda) [expr {$pmos_right - 0.25}] $vdda_y
via $track(vdda) $vdda_y 2 3
set track_high(vdda) [expr {max($track_high(vdda), $vdda_y)}]
foreach x [list [column $bias_x $bias_size 2 0] [column $mgs_x $gate_bias_size 1 1] \
        [expr {$pmos_left + 0.25}] [expr {$pmos_right - 0.25}]] {
    via $x $vdda_y 1 2
}
set mgs_drain_y [expr {$bias_top - 3.0}]
via [column $mgs_x $gate_bias_size 1 0] $mgs_drain_y 1 2
to_track sense_gate [column $mgs_x $gate_bias_size 1 0] $mgs_drain_y

# Folding sources: vbp gates, fold nodes at the ends, vdda in the middle
gate_line $fold_x $fold_y $fold_size 4 0 3
via [finger $fold_x $fold_size 4 0] [gate_y $fold_y $fold_size] 1 2
to_track vbp [finger $fold_x $fold_size 4 0] [gate_y $fold_y $fold_size]
set y [expr {$fold_y - [dict get $fold_size w] / 2.0 + 0.7}]
via [column $fold_x $fold_size 4 0] $y 1 2
to_track fold_copy [column $fold_x $fold_size 4 0] $y
set y [expr {$y + 1.0}]
via [column $fold_x $fold_size 4 4] $y 1 2
to_track fold_rail [column $fold_x $fold_size 4 4] $y
set y [expr {[strip_top $fold_y $fold_size] - 0.5}]
hline m2 [expr {$pmos_left + 0.25}] [expr {$pmos_right - 0.25}] $y
foreach x [list [column $fold_x $fold_size 4 2] [expr {$pmos_left + 0.25}] [expr {$pmos_right - 0.25}]] {
    via $x $y 1 2
}

# Folding cascodes and the vcp diode
rect m1 [expr {[column $m7_x $fold_cascode_size 1 0] + 0.21}] [expr {[gate_y $fold_cascode_y $fold_cascode_size] - 0.13}] \
    [expr {[column $mcp_x $vcp_diode_size 1 1] - 0.21}] [expr {[gate_y $fold_cascode_y $fold_cascode_size] + 0.13}]
strap $mcp_x $mcp_y $vcp_diode_size 1 1 -1
via $m7_x [gate_y $fold_cascode_y $fold_cascode_size] 1 2
to_track vcp $m7_x [gate_y $fold_cascode_y $fold_cascode_size]
set y [expr {[strip_bottom $fold_cascode_y $fold_cascode_size] + 0.7}]
foreach {x net} [list [column $m7_x $fold_cascode_size 1 0] fold_copy [column $m8_x $fold_cascode_size 1 0] fold_rail \
        [column $m7_x $fold_cascode_size 1 1] regout [column $m8_x $fold_cascode_size 1 1] mirror_top] {
    via $x $y 1 2
    to_track $net $x $y
    set y [expr {$y + 1.0}]
}
set y [expr {[strip_bottom $mcp_y $vcp_diode_size] + 0.28}]
via [column $mcp_x $vcp_diode_size 1 0] $y 1 2
hline m2 [column $mcp_x $vcp_diode_size 1 0] [expr {$pmos_right - 0.25}] $y
via [expr {$pmos_right - 0.25}] $y 1 2

# Ring with a tap row between the bias and folding rows, well
ring hvnsd hvnsc $pmos_left $pmos_bottom $pmos_right $pmos_top
tap hvnsd hvnsc $pmos_left $pmos_right [expr {$fold_top + 1.6}]
rect nwell [expr {$pmos_left - 0.62}] [expr {$pmos_bottom - 0.62}] \
    [expr {$pmos_right + 0.62}] [expr {$pmos_top + 0.62}]

# ----------------------------------------------------------------------------
# Compensation MIM
# ----------------------------------------------------------------------------
# The top plate (regout) leaves on TopMetal1 to a TopVia1 over its track,
# and the bottom plate (vdda) drops to its own track underneath.

set mim_half [expr {[dict get $mim_size w] / 2.0}]
set mim_x [expr {$track(regout) + $mim_half + 1.8}]
set mim_y [expr {$pmos_top + 2.0 + $mim_half + 0.6}]
set cell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $mim_size w] l [dict get $mim_size l] doports 0]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $mim_x] [um $mim_y]
rect m6 [expr {$track(regout) - 0.85}] [expr {$mim_y - 0.85}] [expr {$mim_x - $mim_half + 1.0}] [expr {$mim_y + 0.85}]
rect via5 [expr {$track(regout) - 0.31}] [expr {$mim_y - 0.31}] [expr {$track(regout) + 0.31}] [expr {$mim_y + 0.31}]
via $track(regout) $mim_y 3 5
via $track(vdda) $mim_y 3 5
foreach net {regout vdda} {
    set track_high($net) [expr {max($track_high($net), $mim_y)}]
}

# Channel tracks, each from its lowest to its highest join
foreach net [array names track] {
    vline m3 $track($net) [expr {$track_low($net) - 0.3}] [expr {$track_high($net) + 0.3}]
}

# ----------------------------------------------------------------------------
# Flatten, ports and write
# ----------------------------------------------------------------------------
# The generated devices are flattened so that thick-oxide and implant
# shapes merge across neighbouring devices before the rule check.

flatten -nolabels ensor_mirror
load ensor_mirror

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin vdd    m5 $centre_x $vdd_bus_y
pin vdds   m5 $centre_x $vdds_bus_y
pin iout   m2 $iout_x [expr {$port_y - 0.3}]
pin reggate m2 $cascode_x [expr {$port_y - 0.3}]
pin vdda   m3 $track(vdda) [expr {$track_low(vdda) + 0.1}]
pin regout m3 $track(regout) [expr {$track_low(regout) + 0.1}]
pin vbn    m2 [expr {($mt_x + $mnp_x) / 2.0}] $vbn_y
pin vss    m1 $centre_x [expr {$nmos_ring_bottom + 0.25}]

gds write build/gds/ensor_mirror.gds
quit -noprompt
