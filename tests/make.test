# ============================================================================
# make.test  Build order of the default and sim targets on a clean tree
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# ----------------------------------------------------------------------------
# Clean tree
# ----------------------------------------------------------------------------
# The tracked files alone, copied as they stand in the work tree, so that
# nothing already built can satisfy a prerequisite.

proc clean_tree {} {
    global root
    set tree [makeDirectory make_clean_tree]
    file delete -force $tree
    file mkdir $tree
    set files [split [string trim [exec git -C $root ls-files]] \n]
    if {[llength $files] == 0} {
        error "git lists no files in $root"
    }
    foreach path $files {
        set source [file join $root $path]
        if {![file exists $source]} { continue }
        file mkdir [file dirname [file join $tree $path]]
        file copy -force $source [file join $tree $path]
    }
    return $tree
}

# Commands that make -n prints for a target, one a line
proc dry_run {tree target} {
    set lines [split [exec make -C $tree -n --no-print-directory $target 2>@1] \n]
    return [lmap line $lines {string trim $line}]
}

# Index of the first line that matches, or -1
proc first_match {lines pattern} {
    set index 0
    foreach line $lines {
        if {[regexp -- $pattern $line]} { return $index }
        incr index
    }
    return -1
}

# What must be built before the first signoff sim: every netlist, the
# counter library, the model, every drawn block's GDS and every companion
proc missing_before_sim {tree target} {
    set lines [dry_run $tree $target]
    set sim [first_match $lines {^signoff sim }]
    if {$sim < 0} {
        return [list "make -n $target runs no signoff sim"]
    }
    set before [lrange $lines 0 [expr {$sim - 1}]]

    set needed {}
    foreach path [glob -directory [file join $tree xschem] *.sch] {
        set cell [file rootname [file tail $path]]
        lappend needed "netlist of $cell" "^tclsh scripts/netlist\\.tcl $cell\$"
    }
    foreach path [glob -directory [file join $tree layout] *.tcl] {
        set cell [file rootname [file tail $path]]
        lappend needed "layout of $cell" "^magic .* layout/$cell\\.tcl"
    }
    foreach line [dry_run $tree companions] {
        if {[regexp {^signoff extract (\S+) (\S+)$} $line -> config cell]} {
            lappend needed "companion $cell" "^signoff extract [string map {. \\.} $config] $cell\$"
        }
    }
    lappend needed "counter library" {^tclsh scripts/cosim\.tcl$}
    lappend needed "model" {^openvaf model/ensor\.va }

    set missing {}
    foreach {what pattern} $needed {
        if {[first_match $before $pattern] < 0} {
            lappend missing $what
        }
    }
    return $missing
}

set tree [clean_tree]

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

test make-all {make builds every input of signoff before its sim} -body {
    missing_before_sim $tree all
} -result {}

test make-sim {make sim builds every input of signoff before its sim} -body {
    missing_before_sim $tree sim
} -result {}

test make-companions-listed {the companions target extracts at least one block} -body {
    llength [lsearch -all -regexp [dry_run $tree companions] {^signoff extract }]
} -match regexp -result {^[1-9][0-9]*$}

# A target that runs no sim at all must fail the check, not pass it
test make-no-sim {a target without a sim is reported} -body {
    missing_before_sim $tree netlists
} -result {{make -n netlists runs no signoff sim}}

cleanupTests
