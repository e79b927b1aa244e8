# ============================================================================
# datasheet.test  Known answers and bad inputs for scripts/datasheet.tcl
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts datasheet.tcl]

proc case {name} {
    return [file join $::cases $name]
}

test span-known {tt 7.5, ss 18.25 and ff 3 give 3, 7.5 and 18.25} -body {
    set values [datasheet::read_values [case datasheet_values.csv]]
    datasheet::span [dict get $values tc]
} -result {3.0 7.5 18.25}

test span-both-orders {the largest and smallest are found wherever they stand} -body {
    list [datasheet::span {{tt 1.0 V} {ss 9.0 V} {ff -2.0 V}}] \
         [datasheet::span {{ff -2.0 V} {ss 9.0 V} {tt 1.0 V}}]
} -result {{-2.0 1.0 9.0} {-2.0 1.0 9.0}}

test span-median {the typical value is the median of the tt samples} -body {
    set values [datasheet::read_values [case datasheet_values.csv]]
    datasheet::span [dict get $values count]
} -result {2.0 3.0 14.5}

test read-quoted {a quoted place with a comma is one field} -body {
    set values [datasheet::read_values [case datasheet_values.csv]]
    lindex [dict get $values spread] 0 1
} -result 0.0136

test table-row {the table holds the row's unit, limit and source} -body {
    set datasheet::rows {tc "Temperature coefficient" "box" "60 max" extracted}
    set text [datasheet::table [datasheet::read_values [case datasheet_values.csv]] "test run"]
    list [string match "*- 3.000\n*- 7.500\n*- 18.25\n*- ppm/C\n*- 60 max\n*- extracted*" $text] \
         [string match "*from test run*" $text]
} -result {1 1}

test table-missing-row {a row without values fails} -body {
    set datasheet::rows {model "Model" "" "1 max" model}
    datasheet::table [datasheet::read_values [case datasheet_values.csv]] "test run"
} -returnCodes error -result {no values of row model}

test read-garbled {a value that is no number fails} -body {
    datasheet::read_values [case datasheet_garbled.csv]
} -returnCodes error -match glob -result {*'seven' is not a number}

test read-no-header {a file without the values header fails} -body {
    datasheet::read_values [case datasheet_no_header.csv]
} -returnCodes error -match glob -result {*has no values header}

test read-missing {a missing file fails} -body {
    datasheet::read_values [case no_such_values.csv]
} -returnCodes error -match glob -result {no values file*}



test figures-known {a bench log's figures are read by name} -body {
    set figures [datasheet::read_figures [case datasheet_model.log]]
    list [dict get $figures error_mv] [dict get $figures count_high_diff_pct] [dict size $figures]
} -result {0.6400 -0.148 7}

test figures-garbled {a figure that is no number fails} -body {
    datasheet::read_figures [case datasheet_model_garbled.log]
} -returnCodes error -match glob -result {*error_at_c is 'hot', not a number}

test figures-missing-name {a figure the log lacks fails} -body {
    set figures [datasheet::read_figures [case datasheet_model.log]]
    datasheet::require $figures {error_mv route_violations} model.log
} -returnCodes error -result {model.log printed no route_violations}
cleanupTests
