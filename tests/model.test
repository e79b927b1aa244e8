# ============================================================================
# model.test  Known answers and bad inputs for the model's fits
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here .. scripts model_fit.tcl]
source [file join $here .. scripts model.tcl]

set scratch [makeDirectory model_scratch]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Diode data from a known law: is0 = 1e-17 A, xti = 3, eg = 1.1 V and an
# ideality of 1.02 (1 + 1e-4 dt), the same law as fit::diode_at
proc diode_volts {t current} {
    set parameters {is_unit 1e-17 is_xti 3.0 is_eg 1.1 ideality 1.02
                    ideality_tc1 1e-4 ideality_tc2 0.0}
    lassign [fit::diode_at $parameters $t] is n
    return [expr {$n * $fit::boltzmann * $t / $fit::charge * log($current / $is)}]
}

# ----------------------------------------------------------------------------
# Algebra
# ----------------------------------------------------------------------------

test solve3-known {2x + y = 5, x + 3y + z = 10, y + 4z = 11 gives 13/9, 19/9, 20/9} -body {
    lmap x [fit::solve3 {{2 1 0} {1 3 1} {0 1 4}} {5 10 11}] {format %.9f $x}
} -result {1.444444444 2.111111111 2.222222222}

test solve3-singular {two equal rows fail} -body {
    fit::solve3 {{1 2 3} {1 2 3} {0 1 1}} {1 1 1}
} -returnCodes error -result {singular system}

test quadratic-known {y = 2 - 0.5 dt + 3e-3 dt^2 back from three points} -body {
    set temps {233.15 315.65 398.15}
    set values [lmap t $temps {
        set dt [expr {$t - 300.15}]
        expr {2.0 - 0.5 * $dt + 3e-3 * $dt * $dt}
    }]
    lassign [fit::quadratic $temps $values] c0 c1 c2
    list [near $c0 2.0 1e-9] [near $c1 -0.5 1e-9] [near $c2 3e-3 1e-12]
} -result {1 1 1}

test relative-sign {a value falling 0.2 per 82.5 K: 0.93758 at tnom, tc1 -2.5856e-3} -body {
    lassign [fit::relative {233.15 315.65 398.15} {1.1 0.9 0.7}] y0 tc1 tc2
    list [near $y0 0.937576 1e-6] [near $tc1 -2.58565e-3 1e-8] [near $tc2 0 1e-12]
} -result {1 1 1}

test quadratic-garbled {a value that is no number fails} -body {
    fit::quadratic {233.15 315.65 398.15} {1.0 nan 2.0}
} -returnCodes error -match glob -result {*not a number}

test quadratic-short {two points are too few} -body {
    fit::quadratic {233.15 315.65} {1.0 2.0}
} -returnCodes error -result {a quadratic needs three points}

# ----------------------------------------------------------------------------
# Diodes
# ----------------------------------------------------------------------------

test diode-known {the known law comes back from three temperatures} -body {
    set temps {233.15 315.65 398.15}
    set low  [lmap t $temps {diode_volts $t 16e-9}]
    set high [lmap t $temps {diode_volts $t 128e-9}]
    set fitted [fit::diode $temps 16e-9 $low 128e-9 $high]
    list [near [expr {[dict get $fitted is_unit] / 1e-17}] 1.0 1e-6] \
         [near [dict get $fitted is_xti] 3.0 1e-6] \
         [near [dict get $fitted is_eg] 1.1 1e-7] \
         [near [dict get $fitted ideality] 1.02 1e-9] \
         [near [dict get $fitted ideality_tc1] 1e-4 1e-10]
} -result {1 1 1 1 1}

test diode-between {the fitted law holds between the fit temperatures} -body {
    set temps {233.15 315.65 398.15}
    set low  [lmap t $temps {diode_volts $t 16e-9}]
    set high [lmap t $temps {diode_volts $t 128e-9}]
    set fitted [fit::diode $temps 16e-9 $low 128e-9 $high]
    lassign [fit::diode_at $fitted 358.15] is n
    set vt [expr {$fit::boltzmann * 358.15 / $fit::charge}]
    near [expr {$n * $vt * log(1e-6 / $is)}] [diode_volts 358.15 1e-6] 1e-9
} -result 1

test diode-swapped {currents swapped give a negative ideality, which fails} -body {
    set temps {233.15 315.65 398.15}
    set low  [lmap t $temps {diode_volts $t 128e-9}]
    set high [lmap t $temps {diode_volts $t 16e-9}]
    fit::diode $temps 16e-9 $low 128e-9 $high
} -returnCodes error -match glob -result {ideality * is no diode's}

test diode-halved {a factor of 2 in the current ratio is seen} -body {
    set temps {233.15 315.65 398.15}
    set low  [lmap t $temps {diode_volts $t 16e-9}]
    set high [lmap t $temps {diode_volts $t 128e-9}]
    set fitted [fit::diode $temps 16e-9 $low 64e-9 $high]
    expr {[dict get $fitted ideality] > 1.3}
} -result 1

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

test difference-known {a 1 mV step at 50 C is the largest difference} -body {
    set xs {-40 0 50 125}
    lassign [fit::largest_difference $xs {0.6 0.6 0.6 0.6} $xs {0.6 0.6 0.601 0.6}] worst at
    list [format %.6f $worst] $at
} -result {0.001000 50}

test difference-both-orders {the larger magnitude wins, first or last, either sign} -body {
    set xs {-40 0 125}
    lassign [fit::largest_difference $xs {0 0 0} $xs {-2e-3 0 1e-3}] first
    lassign [fit::largest_difference $xs {0 0 0} $xs {1e-3 0 -2e-3}] last
    list [format %.4f $first] [format %.4f $last]
} -result {-0.0020 -0.0020}

test difference-span {a model curve short of the reference fails} -body {
    fit::largest_difference {-40 0 125} {0 0 0} {0 125} {0 0}
} -returnCodes error -match glob -result {*outside the data*}

test nearest-known {the row at 42.5 C is found among half degrees} -body {
    fit::nearest {-40 -39.5 42 42.5 43 125} 42.5
} -result 3

test nearest-missing {no row near the temperature fails} -body {
    fit::nearest {-40 0 125} 42.5
} -returnCodes error -match glob -result {no point within*}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

test deck-param {a parameter given replaces the deck's own line} -body {
    set path [file join $scratch deck.sp]
    set fh [open $path w]
    puts $fh "* title\n.include spice/ensor.spice\n.param copy = 1.6u\n.end"
    close $fh
    set body [model::deck_body $path {copy 0.24e-6}]
    list [string match "*.param copy = 0.24e-6*" $body] [string match "*1.6u*" $body] \
         [string match "*spice/ensor.spice*" $body] [string match "*title*" $body]
} -result {1 0 0 0}

test deck-param-missing {a parameter the deck lacks fails} -body {
    model::deck_body [file join $scratch deck.sp] {sink 1u}
} -returnCodes error -match glob -result {*has no .param sink}

cleanupTests
