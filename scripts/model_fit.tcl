# ============================================================================
# model_fit.tcl  Model parameters from block-run data
# ============================================================================

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable tnom      300.15
}

# ----------------------------------------------------------------------------
# Algebra
# ----------------------------------------------------------------------------

proc fit::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g)
                  + $c * ($d * $h - $e * $g)}]
}

# Three equations in three unknowns, by Cramer's rule
proc fit::solve3 {m v} {
    set d [det3 $m]
    set scale 1.0
    foreach row $m { foreach x $row { set scale [expr {max($scale, abs($x))}] } }
    if {abs($d) < 1e-12 * $scale ** 3} {
        error "singular system"
    }
    set result {}
    for {set k 0} {$k < 3} {incr k} {
        set mk {}
        for {set r 0} {$r < 3} {incr r} {
            set row [lindex $m $r]
            lset row $k [lindex $v $r]
            lappend mk $row
        }
        lappend result [expr {double([det3 $mk]) / $d}]
    }
    return $result
}

proc fit::require_numbers {what args} {
    foreach x $args {
        if {![string is double -strict $x] || [string match -nocase *nan* $x]
                || [string match -nocase *inf* $x]} {
            error "$what: '$x' is not a number"
        }
    }
}

# y = c0 + c1 dt + c2 dt^2 through three points, dt from tnom in kelvin
proc fit::quadratic {temps values} {
    variable tnom
    if {[llength $temps] != 3 || [llength $values] != 3} {
        error "a quadratic needs three points"
    }
    require_numbers quadratic {*}$temps {*}$values
    set m {}
    foreach t $temps {
        set dt [expr {$t - $tnom}]
        lappend m [list 1.0 $dt [expr {$dt * $dt}]]
    }
    return [solve3 $m $values]
}

# Relative form: y = y0 (1 + tc1 dt + tc2 dt^2)
proc fit::relative {temps values} {
    lassign [quadratic $temps $values] c0 c1 c2
    if {$c0 == 0} {
        error "zero value at tnom"
    }
    return [list $c0 [expr {$c1 / $c0}] [expr {$c2 / $c0}]]
}

# ----------------------------------------------------------------------------
# Diodes
# ----------------------------------------------------------------------------
# A diode-connected unit at two currents gives its ideality n and its
# saturation current at each temperature. Across three temperatures,
# ln is = ln is0 + xti ln(t / tnom) + (eg q / k)(1 / tnom - 1 / t),
# so the three are exact at the three points.

proc fit::diode {temps current_low volts_low current_high volts_high} {
    variable boltzmann
    variable charge
    variable tnom
    require_numbers diode $current_low $current_high
    if {$current_low <= 0 || $current_high <= $current_low} {
        error "diode currents must be positive and rising"
    }
    set idealities {}
    set rows {}
    set logs {}
    foreach t $temps v1 $volts_low v2 $volts_high {
        require_numbers diode $t $v1 $v2
        set vt [expr {$boltzmann * $t / $charge}]
        set n [expr {($v2 - $v1) / ($vt * log($current_high / $current_low))}]
        if {$n < 0.8 || $n > 2.0} {
            error "ideality $n at $t K is no diode's"
        }
        lappend idealities $n
        lappend logs [expr {log($current_high) - $v2 / ($n * $vt)}]
        lappend rows [list 1.0 [expr {log($t / $tnom)}] \
                          [expr {($charge / $boltzmann) * (1.0 / $tnom - 1.0 / $t)}]]
    }
    lassign [solve3 $rows $logs] log_is xti eg
    lassign [relative $temps $idealities] n0 n1 n2
    return [list is_unit [expr {exp($log_is)}] is_xti $xti is_eg $eg \
                 ideality $n0 ideality_tc1 $n1 ideality_tc2 $n2]
}

# Saturation current and ideality that the model takes at temperature t
proc fit::diode_at {parameters t} {
    variable boltzmann
    variable charge
    variable tnom
    set dt [expr {$t - $tnom}]
    set n [expr {[dict get $parameters ideality] * (1.0 + [dict get $parameters ideality_tc1] * $dt
                  + [dict get $parameters ideality_tc2] * $dt * $dt)}]
    set is [expr {[dict get $parameters is_unit] * ($t / $tnom) ** [dict get $parameters is_xti]
                  * exp([dict get $parameters is_eg] * ($charge / $boltzmann) * (1.0 / $tnom - 1.0 / $t))}]
    return [list $is $n]
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

# Largest absolute difference between two curves at the points of the
# first, the second interpolated. The second must span the first.
proc fit::largest_difference {xs ys model_xs model_ys} {
    if {[llength $xs] < 2 || [llength $model_xs] < 2} {
        error "a curve needs two points or more"
    }
    set worst 0.0
    set at [lindex $xs 0]
    foreach x $xs y $ys {
        set difference [expr {[measure::interpolate $model_xs $model_ys $x] - $y}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set at $x
        }
    }
    return [list $worst $at]
}

# Row of a table nearest to x
proc fit::nearest {xs x} {
    set best 0
    set distance Inf
    set i 0
    foreach value $xs {
        if {abs($value - $x) < $distance} {
            set distance [expr {abs($value - $x)}]
            set best $i
        }
        incr i
    }
    if {$distance > 0.26} {
        error "no point within 0.26 of $x"
    }
    return $best
}
