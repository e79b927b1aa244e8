# ============================================================================
# ensor_startup.tcl  Start-up circuit layout, written to GDS
# ============================================================================

if {[catch {
    drc off
    set kit $env(PDK_ROOT)/ihp-sg13g2

    # ------------------------------------------------------------------------
    # Device sizes (um)
    # ------------------------------------------------------------------------
    # Every MOS cell is one finger. MCL is two fingers of startup_clamp.

    set mos_sizes {
        startup_replica {pmos  1    25}
        startup_switch  {pmos  2    1}
        startup_weak    {pmos  0.5  40}
        startup_diode   {pmos  2    20}
        startup_long    {pmos  0.5  200}
        startup_kick    {pmos  2    4}
        startup_clamp   {nmos  4    1}
        startup_inject  {nmos  2    1}
    }
    set mim_size {w 10 l 10}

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

    # Track extents: net -> {xmin xmax}, widened as terminals are added
    proc reach {net x} {
        global tracks
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] low high
            dict set tracks $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set tracks $net [list $x $x]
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
    device startup_mim sg13g2::cap_cmim_draw sg13g2::cap_cmim_defaults $mim_size

    proc ring {name width height values} {
        load $name
        box values 0 0 0 0
        sg13g2::guard_ring $width $height [dict merge $sg13g2::ruleset $values]
    }

    set psub_ring {plus_diff_type psd plus_contact_type psc sub_type psub}
    set hvpsub_ring {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    set nwell_ring {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell
                    guard_sub_type nwell guard_sub_surround 0.62}

    load ensor_startup

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    # A lower band holds the PMOS row, the NMOS row, the replica bipolars and
    # the coupling MIM on one centre line. MS2, 200 um long, has an upper
    # band of its own. Nets run on horizontal metal3 tracks below and above
    # the lower band, and MS2 drops onto the upper set from above.

    set tracks {}
    set track_pitch 0.9
    set row_y   10.0
    set long_y  21.2
    set row_x   2.0

    set below {vss vb vbn kx}
    set above {vgp det hys kick vdds vst vss_top}

    proc track {net} {
        global row_y below above track_pitch
        if {[lsearch $above $net] >= 0} {
            return [expr {$row_y + 5.2 + [lsearch $above $net] * $track_pitch}]
        }
        if {[lsearch $below $net] < 0} {
            error "no track for $net"
        }
        return [expr {$row_y - 5.0 - [lsearch $below $net] * $track_pitch}]
    }

    proc tap {net x y0} {
        drop $x $y0 [track $net]
        reach $net $x
    }

    # ------------------------------------------------------------------------
    # MOS rows
    # ------------------------------------------------------------------------
    # Each finger is listed with its cell, left terminal, right terminal and
    # gate. The two replica legs MR and MRH come first and side by side.
    # A gate or terminal whose net has a track above is tied upward.

    set pmos_fingers {
        startup_replica vdds det  vgp
        startup_replica det  hys  vgp
        startup_switch  hys  vdds kick
        startup_weak    vdds det  vst
        startup_diode   vdds vst  vst
        startup_kick    vdds kick kick
        startup_kick    vdds vbn  kick
    }
    set nmos_fingers {
        startup_clamp   vdds det  vbn
        startup_clamp   det  vdds vbn
        startup_inject  kick kx   vgp
        startup_inject  kx   vb   det
    }

    proc row {fingers x y} {
        global mos_sizes above
        foreach {cell left right gate} $fingers {
            lassign [dict get $mos_sizes $cell] type w l
            set half_active [expr {$l / 2.0 + 0.34}]
            set cx [expr {$x + $half_active}]
            place $cell $cx $y
            tap $left  [expr {$cx - $l / 2.0 - 0.3}] $y
            tap $right [expr {$cx + $l / 2.0 + 0.3}] $y
            set side [expr {[lsearch $above $gate] >= 0 ? 1 : -1}]
            tap $gate $cx [expr {$y + $side * ($w / 2.0 + 0.22)}]
            set x [expr {$cx + $half_active + 1.2}]
        }
        return [expr {$x - 1.2}]
    }

    set pmos_right [row $pmos_fingers $row_x $row_y]
    set nmos_left  [expr {$pmos_right + 4.5}]
    set nmos_right [row $nmos_fingers $nmos_left $row_y]

    # Wells and their rings: n-well to vdds, substrate to vss. Thick oxide is
    # drawn whole over each ring, because the gaps that the generators leave
    # between short and long fingers are narrower than TGO.f allows.
    set oxide {}

    set ring_w [expr {$pmos_right - $row_x + 2.6}]
    set pmos_mid [expr {($pmos_right + $row_x) / 2.0}]
    ring startup_pmos_ring $ring_w 4.6 $nwell_ring
    load ensor_startup
    place startup_pmos_ring $pmos_mid $row_y
    rect nwell [expr {$row_x - 1.0}] [expr {$row_y - 2.2}] [expr {$pmos_right + 1.0}] [expr {$row_y + 2.2}]
    foreach side {-1 1} {
        set xr [expr {$pmos_mid + $side * $ring_w / 2.0}]
        via via1 $xr [expr {$row_y + 2.3}]
        tap vdds $xr [expr {$row_y + 2.3}]
    }
    lappend oxide [expr {$pmos_mid - $ring_w / 2.0 - 0.45}] [expr {$row_y - 2.75}] \
                  [expr {$pmos_mid + $ring_w / 2.0 + 0.45}] [expr {$row_y + 2.75}]

    set ring_w [expr {$nmos_right - $nmos_left + 2.4}]
    set nmos_mid [expr {($nmos_right + $nmos_left) / 2.0}]
    ring startup_nmos_ring $ring_w 6.6 $hvpsub_ring
    load ensor_startup
    place startup_nmos_ring $nmos_mid $row_y
    foreach side {-1 1} {
        set xr [expr {$nmos_mid + $side * $ring_w / 2.0}]
        via via1 $xr [expr {$row_y - 3.3}]
        tap vss $xr [expr {$row_y - 3.3}]
    }
    lappend oxide [expr {$nmos_mid - $ring_w / 2.0 - 0.45}] [expr {$row_y - 3.75}] \
                  [expr {$nmos_mid + $ring_w / 2.0 + 0.45}] [expr {$row_y + 3.75}]

    # ------------------------------------------------------------------------
    # Replica bipolars
    # ------------------------------------------------------------------------
    # Eight units of the kit's npn13G2 at the pitch of the core's array, in a
    # substrate ring as far out as the core's. Each base goes down to vb and
    # each collector up to det on metal2 beside the unit, and the emitters
    # join on a metal3 line tied to the ring.

    set bjt_dx 6.7
    set bjt_count 8
    set bjt_x [expr {$nmos_right + 1.2 + 4.15 + 2.0}]
    set bjt_y [expr {$row_y - 0.225}]
    set bjt_ring_w [expr {($bjt_count - 1) * $bjt_dx + 8.3}]
    set bjt_mid [expr {$bjt_x + ($bjt_count - 1) * $bjt_dx / 2.0}]

    for {set unit 0} {$unit < $bjt_count} {incr unit} {
        set cx [expr {$bjt_x + $unit * $bjt_dx}]
        place npn13G2 $cx $bjt_y

        # Base strip below, collector strip above
        rect metal1 [expr {$cx + 0.9}] [expr {$bjt_y - 1.26}] [expr {$cx + 2.3}] [expr {$bjt_y - 1.02}]
        via via1 [expr {$cx + 2.15}] [expr {$bjt_y - 1.14}]
        tap vb [expr {$cx + 2.15}] [expr {$bjt_y - 1.14}]
        rect metal1 [expr {$cx + 0.9}] [expr {$bjt_y + 1.01}] [expr {$cx + 3.0}] [expr {$bjt_y + 1.25}]
        via via1 [expr {$cx + 2.85}] [expr {$bjt_y + 1.13}]
        tap det [expr {$cx + 2.85}] [expr {$bjt_y + 1.13}]

        via via2 $cx $bjt_y
    }

    ring startup_bjt_ring $bjt_ring_w 8.71 $psub_ring
    load ensor_startup
    place startup_bjt_ring $bjt_mid $row_y
    set bjt_left [expr {$bjt_mid - $bjt_ring_w / 2.0}]
    set bjt_right [expr {$bjt_mid + $bjt_ring_w / 2.0}]
    hwire metal3 $bjt_y $bjt_left $bjt_right 0.6
    foreach xr [list $bjt_left $bjt_right] {
        stack $xr $bjt_y
        via via1 $xr [expr {$row_y - 4.355}]
        tap vss $xr [expr {$row_y - 4.355}]
    }

    # ------------------------------------------------------------------------
    # Coupling capacitor
    # ------------------------------------------------------------------------
    # The MIM lies over the tracks beyond the bipolars. Its top plate (det)
    # leaves on TopMetal1 to a metal5 island, its bottom plate (vdds) on a
    # metal5 tab, and both go down on metal4 to their tracks.

    set mim_x [expr {$bjt_right + 7.0}]
    set mim_y $row_y
    place startup_mim $mim_x $mim_y

    rect metal6 [expr {$mim_x - 1.3}] $mim_y [expr {$mim_x + 1.3}] [expr {$mim_y + 8.8}]
    via via5 $mim_x [expr {$mim_y + 7.5}] 1.6
    via via4 $mim_x [expr {$mim_y + 7.5}] 0.4
    vwire metal4 $mim_x [expr {[track det] - 0.2}] [expr {$mim_y + 7.7}] 0.6
    via via3 $mim_x [track det]
    reach det $mim_x

    set tab_x [expr {$mim_x - 4.6}]
    rect metal5 [expr {$tab_x - 1.0}] [expr {$mim_y + 5.0}] [expr {$tab_x + 1.0}] [expr {$mim_y + 8.4}]
    via via4 $tab_x [expr {$mim_y + 7.5}] 0.4
    vwire metal4 $tab_x [expr {$mim_y + 7.3}] [expr {[track vdds] + 0.2}] 0.6
    via via3 $tab_x [track vdds]
    reach vdds $tab_x

    # ------------------------------------------------------------------------
    # MS2
    # ------------------------------------------------------------------------
    # Its source (vst) and its drain and gate (vss) drop onto the upper
    # tracks, and so does its n-well ring. The gate leaves at a quarter of
    # its length, clear of the drops below.

    lassign [dict get $mos_sizes startup_long] type w l
    set long_x [expr {$row_x + $l / 2.0 + 0.34}]
    place startup_long $long_x $long_y
    set long_bottom [expr {$long_y - $w / 2.0 - 0.22}]
    tap vst [expr {$long_x - $l / 2.0 - 0.3}] $long_y
    tap vss_top [expr {$long_x + $l / 2.0 + 0.3}] $long_y
    tap vss_top [expr {$long_x - $l / 4.0}] $long_bottom

    set ring_w [expr {$l + 0.68 + 2.6}]
    ring startup_long_ring $ring_w 4.0 $nwell_ring
    load ensor_startup
    place startup_long_ring $long_x $long_y
    rect nwell [expr {$long_x - $ring_w / 2.0 + 0.3}] [expr {$long_y - 1.9}] \
               [expr {$long_x + $ring_w / 2.0 - 0.3}] [expr {$long_y + 1.9}]
    foreach side {-1 1} {
        set xr [expr {$long_x + $side * $ring_w / 2.0}]
        via via1 $xr [expr {$long_y - 2.0}]
        tap vdds $xr [expr {$long_y - 2.0}]
    }
    lappend oxide [expr {$long_x - $ring_w / 2.0 - 0.45}] [expr {$long_y - 2.45}] \
                  [expr {$long_x + $ring_w / 2.0 + 0.45}] [expr {$long_y + 2.45}]

    units internal
    property MASKHINTS_THKOX [join [lmap value $oxide {expr {round($value * 200)}}]]
    units microns

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    # The two vss tracks join on metal4 at the left edge.

    set link_x [expr {$row_x - 2.2}]
    reach vss $link_x
    reach vss_top $link_x
    vwire metal4 $link_x [expr {[track vss] - 0.3}] [expr {[track vss_top] + 0.3}] 0.6
    via via3 $link_x [track vss]
    via via3 $link_x [track vss_top]

    dict for {net extent} $tracks {
        lassign $extent low high
        hwire metal3 [track $net] [expr {$low - 0.75}] [expr {$high + 0.15}]
    }

    # ------------------------------------------------------------------------
    # Ports, and det for the benches' probes
    # ------------------------------------------------------------------------

    foreach net {vdds vss vgp vb vbn det} {
        tag $net metal3 [expr {[lindex [dict get $tracks $net] 0] - 0.5}] [track $net]
    }

    gds write build/gds/ensor_startup.gds
} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
