# ============================================================================
# ensor_ota.tcl  Two-stage Miller OTA layout, written to GDS
# ============================================================================

# Magic exits 0 whatever the script does, so every error ends it with 1
if {[catch {

drc off

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------
# Widths are per finger. The pair and its loads are split into four fingers
# per side, so that each side has two units to cross in a common centroid.

set pair_size     {w 5    l 10}        ;# M1, M2
set mirror_size   {w 5    l 8}         ;# MP1, MP2
set sink_size     {w 2.25 l 20}        ;# MN1, MN2
set cascode_size  {w 2    l 2}         ;# MC1, MC2
set output_size   {w 10   l 8}         ;# MO
set tail_size     {w 3.2  l 10}        ;# MT
set bias_size     {w 1.6  l 10}        ;# MPB
set vcn_size      {w 0.8  l 10}        ;# MPC
set unit_size     {w 2    l 4}         ;# MNB1, MNB2, MOS
set diode_size    {w 0.5  l 20}        ;# MNC
set rz_size       {w 0.5  l 37.5 nx 8} ;# RZ, units in series
set mim_size      {w 44   l 44}        ;# CC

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

proc hline {layer x1 x2 y {half 0.18}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.18}} {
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

# M1 across the gate contacts from x1 to x2
proc gate_line {x1 x2 y size} {
    rect m1 [expr {$x1 + 0.21}] [expr {[gate_y $y $size] - 0.13}] \
        [expr {$x2 - 0.21}] [expr {[gate_y $y $size] + 0.13}]
}

# M1 from column x to the gate of the finger on side -1 (left) or 1 (right)
proc strap {x y size side} {
    rect m1 [expr {$x - 0.13 * $side}] [expr {[strip_top $y $size] - 0.3}] \
        [expr {$x + 0.6 * $side}] [expr {[gate_y $y $size] + 0.13}]
}

# M1 from the gate of the finger centred at x up to an M2 line at 'level'
proc riser {x y size level} {
    rect m1 [expr {$x - 0.2}] [expr {[gate_y $y $size] - 0.13}] [expr {$x + 0.2}] [expr {$level + 0.2}]
    via $x $level 1 2
}

# M1 from the strip at column x down to 'target', with a via to M2 there
# unless the target is a ring
proc stub {x y size target {to_line 1}} {
    vline m1 $x [expr {[strip_bottom $y $size] + 0.3}] $target 0.13
    if {$to_line} { via $x $target 1 2 }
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

# Tap ring whose outer edge is the box x1 y1 x2 y2. Thick oxide is hinted
# over the whole ring, because the generators leave slivers narrower than
# TGO.f between the devices and the ring.
set oxide {}
proc ring {diffusion contact x1 y1 x2 y2} {
    global oxide
    tap $diffusion $contact $x1 $x2 [expr {$y1 + 0.25}]
    tap $diffusion $contact $x1 $x2 [expr {$y2 - 0.25}]
    vtap $diffusion $contact [expr {$x1 + 0.25}] $y1 $y2
    vtap $diffusion $contact [expr {$x2 - 0.25}] $y1 $y2
    lappend oxide [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
}

proc well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
}

# Two rows of six fingers in one diffusion each. Fingers 1-2 and 3-4 are
# units that share a drain, a and b crossed as ab over ba, and the end
# fingers are dummies on the source. Gates of side a rise to an M2 line
# 0.75 um above the row, those of side b to one 1.55 um above.
proc quad {type size x top} {
    set w [dict get $size w]
    set rows {}
    foreach pattern {{a b} {b a}} {
        set y [expr {[below $top $size] - [llength $rows] * ($w + 2.4)}]
        mos $type $size 6 $x $y
        set row [dict create y $y \
            source  [expr {[strip_bottom $y $size] + 0.4}] \
            drain_a [expr {$y - 0.095}] \
            drain_b [expr {[strip_top $y $size] - 0.4}] \
            gate_a  [expr {[gate_y $y $size] + 0.75}] \
            gate_b  [expr {[gate_y $y $size] + 1.55}]]

        hline m2 [column $x $size 6 0] [column $x $size 6 6] [dict get $row source]
        foreach k {0 1 3 5 6} {
            via [column $x $size 6 $k] [dict get $row source] 1 2
        }
        foreach side $pattern k {2 4} {
            dict set row column_$side [column $x $size 6 $k]
            via [column $x $size 6 $k] [dict get $row drain_$side] 1 2
            foreach f [list [expr {$k - 1}] $k] {
                riser [finger $x $size 6 $f] $y $size [dict get $row gate_$side]
            }
            set low [finger $x $size 6 [expr {$k - 1}]]
            set high [finger $x $size 6 $k]
            hline m2 $low $high [dict get $row gate_$side]
            dict set row span_$side [list $low $high]
        }
        strap [column $x $size 6 0] $y $size 1
        strap [column $x $size 6 6] $y $size -1
        lappend rows $row
    }
    return $rows
}

cellname rename (UNNAMED) ota_draft
load ota_draft

# ----------------------------------------------------------------------------
# Routing channel
# ----------------------------------------------------------------------------
# Vertical M3 tracks between the matched devices on the left and the output
# stage on the right, joined by M2 from either side. A net drawn on both
# sides of a band has its track between those of either side, so that lines
# from the left and the right never overlap.

set track_order {f1 f2 g1 n1 tail vbp vcn out vbn}
set index 0
foreach net $track_order {
    set track($net) [expr {$index * 1.0}]
    set track_low($net) 1e9
    set track_high($net) -1e9
    incr index
}
set channel_left [expr {$track(f1) - 0.3}]
set channel_right [expr {$track(vbn) + 0.3}]

# M2 from x to the channel track of net at height y
proc to_track {net x y} {
    global track track_low track_high
    hline m2 $x $track($net) $y
    via $track($net) $y 2 3
    set track_low($net) [expr {min($track_low($net), $y)}]
    set track_high($net) [expr {max($track_high($net), $y)}]
}

# ----------------------------------------------------------------------------
# PMOS mirror and output device
# ----------------------------------------------------------------------------
# MP1 (a) and MP2 (b) left of the channel, MO right of it, in one n-well
# ring on vdds.

set band_top 0.0
set mirror_x [expr {$channel_left - 2.2 - 3 * [pitch $mirror_size]}]
set mirror_rows [quad pmos $mirror_size $mirror_x $band_top]
foreach row $mirror_rows {
    to_track g1 [dict get $row column_a] [dict get $row drain_a]
    to_track n1 [dict get $row column_b] [dict get $row drain_b]
    foreach side {a b} {
        to_track g1 [lindex [dict get $row span_$side] 0] [dict get $row gate_$side]
    }
}

set output_x [expr {$channel_right + 2.5 + 4 * [pitch $output_size]}]
set output_y [below $band_top $output_size]
mos pmos $output_size 8 $output_x $output_y
gate_line [column $output_x $output_size 8 0] [column $output_x $output_size 8 8] $output_y $output_size
riser [finger $output_x $output_size 8 0] $output_y $output_size [expr {[gate_y $output_y $output_size] + 0.75}]
to_track n1 [finger $output_x $output_size 8 0] [expr {[gate_y $output_y $output_size] + 0.75}]
set output_source_y [expr {[strip_bottom $output_y $output_size] + 0.5}]
set output_drain_y [expr {$output_y - 0.095}]
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2} {
        via [column $output_x $output_size 8 $k] $output_drain_y 1 2
    } else {
        via [column $output_x $output_size 8 $k] $output_source_y 1 2
    }
}
to_track out [column $output_x $output_size 8 1] $output_drain_y

set top_left [expr {[column $mirror_x $mirror_size 6 0] - 1.6}]
set top_right [expr {[column $output_x $output_size 8 8] + 1.6}]
set top_bottom [expr {min([strip_bottom [dict get [lindex $mirror_rows 1] y] $mirror_size], \
    [strip_bottom $output_y $output_size]) - 2.1}]
set top_ring_top [expr {$band_top + 2.9}]
ring hvnsd hvnsc $top_left $top_bottom $top_right $top_ring_top
well $top_left $top_bottom $top_right $top_ring_top

# vdds from both groups to the ring
foreach row $mirror_rows {
    hline m2 [expr {$top_left + 0.25}] [column $mirror_x $mirror_size 6 0] [dict get $row source]
    via [expr {$top_left + 0.25}] [dict get $row source] 1 2
}
hline m2 [column $output_x $output_size 8 0] [expr {$top_right - 0.25}] $output_source_y
via [expr {$top_right - 0.25}] $output_source_y 1 2

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# M1 (a) and M2 (b) in their own n-well, tied to tail. The inputs leave on
# M3 lines at the left of the ring.

set pair_ring_top [expr {$top_bottom - 3.5}]
set pair_x [expr {$channel_left - 2.3 - 3 * [pitch $pair_size]}]
set pair_rows [quad pmos $pair_size $pair_x [expr {$pair_ring_top - 2.9}]]
set pair_left [expr {[column $pair_x $pair_size 6 0] - 1.6}]
set pair_right [expr {[column $pair_x $pair_size 6 6] + 1.6}]
set pair_bottom [expr {[strip_bottom [dict get [lindex $pair_rows 1] y] $pair_size] - 2.1}]
ring hvnsd hvnsc $pair_left $pair_bottom $pair_right $pair_ring_top
well $pair_left $pair_bottom $pair_right $pair_ring_top

set input_x(a) [expr {$pair_left - 1.0}]
set input_x(b) [expr {$pair_left - 2.0}]
foreach row $pair_rows {
    to_track f1 [dict get $row column_a] [dict get $row drain_a]
    to_track f2 [dict get $row column_b] [dict get $row drain_b]
    hline m2 [expr {$pair_left + 0.25}] [column $pair_x $pair_size 6 0] [dict get $row source]
    via [expr {$pair_left + 0.25}] [dict get $row source] 1 2
    via [expr {$pair_right - 0.25}] [dict get $row source] 1 2
    to_track tail [column $pair_x $pair_size 6 6] [dict get $row source]
    foreach side {a b} {
        hline m2 $input_x($side) [lindex [dict get $row span_$side] 0] [dict get $row gate_$side]
        via $input_x($side) [dict get $row gate_$side] 2 3
    }
}
set input_low [expr {[dict get [lindex $pair_rows 1] gate_a] - 0.5}]
set input_high [expr {[dict get [lindex $pair_rows 0] gate_b] + 0.5}]
foreach side {a b} {
    vline m3 $input_x($side) $input_low $input_high 0.3
}

# ----------------------------------------------------------------------------
# Bias PMOS
# ----------------------------------------------------------------------------
# MT, MPB and MPC share one gate line on vbp. Drains leave on M2 below the
# row, sources drop to the ring.

set bias_ring_left [expr {$channel_right + 1.5}]
set bias_top [expr {$pair_ring_top - 1.6}]
set x [expr {$bias_ring_left + 1.6}]
foreach name {tail bias vcn} {
    set size [set ${name}_size]
    set bias_x($name) [expr {$x + [pitch $size] / 2.0}]
    set bias_y($name) [below $bias_top $size]
    mos pmos $size 1 $bias_x($name) $bias_y($name)
    set x [expr {$x + [pitch $size] + 1.24}]
}
set bias_right [expr {$x - 1.24 + 1.6}]
gate_line [column $bias_x(tail) $tail_size 1 0] [column $bias_x(vcn) $vcn_size 1 1] $bias_y(tail) $tail_size
strap [column $bias_x(bias) $bias_size 1 0] $bias_y(bias) $bias_size 1

set y [expr {[strip_bottom $bias_y(tail) $tail_size] - 0.8}]
foreach {name net} {tail tail bias vbp vcn vcn} {
    set size [set ${name}_size]
    set x [column $bias_x($name) $size 1 0]
    stub $x $bias_y($name) $size $y
    to_track $net $x $y
    set y [expr {$y - 0.9}]
}
set bias_bottom [expr {$y + 0.9 - 1.3}]
foreach name {tail bias vcn} {
    set size [set ${name}_size]
    stub [column $bias_x($name) $size 1 1] $bias_y($name) $size [expr {$bias_bottom + 0.25}] 0
}
ring hvnsd hvnsc $bias_ring_left $bias_bottom $bias_right $pair_ring_top
well $bias_ring_left $bias_bottom $bias_right $pair_ring_top

# vdds from the top ring down to this one
set x [expr {($bias_ring_left + $bias_right) / 2.0}]
vline m2 $x [expr {$pair_ring_top - 0.25}] [expr {$top_bottom + 0.25}] 0.2
via $x [expr {$pair_ring_top - 0.25}] 1 2
via $x [expr {$top_bottom + 0.25}] 1 2

# ----------------------------------------------------------------------------
# Folding sinks
# ----------------------------------------------------------------------------
# MN1 (a) and MN2 (b) centred under the channel, in the p-tap ring on vss
# that also holds the cascodes and the vbn units below them.

set sink_ring_top [expr {$pair_bottom - 2.0}]
set sink_x [expr {($channel_left + $channel_right) / 2.0}]
set sink_rows [quad nmos $sink_size $sink_x [expr {$sink_ring_top - 2.9}]]
set sink_left [expr {[column $sink_x $sink_size 6 0] - 1.6}]
set sink_right [expr {[column $sink_x $sink_size 6 6] + 1.6}]
foreach row $sink_rows {
    to_track f1 [dict get $row column_a] [dict get $row drain_a]
    to_track f2 [dict get $row column_b] [dict get $row drain_b]
    foreach side {a b} {
        to_track vbn [lindex [dict get $row span_$side] 0] [dict get $row gate_$side]
    }
    hline m2 [expr {$sink_left + 0.25}] [expr {$sink_right - 0.25}] [dict get $row source]
    via [expr {$sink_left + 0.25}] [dict get $row source] 1 2
    via [expr {$sink_right - 0.25}] [dict get $row source] 1 2
}

# ----------------------------------------------------------------------------
# Cascodes and vbn units
# ----------------------------------------------------------------------------
# MC1 (a) and MC2 (b) as single fingers in the order a b b a, with a dummy
# island on vss at each end. To the right of the channel, MNB1, MNB2 and
# the three MOS units share one diffusion on vbn, then the MNC diode.

set row_top [expr {[dict get [lindex $sink_rows 1] y] - [dict get $sink_size w] / 2.0 - 2.6}]
set line_y0 [expr {$row_top - [dict get $cascode_size w] - 0.9}]
proc line_y {k} { global line_y0; return [expr {$line_y0 - $k * 0.9}] }
set row_bottom [expr {[line_y 3] - 1.3}]
set vss_y [expr {$row_bottom + 0.25}]
set level_a [expr {[gate_y [below $row_top $cascode_size] $cascode_size] + 0.75}]
set level_b [expr {$level_a + 0.8}]

set cascode_y [below $row_top $cascode_size]
set cascode_step [expr {[pitch $cascode_size] + 1.24}]
set x [expr {$channel_left - 2.0 - [pitch $cascode_size] / 2.0 - 5 * $cascode_step}]
set index 0
foreach role {dummy a b b a dummy} {
    mos nmos $cascode_size 1 $x $cascode_y
    set left [column $x $cascode_size 1 0]
    set right [column $x $cascode_size 1 1]
    switch $role {
        dummy {
            strap $left $cascode_y $cascode_size 1
            stub $left $cascode_y $cascode_size $vss_y 0
            stub $right $cascode_y $cascode_size $vss_y 0
        }
        a {
            stub $left $cascode_y $cascode_size [line_y 0]
            to_track f1 $left [line_y 0]
            stub $right $cascode_y $cascode_size [line_y 2]
            to_track g1 $right [line_y 2]
        }
        b {
            stub $left $cascode_y $cascode_size [line_y 1]
            to_track f2 $left [line_y 1]
            stub $right $cascode_y $cascode_size [line_y 3]
            to_track n1 $right [line_y 3]
        }
    }
    if {$index == 1} {
        set gate_first $left
        riser $x $cascode_y $cascode_size $level_b
        to_track vcn $x $level_b
    }
    if {$index == 4} { set gate_last $right }
    set x [expr {$x + $cascode_step}]
    incr index
}
gate_line $gate_first $gate_last $cascode_y $cascode_size

# vbn units: vbp nbs vss out vss out
set unit_x [expr {$channel_right + 2.0 + 2.5 * [pitch $unit_size]}]
set unit_y [below $row_top $unit_size]
mos nmos $unit_size 5 $unit_x $unit_y
gate_line [column $unit_x $unit_size 5 0] [column $unit_x $unit_size 5 5] $unit_y $unit_size
riser [finger $unit_x $unit_size 5 0] $unit_y $unit_size $level_a
to_track vbn [finger $unit_x $unit_size 5 0] $level_a
stub [column $unit_x $unit_size 5 0] $unit_y $unit_size [line_y 0]
to_track vbp [column $unit_x $unit_size 5 0] [line_y 0]
foreach k {3 5} {
    stub [column $unit_x $unit_size 5 $k] $unit_y $unit_size [line_y 1]
}
to_track out [column $unit_x $unit_size 5 5] [line_y 1]
foreach k {2 4} {
    stub [column $unit_x $unit_size 5 $k] $unit_y $unit_size $vss_y 0
}

# MNC: vcn diode
set diode_x [expr {[column $unit_x $unit_size 5 5] + 1.24 + [pitch $diode_size] / 2.0}]
set diode_y [below $row_top $diode_size]
mos nmos $diode_size 1 $diode_x $diode_y
gate_line [column $diode_x $diode_size 1 0] [column $diode_x $diode_size 1 1] $diode_y $diode_size
strap [column $diode_x $diode_size 1 1] $diode_y $diode_size -1
riser $diode_x $diode_y $diode_size $level_b
to_track vcn $diode_x $level_b
stub [column $diode_x $diode_size 1 0] $diode_y $diode_size $vss_y 0

ring hvpsd hvpsc $sink_left $row_bottom $sink_right $sink_ring_top

# ----------------------------------------------------------------------------
# Zero resistor
# ----------------------------------------------------------------------------
# Eight rppd units in series, joined head to head in M1. Both ends are at
# the top: unit 0 to out, level with the MO drain line, unit 7 to nz.

# Unit pitch, head contact and guard ring centre as the generator draws them
set rz_pitch 0.98
set rz_head [expr {[dict get $rz_size l] / 2.0 + 0.28}]
set rz_span [expr {([dict get $rz_size nx] - 1) / 2.0 * $rz_pitch}]
set rz_ring [expr {$rz_span + 0.81}]
set rz_x [expr {$top_right + 0.62 + 2.0 + $rz_ring + 0.15}]
set rz_y [expr {$output_drain_y - $rz_head}]
set cell [magic::gencell_makecell sg13g2::rppd \
    w [dict get $rz_size w] l [dict get $rz_size l] nx [dict get $rz_size nx] \
    bar 0 guard 1 vias 0 doports 0]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $rz_x] [um $rz_y]

proc rz_unit {i} {
    global rz_x rz_pitch rz_size
    return [expr {$rz_x + ($i - ([dict get $rz_size nx] - 1) / 2.0) * $rz_pitch}]
}
for {set i 0} {$i < [dict get $rz_size nx] - 1} {incr i} {
    set y [expr {$i % 2 ? $rz_y + $rz_head : $rz_y - $rz_head}]
    hline m1 [expr {[rz_unit $i] - 0.23}] [expr {[rz_unit [expr {$i + 1}]] + 0.23}] $y 0.145
}
set rz_out [rz_unit 0]
set rz_nz [rz_unit [expr {[dict get $rz_size nx] - 1}]]

# MO drain line on to unit 0, unit 7 up to M4 for the capacitor
via $rz_out $output_drain_y 1 2
hline m2 [column $output_x $output_size 8 1] $rz_out $output_drain_y
via $rz_nz $output_drain_y 1 4

# Guard ring to vss along the upper sink source line
set rz_ring_x [expr {$rz_x - $rz_ring}]
set y [dict get [lindex $sink_rows 0] source]
hline m2 [expr {$sink_right - 0.25}] $rz_ring_x $y
via $rz_ring_x $y 1 2

# Magic leaves EXTBlock out of its GDS, so it is hinted over the units and
# their heads.
set rz_edge [expr {$rz_span + [dict get $rz_size w] / 2.0 + 0.2}]
set rz_block [list [expr {$rz_x - $rz_edge}] [expr {$rz_y - $rz_head - 0.33}] \
    [expr {$rz_x + $rz_edge}] [expr {$rz_y + $rz_head + 0.33}]]

# ----------------------------------------------------------------------------
# Miller capacitor
# ----------------------------------------------------------------------------
# The top plate (n1) leaves on TopMetal1 to a TopVia1 over its track. The
# bottom plate (nz) takes a Metal5 tab at its left edge, fed in Metal4 from
# the resistor end.

set mim_half [expr {[dict get $mim_size w] / 2.0}]
set mim_x [expr {$rz_x + $rz_ring + 0.15 + 2.5 + $mim_half + 0.6}]
set mim_y [expr {$top_ring_top - $mim_half - 0.6}]
set cell [magic::gencell_makecell sg13g2::cap_cmim \
    w [dict get $mim_size w] l [dict get $mim_size l] doports 0]
box values 0 0 0 0
getcell $cell child 0 0 parent [um $mim_x] [um $mim_y]

rect m6 [expr {$track(n1) - 0.85}] [expr {$mim_y - 0.85}] [expr {$mim_x - $mim_half + 1.0}] [expr {$mim_y + 0.85}]
rect via5 [expr {$track(n1) - 0.31}] [expr {$mim_y - 0.31}] [expr {$track(n1) + 0.31}] [expr {$mim_y + 0.31}]
via $track(n1) $mim_y 3 5
set track_high(n1) [expr {max($track_high(n1), $mim_y)}]
set track_low(n1) [expr {min($track_low(n1), $mim_y)}]

set tab_x [expr {$mim_x - $mim_half - 1.6}]
rect m5 [expr {$tab_x - 0.5}] [expr {$output_drain_y - 0.5}] \
    [expr {$mim_x - $mim_half}] [expr {$output_drain_y + 0.5}]
via $tab_x $output_drain_y 4 5
hline m4 $rz_nz $tab_x $output_drain_y 0.2

# Channel tracks, each from its lowest to its highest join
foreach net $track_order {
    vline m3 $track($net) [expr {$track_low($net) - 0.3}] [expr {$track_high($net) + 0.3}] 0.3
}

# ----------------------------------------------------------------------------
# Flatten, mask hints, ports and write
# ----------------------------------------------------------------------------
# The generated devices are flattened so that thick-oxide and implant
# shapes merge across neighbouring devices before the rule check. Hints are
# in internal units of 5 nm.

flatten -nolabels ensor_ota
load ensor_ota

units internal
property MASKHINTS_THKOX [join [lmap value $oxide {expr {round($value * 200)}}]]
property MASKHINTS_EXTBLOCK [join [lmap value $rz_block {expr {round($value * 200)}}]]
units microns

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin vdds m1 $output_x [expr {$top_ring_top - 0.25}]
pin vss  m1 $sink_x [expr {$row_bottom + 0.25}]
pin inp  m3 $input_x(b) [expr {$input_low + 0.3}]
pin inn  m3 $input_x(a) [expr {$input_low + 0.3}]
pin out  m3 $track(out) [expr {$track_low(out) - 0.2}]
pin vbn  m3 $track(vbn) [expr {$track_low(vbn) - 0.2}]

gds write build/gds/ensor_ota.gds
quit -noprompt

} message]} {
    puts stderr "ensor_ota.tcl: $message"
    exit 1
}
