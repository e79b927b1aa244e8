# ============================================================================
# ensor_core.tcl  Banba core layout, bipolar array to MIM
# ============================================================================

if {[catch {
    drc off
    set kit $env(PDK_ROOT)/ihp-sg13g2

    # ------------------------------------------------------------------------
    # Device sizes (um)
    # ------------------------------------------------------------------------
    # Every MOS cell is one finger: two each for MPA, MPB, MCA and MCB, four
    # each for MPR and MCR. The resistor row holds 154 units and two dummies
    # at each end.

    set mos_sizes {
        core_leg    {pmos  4    10}
        core_legn   {pmos  3.2  10}
        core_cas    {pmos  4    2}
        core_casn   {pmos  3.2  2}
        core_diode  {pmos  1    40}
        core_bias   {nmos  2    4}
    }
    set unit_size  {w 1 l 34.5}
    set unit_pitch 1.48
    set unit_count 158
    set mim_size   {w 44 l 44 nx 2}

    # ------------------------------------------------------------------------
    # Drawing helpers, coordinates in um
    # ------------------------------------------------------------------------

    proc um {value} {
        return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
                   [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    proc hwire {layer y x1 x2 {width 0.4}} {
        set half [expr {$width / 2.0}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    proc vwire {layer x y1 y2 {width 0.3}} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    proc via {type x y {size 0.3}} {
        set half [expr {$size / 2.0}]
        rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # Metal1 to metal3, with enough metal2 for its minimum area
    proc stack {x y} {
        via via1 $x $y
        via via2 $x $y
        via metal2 $x $y 0.4
    }

    # Metal2 drop from a terminal at (x, y0) to a metal3 track at y1
    proc drop {x y0 y1} {
        vwire metal2 $x $y0 [expr {$y1 + ($y1 > $y0 ? 0.15 : -0.15)}]
        via via2 $x $y1
    }

    proc place {cell x y} {
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $cell child 0 0
    }

    proc tag {net layer x y} {
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }

    # Track extents: net -> {xmin xmax y}, widened as terminals are added
    proc reach {name x y} {
        global tracks
        if {[dict exists $tracks $name]} {
            lassign [dict get $tracks $name] low high
            dict set tracks $name [list [expr {min($low, $x)}] [expr {max($high, $x)}] $y]
        } else {
            dict set tracks $name [list $x $x $y]
        }
    }

    # ------------------------------------------------------------------------
    # Device cells
    # ------------------------------------------------------------------------
    # Each generator draws at the origin of its own cell. The npn13G2 is the
    # kit's drawn cell, because Magic's npn layout fails the deck.

    gds readonly true
    gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

    proc device {name draw defaults values} {
        load $name
        $draw [dict merge [$defaults] $values]
    }

    dict for {name size} $mos_sizes {
        lassign $size type w l
        device $name sg13g2::sg13_hv_${type}_draw sg13g2::sg13_hv_${type}_defaults \
            [list w $w l $l nf 1 guard 0]
    }

    device core_res sg13g2::rppd_draw sg13g2::rppd_defaults \
        [dict merge $unit_size [list nx $unit_count bar 0 guard 1]]

    # Magic leaves EXTBlock out of its GDS, so it is given as a mask hint over
    # the poly heads of every unit, in internal units of 5 nm.
    set half_span [expr {($unit_count - 1) * $unit_pitch / 2.0 + 0.7}]
    units internal
    property MASKHINTS_EXTBLOCK [format "%d %d %d %d" \
        [expr {round(-$half_span * 200)}] [expr {round(-17.86 * 200)}] \
        [expr {round($half_span * 200)}] [expr {round(17.86 * 200)}]]
    units microns

    device core_mim sg13g2::cap_cmim_draw sg13g2::cap_cmim_defaults $mim_size

    proc ring {name width height values} {
        load $name
        box values 0 0 0 0
        sg13g2::guard_ring $width $height [dict merge $sg13g2::ruleset $values]
    }

    set psub_ring {plus_diff_type psd plus_contact_type psc sub_type psub}
    set hvpsub_ring {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    set nwell_ring {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell
                    guard_sub_type nwell guard_sub_surround 0.62}

    load ensor_core

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    # Every band runs its nets on horizontal metal3 tracks, and the tracks end
    # on metal4 lines of a bus at the left edge.

    set bus {vss 1.0 va 3.0 vb 5.0 ve 7.0 vref 9.0}
    set tracks {}
    set track_pitch 0.9

    set res_x  130.5
    set res_y  30.0
    set bjt_x  20.0
    set bjt_y  60.0
    set mim_x  130.0
    set mim_y  87.0
    set mos_x  16.0
    set mos_y  130.0

    # ------------------------------------------------------------------------
    # Resistors
    # ------------------------------------------------------------------------
    # Each letter gives one unit its resistor: 1 for R1 (6 units), a and b
    # for R2A and R2B (47 each), 3 and 4 for the two R3 strings (27 each) and
    # d for a dummy. R1 is symmetric about the centre of the row. R2A and R2B
    # alternate and mirror each other, and so do the two R3 strings. Their
    # centroids differ by 0.02 and 0.04 unit pitch.

    set pattern "dd"
    append pattern "a3bb4ab3a4ba13b4ab3ab4ab3ab4a3ba4ba3ba1"
    append pattern "4a3ba4ba3b4ab3ab4ab4ab4ab13a4b3ab4ab3a"
    append pattern "b4ab3ab4a3b41ab3ab3ab3ab4ab3a4ba3ba4b3"
    append pattern "1ba4ba3ba4b3ab4ab3ab4ab3a41ba3b4ab3aa4b"
    append pattern "dd"
    if {[string length $pattern] != $unit_count} {
        error "resistor pattern has [string length $pattern] units, not $unit_count"
    }

    place core_res $res_x $res_y

    set head 17.49
    set top_tracks    {j1 j2a j2b j3 j4 vss}
    set bottom_tracks {j1 j2a j2b j3 j4 vss va vb ve vref}

    proc unit_x {i} {
        global res_x unit_pitch unit_count
        return [expr {$res_x + ($i - ($unit_count - 1) / 2.0) * $unit_pitch}]
    }

    proc res_track {side name} {
        global res_y top_tracks bottom_tracks track_pitch
        if {$side eq "top"} {
            return [expr {$res_y + 19.5 + [lsearch $top_tracks $name] * $track_pitch}]
        }
        return [expr {$res_y - 19.5 - [lsearch $bottom_tracks $name] * $track_pitch}]
    }

    # One head of unit i to a track on its side. Joins are drawn as separate
    # segments, terminals widen a net track.
    proc res_tap {i side name} {
        global res_y head
        set y0 [expr {$side eq "top" ? $res_y + $head : $res_y - $head}]
        set y1 [res_track $side $name]
        set x [unit_x $i]
        drop $x $y0 $y1
        if {![string match j* $name]} {
            reach res_$side.$name $x $y1
        }
        return $x
    }

    foreach {letter first last} {1 va ve  a va vss  b vb vss  3 vref vss  4 vref vss} {
        set units {}
        for {set i 0} {$i < $unit_count} {incr i} {
            if {[string index $pattern $i] eq $letter} { lappend units $i }
        }

        # Serpentine: joins alternate top and bottom from the first unit
        res_tap [lindex $units 0] bottom $first
        for {set k 0} {$k < [llength $units] - 1} {incr k} {
            set side [expr {$k % 2 ? "bottom" : "top"}]
            set join [expr {[string is digit $letter] ? "j$letter" : "j2$letter"}]
            set x1 [res_tap [lindex $units $k] $side $join]
            set x2 [res_tap [lindex $units $k+1] $side $join]
            hwire metal3 [res_track $side $join] $x1 $x2
        }
        set side [expr {[llength $units] % 2 ? "top" : "bottom"}]
        res_tap [lindex $units end] $side $last
    }

    # Dummies and the guard ring on vss
    foreach i [list 0 1 [expr {$unit_count - 2}] [expr {$unit_count - 1}]] {
        res_tap $i top vss
        res_tap $i bottom vss
    }
    set ring_left [expr {[unit_x 0] - 1.06}]
    vwire metal1 $ring_left [expr {$res_y - 18.24}] [res_track bottom vss]
    stack $ring_left [res_track bottom vss]
    reach res_bottom.vss $ring_left [res_track bottom vss]

    # ------------------------------------------------------------------------
    # Bipolar array
    # ------------------------------------------------------------------------
    # 9 x 8 units of the kit's npn13G2. Q1 takes the eight places below, which
    # are point-symmetric about the array centre. Each column carries a vb and
    # a ve line on metal2, and each row an emitter line to vss on metal3.

    set q1_places {1,1 5,1 3,3 7,3 1,4 5,4 3,6 7,6}
    set bjt_dx 6.7
    set bjt_dy 7.11
    set bjt_right [expr {$bjt_x + 8 * $bjt_dx + 3.2}]
    set vb_bus [expr {$bjt_y + 7 * $bjt_dy + 5.3}]
    set ve_bus [expr {$bjt_y - 4.85}]

    for {set column 0} {$column < 9} {incr column} {
        set cx [expr {$bjt_x + $column * $bjt_dx}]
        vwire metal2 [expr {$cx + 2.15}] [expr {$bjt_y - 3.3}] [expr {$vb_bus + 0.2}]
        vwire metal2 [expr {$cx + 2.85}] [expr {$ve_bus - 0.2}] [expr {$bjt_y + 7 * $bjt_dy + 3.7}]
        via via2 [expr {$cx + 2.15}] $vb_bus
        via via2 [expr {$cx + 2.85}] $ve_bus

        for {set row 0} {$row < 8} {incr row} {
            set cy [expr {$bjt_y + $row * $bjt_dy}]
            place npn13G2 $cx $cy

            # Base and collector joined, then to the column line
            rect metal1 [expr {$cx + 0.9}] [expr {$cy - 1.26}] [expr {$cx + 1.55}] [expr {$cy - 1.02}]
            rect metal1 [expr {$cx + 0.9}] [expr {$cy + 1.01}] [expr {$cx + 1.55}] [expr {$cy + 1.25}]
            rect metal1 [expr {$cx + 1.25}] [expr {$cy - 1.26}] [expr {$cx + 1.55}] [expr {$cy + 1.25}]
            set line [expr {"$column,$row" in $q1_places ? 2.15 : 2.85}]
            hwire metal1 $cy [expr {$cx + 1.25}] [expr {$cx + $line + 0.15}] 0.3
            via via1 [expr {$cx + $line}] $cy

            via via2 $cx $cy
        }
    }

    # Emitter rows, tied together and to the p+ ring at the left
    ring core_bjt_ring 61.9 58.48 $psub_ring
    load ensor_core
    place core_bjt_ring [expr {$bjt_x + 26.8}] [expr {$bjt_y + 25.11}]
    for {set row 0} {$row < 8} {incr row} {
        set cy [expr {$bjt_y + $row * $bjt_dy}]
        hwire metal3 $cy [expr {[dict get $bus vss] - 0.3}] $bjt_right 0.6
        stack [expr {$bjt_x - 4.15}] $cy
        via via3 [dict get $bus vss] $cy
    }
    hwire metal3 $vb_bus [expr {[dict get $bus vb] - 0.3}] [expr {$bjt_x + 8 * $bjt_dx + 2.3}]
    hwire metal3 $ve_bus [expr {[dict get $bus ve] - 0.3}] [expr {$bjt_x + 8 * $bjt_dx + 3.0}]
    via via3 [dict get $bus vb] $vb_bus
    via via3 [dict get $bus ve] $ve_bus

    # ------------------------------------------------------------------------
    # Output capacitor
    # ------------------------------------------------------------------------
    # Two 44 x 44 um MIM units. Top plates (vref) join on TopMetal1 above the
    # units, bottom plates (vss) on metal5 between them.

    place core_mim $mim_x $mim_y
    rect metal5 [expr {$mim_x - 0.5}] [expr {$mim_y - 20}] [expr {$mim_x + 0.5}] [expr {$mim_y + 20}]
    rect metal6 [expr {$mim_x - 24}] [expr {$mim_y + 20}] [expr {$mim_x - 21}] [expr {$mim_y + 27}]
    rect metal6 [expr {$mim_x + 21}] [expr {$mim_y + 20}] [expr {$mim_x + 24}] [expr {$mim_y + 27}]
    rect metal6 [expr {$mim_x - 24}] [expr {$mim_y + 24}] [expr {$mim_x + 24}] [expr {$mim_y + 27}]
    via via5 $mim_x [expr {$mim_y + 25.5}] 1.6
    via via4 $mim_x [expr {$mim_y + 25.5}] 0.4
    set mim_vref_y [expr {$mim_y + 25.5}]

    rect metal5 [expr {$mim_x - 24}] [expr {$mim_y - 25}] [expr {$mim_x - 22}] [expr {$mim_y - 22.5}]
    via via4 [expr {$mim_x - 23}] [expr {$mim_y - 24}] 0.4
    vwire metal4 [expr {$mim_x - 23}] [expr {$mim_y - 24.2}] [expr {[res_track top vss] - 0.2}] 0.6
    via via3 [expr {$mim_x - 23}] [res_track top vss]
    reach res_top.vss [expr {$mim_x - 23}] [res_track top vss]

    # ------------------------------------------------------------------------
    # Legs, cascodes and bias
    # ------------------------------------------------------------------------
    # One row, common centroid about its middle with a dummy at each end. Each
    # finger is listed with its cell, left terminal, right terminal and gate.
    # An MPR finger sits outside each MPB finger, as the dummy does beside
    # MPA, so that every MPA and MPB finger has a long finger on one side and
    # its own cascode on the other.

    set fingers {
        core_leg   vdds vdds vdds
        core_leg   vdds da   vgp
        core_cas   da   va   vcp
        core_leg   vdds dr   vgp
        core_leg   vdds db   vgp
        core_cas   db   vb   vcp
        core_leg   vdds dr   vgp
        core_cas   dr   vref vcp
        core_cas   dr   vref vcp
        core_legn  vdds dn   vgp
        core_casn  dn   vbn  vcp
        core_cas   vref dr   vcp
        core_cas   vref dr   vcp
        core_leg   dr   vdds vgp
        core_cas   vb   db   vcp
        core_leg   db   vdds vgp
        core_leg   dr   vdds vgp
        core_cas   va   da   vcp
        core_leg   da   vdds vgp
        core_leg   vdds vdds vdds
        core_diode vdds vcp  vcp
        gap        {}   {}   {}
        core_bias  vss  vbn  vbn
        core_bias  vss  ncs  vbn
        core_bias  ncs  vcp  vbn
    }

    set mos_top    {vcp vgp vdds}
    set mos_bottom {da db dr dn ncs vbn vref vb va vss}

    proc mos_track {name} {
        global mos_y mos_top mos_bottom track_pitch
        if {[lsearch $mos_top $name] >= 0} {
            return [expr {$mos_y + 4.2 + [lsearch $mos_top $name] * $track_pitch}]
        }
        return [expr {$mos_y - 4.2 - [lsearch $mos_bottom $name] * $track_pitch}]
    }

    proc mos_tap {name x y0} {
        set y1 [mos_track $name]
        drop $x $y0 $y1
        reach mos.$name $x $y1
    }

    set x $mos_x
    set pmos_right 0
    foreach {cell left right gate} $fingers {
        if {$cell eq "gap"} {
            set pmos_right $x
            set x [expr {$x + 4.0}]
            set nmos_left $x
            continue
        }
        lassign [dict get $mos_sizes $cell] type w l
        set half_active [expr {$l / 2.0 + 0.34}]
        set cx [expr {$x + $half_active}]
        place $cell $cx $mos_y

        mos_tap $left  [expr {$cx - $l / 2.0 - 0.3}] $mos_y
        mos_tap $right [expr {$cx + $l / 2.0 + 0.3}] $mos_y
        set gate_y [expr {$w / 2.0 + 0.22}]
        if {[lsearch $mos_top $gate] >= 0} {
            mos_tap $gate $cx [expr {$mos_y + $gate_y}]
        } else {
            mos_tap $gate $cx [expr {$mos_y - $gate_y}]
        }
        set x [expr {$cx + $half_active + 1.2}]
    }
    set nmos_right [expr {$x - 1.2}]

    # Wells and their rings: n-well to vdds, substrate to vss. Thick oxide is
    # drawn whole over each ring, because the gaps that the generators leave
    # between short and long fingers are narrower than TGO.f allows.
    set ring_w [expr {$pmos_right - $mos_x + 1.4}]
    ring core_pmos_ring $ring_w 6.6 $nwell_ring
    load ensor_core
    set pmos_mid [expr {($pmos_right + $mos_x - 1.2) / 2.0}]
    place core_pmos_ring $pmos_mid $mos_y
    rect nwell [expr {$mos_x - 1.0}] [expr {$mos_y - 3.2}] [expr {$pmos_right - 0.2}] [expr {$mos_y + 3.2}]
    foreach side {-1 1} {
        set xr [expr {$pmos_mid + $side * $ring_w / 2.0}]
        via via1 $xr [expr {$mos_y + 3.3}]
        mos_tap vdds $xr [expr {$mos_y + 3.3}]
    }
    lappend oxide [expr {$pmos_mid - $ring_w / 2.0 - 0.45}] [expr {$mos_y - 3.75}] \
                  [expr {$pmos_mid + $ring_w / 2.0 + 0.45}] [expr {$mos_y + 3.75}]

    set ring_w [expr {$nmos_right - $nmos_left + 2.4}]
    ring core_nmos_ring $ring_w 4.6 $hvpsub_ring
    load ensor_core
    set nmos_mid [expr {($nmos_right + $nmos_left) / 2.0}]
    place core_nmos_ring $nmos_mid $mos_y
    foreach side {-1 1} {
        set xr [expr {$nmos_mid + $side * $ring_w / 2.0}]
        via via1 $xr [expr {$mos_y - 2.3}]
        mos_tap vss $xr [expr {$mos_y - 2.3}]
    }
    lappend oxide [expr {$nmos_mid - $ring_w / 2.0 - 0.45}] [expr {$mos_y - 2.75}] \
                  [expr {$nmos_mid + $ring_w / 2.0 + 0.45}] [expr {$mos_y + 2.75}]
    units internal
    property MASKHINTS_THKOX [join [lmap value $oxide {expr {round($value * 200)}}]]
    units microns

    # The MIM top plate rises to the vref track
    set y1 [mos_track vref]
    vwire metal4 $mim_x [expr {$mim_vref_y - 0.2}] [expr {$y1 + 0.2}] 0.6
    via via3 $mim_x $y1
    reach mos.vref $mim_x $y1

    # ------------------------------------------------------------------------
    # Tracks and bus
    # ------------------------------------------------------------------------

    set bus_span {}
    dict for {name extent} $tracks {
        lassign $extent low high y
        set net [lindex [split $name .] end]
        if {[dict exists $bus $net]} {
            set low [expr {[dict get $bus $net] - 0.3}]
            via via3 [dict get $bus $net] $y
            dict lappend bus_span $net $y
        }
        hwire metal3 $y [expr {$low - 0.15}] [expr {$high + 0.15}]
    }
    foreach {net y} [list vss $bjt_y vss [expr {$bjt_y + 7 * $bjt_dy}] vb $vb_bus ve $ve_bus] {
        dict lappend bus_span $net $y
    }
    dict for {net ys} $bus_span {
        set x [dict get $bus $net]
        vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}] 1.0
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    foreach net {vss va vb vref} {
        tag $net metal4 [dict get $bus $net] [lindex [dict get $bus_span $net] 0]
    }
    foreach net {vdds vgp vbn} {
        tag $net metal3 [lindex [dict get $tracks mos.$net] 0] [mos_track $net]
    }

    gds write build/gds/ensor_core.gds
} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
