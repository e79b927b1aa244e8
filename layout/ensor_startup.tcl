# ============================================================================
# ensor_startup.tcl  Start-up circuit layout, written to GDS
# ============================================================================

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

proc hline {layer x1 x2 y {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.15}} {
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

# Metal3 tracks: net -> height, and the span that their joins reach
proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# Metal1 at (x, y) down or up to the track of net, through metal2
proc tie {net x y} {
    global track
    via $x $y 1 2
    vline m2 $x $y $track($net)
    via $x $track($net) 2 3
    reach $net $x
}

# Metal1 at x on the track of net itself
proc stack {net x} {
    global track
    via $x $track($net) 1 3
    reach $net $x
}

# hv MOS from the kit's generator, its active area centred at (x, y), gate
# contacts on top
proc mos {type size nf x y} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type \
        w [dict get $size w] l [dict get $size l] nf $nf guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um [expr {$y + 0.095}]]
}

proc pitch {size} { return [expr {[dict get $size l] + 0.38}] }

# Source or drain column k of a device centred at x
proc column {x size nf k} {
    return [expr {$x + ($k - $nf / 2.0) * [pitch $size]}]
}

proc finger {x size nf k} {
    return [expr {[column $x $size $nf $k] + [pitch $size] / 2.0}]
}

# Gate contact line and the ends of the source and drain strips, as the
# generator draws them about the centre of the active area
proc gate_y {y size} { return [expr {$y + [dict get $size w] / 2.0 + 0.22}] }
proc strip_top {y size} { return [expr {$y + [dict get $size w] / 2.0 - 0.07}] }
proc strip_bottom {y size} { return [expr {$y - [dict get $size w] / 2.0 + 0.07}] }
proc active_right {x size nf} { return [expr {[column $x $size $nf $nf] + 0.15}] }

# Centre of a device whose active area starts at x
proc right_of {x size nf} { return [expr {$x + $nf / 2.0 * [pitch $size] + 0.15}] }

# M1 joining the gate contacts of fingers first to last
proc gate_line {x y size nf first last} {
    rect m1 [expr {[column $x $size $nf $first] + 0.21}] [expr {[gate_y $y $size] - 0.08}] \
        [expr {[column $x $size $nf [expr {$last + 1}]] - 0.21}] [expr {[gate_y $y $size] + 0.08}]
}

# M1 from column k to the gate of the finger on side -1 (left) or 1 (right)
proc strap {x y size nf k side} {
    set xk [column $x $size $nf $k]
    rect m1 [expr {$xk - 0.13 * $side}] [expr {[strip_top $y $size] - 0.3}] \
        [expr {$xk + 0.6 * $side}] [expr {[gate_y $y $size] + 0.08}]
}

# Tap rows of 0.5 um diffusion with contacts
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

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc draw {kit} {
    global track span

    # ------------------------------------------------------------------------
    # Device sizes (um)
    # ------------------------------------------------------------------------

    set reference_size {w 0.5 l 20}    ;# MS1, MS3
    set long_size      {w 0.5 l 200}   ;# MS2
    set kick_size      {w 2   l 4}     ;# MKD, MKV
    set nmos_size      {w 2   l 1}     ;# MCL, MKN, MKB

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    # One row from left to right: the replica QR in its own substrate ring
    # at the block edge, the NMOS devices in a second ring, then the n-well
    # with MS2 along its top and the two PMOS pairs below it. Nets cross the
    # row on horizontal metal3 tracks.

    gds readonly true
    gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

    cellname rename (UNNAMED) startup_draft
    load startup_draft

    set nmos_y 2.5
    set pmos_y 3.12
    set long_y 5.77

    # The det track keeps to the free band between the PMOS pairs and MS2,
    # clear of the MS2 gate and of vbn, because its load delays the release
    array set track {
        vdds  1.0
        kick  1.9
        vb    3.1
        det   4.5
        vss   6.6
        vbn   7.4
    }

    # Ring about QR as far out as around the core's array
    set qr_ring   {0 0 8.8 9.21}
    set qr_x      4.4
    set qr_y      4.38
    set qr_pin_x  5.8

    set nmos_ring   {9.8 0.3 17.94 6.9}
    set well_left   19.22
    set well_bottom 0.62

    # ------------------------------------------------------------------------
    # Replica ring and pins
    # ------------------------------------------------------------------------
    # QR itself is placed after the flatten. Its base and collector strips
    # are carried past the emitter pad to the vb and det tracks, and the
    # emitter pad rises to the vss track.

    ring psd psc {*}$qr_ring
    foreach {net offset} {vb -1.14 det 1.13} {
        set y [expr {$qr_y + $offset}]
        rect m1 [expr {$qr_x + 0.9}] [expr {$y - 0.12}] [expr {$qr_pin_x + 0.2}] [expr {$y + 0.12}]
        vline m1 $qr_pin_x $y $track($net) 0.2
        stack $net $qr_pin_x
    }
    via $qr_x $qr_y 2 3
    vline m3 $qr_x $qr_y $track(vss) 0.2
    stack vss [expr {[lindex $qr_ring 0] + 0.25}]
    stack vss [expr {[lindex $qr_ring 2] - 0.25}]

    # ------------------------------------------------------------------------
    # NMOS devices
    # ------------------------------------------------------------------------
    # MKB alone, MCL and MKN sharing their vdds drain

    set mkb_x [right_of [expr {[lindex $nmos_ring 0] + 1.3}] $nmos_size 1]
    set clamp_x [right_of [expr {[active_right $mkb_x $nmos_size 1] + 0.8}] $nmos_size 2]
    set nmos_gate [gate_y $nmos_y $nmos_size]
    mos nmos $nmos_size 1 $mkb_x $nmos_y
    mos nmos $nmos_size 2 $clamp_x $nmos_y
    gate_line $mkb_x $nmos_y $nmos_size 1 0 0
    gate_line $clamp_x $nmos_y $nmos_size 2 0 0
    gate_line $clamp_x $nmos_y $nmos_size 2 1 1

    stack kick [column $mkb_x $nmos_size 1 0]
    stack vb [column $mkb_x $nmos_size 1 1]
    tie det $mkb_x $nmos_gate
    tie det [column $clamp_x $nmos_size 2 0] $nmos_y
    tie vdds [column $clamp_x $nmos_size 2 1] [expr {[strip_bottom $nmos_y $nmos_size] + 0.25}]
    tie vbn [column $clamp_x $nmos_size 2 2] $nmos_y
    tie vbn [finger $clamp_x $nmos_size 2 0] $nmos_gate
    tie det [finger $clamp_x $nmos_size 2 1] $nmos_gate

    ring hvpsd hvpsc {*}$nmos_ring
    stack vss [expr {[lindex $nmos_ring 0] + 0.25}]
    stack vss [expr {[lindex $nmos_ring 2] - 0.25}]

    # ------------------------------------------------------------------------
    # PMOS devices
    # ------------------------------------------------------------------------
    # MS1 and MS3 share their vdds source, as do MKD and MKV, so that each
    # pair is mirrored about its source. MS2 lies above them with its source
    # over the MS1 diode.

    set reference_x [right_of [expr {$well_left + 1.5}] $reference_size 2]
    set kick_x [right_of [expr {[active_right $reference_x $reference_size 2] + 1.2}] $kick_size 2]
    set vst_x [column $reference_x $reference_size 2 0]
    set long_x [expr {$vst_x + [pitch $long_size] / 2.0}]
    mos pmos $reference_size 2 $reference_x $pmos_y
    mos pmos $kick_size 2 $kick_x $pmos_y
    mos pmos $long_size 1 $long_x $long_y

    # vst, MS1 diode up to the MS2 source
    gate_line $reference_x $pmos_y $reference_size 2 0 1
    strap $reference_x $pmos_y $reference_size 2 0 1
    vline m1 $vst_x [strip_bottom $pmos_y $reference_size] [strip_top $long_y $long_size] 0.13

    # kick, MKD diode and MKV gate
    gate_line $kick_x $pmos_y $kick_size 2 0 1
    strap $kick_x $pmos_y $kick_size 2 0 1
    tie kick [column $kick_x $kick_size 2 0] $pmos_y

    # Copies onto det and vbn
    tie det [column $reference_x $reference_size 2 2] $pmos_y
    tie vbn [column $kick_x $kick_size 2 2] $pmos_y

    # MS2 gate and drain on vss, taken from the left end of its gate line
    gate_line $long_x $long_y $long_size 1 0 0
    strap $long_x $long_y $long_size 1 1 -1
    tie vss [expr {$vst_x + 1.2}] [gate_y $long_y $long_size]

    # Ring and well, sources down to the ring
    set well_right [expr {[active_right $long_x $long_size 1] + 1.5}]
    set well_top [expr {[gate_y $long_y $long_size] + 1.58}]
    ring hvnsd hvnsc $well_left $well_bottom $well_right $well_top
    rect nwell [expr {$well_left - 0.62}] [expr {$well_bottom - 0.62}] \
        [expr {$well_right + 0.62}] [expr {$well_top + 0.62}]
    foreach {x size} [list $reference_x $reference_size $kick_x $kick_size] {
        vline m1 $x [expr {$well_bottom + 0.25}] [strip_top $pmos_y $size] 0.13
    }
    stack vdds [expr {$well_left + 0.25}]

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------

    foreach net [array names span] {
        lassign $span($net) low high
        hline m3 [expr {$low - 0.2}] [expr {$high + 0.2}] $track($net)
    }

    # ------------------------------------------------------------------------
    # Flatten, replica, ports and write
    # ------------------------------------------------------------------------
    # The generated devices are flattened so that thick-oxide and implant
    # shapes merge across neighbouring devices. The kit's npn13G2 is placed
    # only afterwards, because flattening would turn its read-only layout
    # into Magic's own.

    flatten -nolabels ensor_startup
    load ensor_startup
    box values [um $qr_x] [um $qr_y] [um $qr_x] [um $qr_y]
    getcell npn13G2 child 0 0

    # Thick oxide is drawn whole from the NMOS ring to the n-well ring,
    # because the generators leave gaps that TGO.e and TGO.f refuse
    set oxide [list [expr {[lindex $nmos_ring 0] - 0.3}] [expr {[lindex $nmos_ring 1] - 0.3}] \
        [expr {$well_right + 0.3}] [expr {$well_top + 0.3}]]
    units internal
    property MASKHINTS_THKOX [join [lmap value $oxide {expr {round($value * 200)}}]]
    units microns

    pin vss  m3 [lindex $span(vss) 0] $track(vss)
    pin vb   m3 [lindex $span(vb) 0] $track(vb)
    pin vbn  m3 [lindex $span(vbn) 1] $track(vbn)
    pin vdds m3 [lindex $span(vdds) 1] $track(vdds)

    gds write build/gds/ensor_startup.gds
}

# Magic exits 0 whatever a script does, so any error ends it with status 1
drc off
if {[catch {draw $env(PDK_ROOT)/ihp-sg13g2} message]} {
    puts stderr "ensor_startup.tcl: $message"
    exit 1
}
quit -noprompt
