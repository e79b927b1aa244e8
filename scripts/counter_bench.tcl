# ============================================================================
# counter_bench.tcl  Counter RTL around the sensor model, self-checked
# ============================================================================

namespace eval counter_bench {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable deck  [file join $root benches counter_bench.sp]
    variable vddd  1.2
    variable full  4095
    variable first_start 30e-6
    variable bits  {11 10 9 8 7 6 5 4 3 2 1 0}

    # Digital events trail the analog crossings by the bridge delay and the
    # step that finds them, about 1.5 ns, so a pulse this close to a window
    # edge may be sampled on either side of it.
    variable guard 2e-9
}

# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------
# ngspice wrdata with wr_singlescale and wr_vecnames: a header, then time,
# pulse and clock on each line. Only the rising crossings are kept.

proc counter_bench::crossing {t0 v0 t1 v1 level} {
    return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
}

proc counter_bench::read_edges {path level} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set fh [open $path]
    try {
        set names [regexp -all -inline {\S+} [gets $fh]]
        if {[llength $names] != 3 || [string is double -strict [lindex $names 0]]} {
            error "$path has no header of time, pulse and clock"
        }

        set pulses {}
        set clocks {}
        set number 1
        set points 0
        while {[gets $fh line] >= 0} {
            incr number
            if {[string trim $line] eq ""} { continue }
            if {[scan $line " %g %g %g %c" time pulse clock extra] != 3
                    || abs($time) > 1e3 || abs($pulse) > 1e3 || abs($clock) > 1e3} {
                error "$path line $number is not three numbers: '[string trim $line]'"
            }
            if {$points > 0} {
                if {$time < $last_time} {
                    error "$path line $number: time runs backwards"
                }
                if {$last_pulse < $level && $pulse >= $level} {
                    lappend pulses [crossing $last_time $last_pulse $time $pulse $level]
                }
                if {$last_clock < $level && $clock >= $level} {
                    lappend clocks [crossing $last_time $last_clock $time $clock $level]
                }
            } else {
                set first_time $time
            }
            set last_time  $time
            set last_pulse $pulse
            set last_clock $clock
            incr points
        }
    } finally {
        close $fh
    }
    if {$points < 2} {
        error "$path holds fewer than two points"
    }
    return [dict create pulse $pulses clock $clocks first $first_time last $last_time]
}

# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------
# ngspice eprvcd: one-bit wires, a time line before each group of changes.
# Each wire becomes a flat list of time and value.

proc counter_bench::read_events {path} {
    if {![file readable $path]} {
        error "no event file $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh

    set units {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    set scale ""
    set names [dict create]
    set events [dict create]
    set header 1
    set time ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$header} {
            if {[regexp {^\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end$} $line -> size unit]} {
                set scale [expr {$size * [dict get $units $unit]}]
            } elseif {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end$} $line -> id name]} {
                dict set names $id $name
                dict set events $name {}
            } elseif {[regexp {^\$enddefinitions} $line]} {
                set header 0
            }
            continue
        }
        if {$line eq "" || $line in {$dumpvars $end}} {
            continue
        }
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            if {$scale eq ""} {
                error "$path has no timescale"
            }
            set next [expr {$stamp * $scale}]
            if {$time ne "" && $next < $time} {
                error "$path line $number: time runs backwards"
            }
            set time $next
        } elseif {[regexp {^([01xzXZ])(\S+)$} $line -> value id]} {
            if {![dict exists $names $id]} {
                error "$path line $number: no wire '$id'"
            }
            if {$time eq ""} {
                set time 0.0
            }
            dict lappend events [dict get $names $id] $time [string tolower $value]
        } else {
            error "$path line $number is unreadable: '$line'"
        }
    }
    if {$header || [dict size $names] == 0} {
        error "$path has no definitions"
    }
    return $events
}

proc counter_bench::wire {events name} {
    if {![dict exists $events $name]} {
        error "no events for $name"
    }
    return [dict get $events $name]
}

# Value at time t, x before the first event
proc counter_bench::value_at {events name t} {
    set value x
    foreach {time next} [wire $events $name] {
        if {$time > $t} { break }
        set value $next
    }
    return $value
}

# Times at which a wire changes to value, the initial value excluded
proc counter_bench::changes_to {events name value} {
    set times {}
    set previous ""
    foreach {time next} [wire $events $name] {
        if {$previous ne "" && $next eq $value && $previous ne $value} {
            lappend times $time
        }
        set previous $next
    }
    return $times
}

proc counter_bench::first_after {times t} {
    foreach time $times {
        if {$time > $t} { return $time }
    }
    return ""
}

# Outputs at time t; the count is empty where a bit is unknown
proc counter_bench::reading {events t} {
    variable bits
    set count 0
    foreach bit $bits {
        set value [value_at $events d_count$bit $t]
        if {$value ni {0 1}} {
            set count ""
            break
        }
        set count [expr {2 * $count + $value}]
    }
    return [dict create count $count \
                done [value_at $events d_done $t] \
                pass [value_at $events d_pass $t] \
                over [value_at $events d_over $t]]
}

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------
# Start and pulse cross into the clock domain through synchronisers of the
# same depth, so a window of N cycles holds the pulses after the clock edge
# that first sees start and up to the Nth edge after it. done follows two
# edges after the window's last.

# Index of the last edge at or before t, -1 if none
proc counter_bench::edge_index {edges t} {
    set low 0
    set high [expr {[llength $edges] - 1}]
    if {$high < 0 || [lindex $edges 0] > $t} { return -1 }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $edges $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc counter_bench::window {clocks start cycles} {
    variable guard
    set before [edge_index $clocks $start]
    set open [expr {$before + 1}]
    set close [expr {$open + $cycles}]
    if {$close + 3 >= [llength $clocks]} {
        error "the record ends before the window from $start s closes"
    }
    if {($before >= 0 && $start - [lindex $clocks $before] <= $guard)
            || [lindex $clocks $open] - $start <= $guard} {
        error "start at $start s lies within $guard s of a clock edge"
    }
    return [dict create open $open close $close \
                open_time [lindex $clocks $open] close_time [lindex $clocks $close]]
}

# Pulses inside the window: those certainly in it, and those that may be
proc counter_bench::window_count {pulses open_time close_time} {
    variable guard
    set sure 0
    set either 0
    foreach t $pulses {
        if {abs($t - $open_time) <= $guard || abs($t - $close_time) <= $guard} {
            incr either
        } elseif {$t > $open_time && $t < $close_time} {
            incr sure
        }
    }
    return [list $sure [expr {$sure + $either}]]
}

# Failures of a reading against the bench's own count and the limits
proc counter_bench::judge_reading {range reading lim_lo lim_hi} {
    variable full
    lassign $range low high
    dict with reading {}
    set failures {}

    if {$done ne "1"} {
        lappend failures "done is $done"
    }
    if {$count eq ""} {
        lappend failures "count has unknown bits"
        return $failures
    }
    set least [expr {min($low, $full)}]
    set most  [expr {min($high, $full)}]
    if {$count < $least || $count > $most} {
        lappend failures "count $count, bench counted $low to $high"
    }

    # A saturated count may come from exactly full pulses or from more
    set overs {}
    if {$count < $full || $low <= $full} { lappend overs 0 }
    if {$count == $full && $high > $full} { lappend overs 1 }
    set saturated $over
    if {$over ni $overs} {
        lappend failures "over is $over, expected [join $overs { or }]"
        set saturated [lindex $overs 0]
    }

    # pass follows the bench's own saturation where over is wrong
    set expected [expr {$count > 0 && !$saturated && $count >= $lim_lo && $count <= $lim_hi}]
    if {$pass ne $expected} {
        lappend failures "pass is $pass, expected $expected for count $count in $lim_lo to $lim_hi"
    }
    return $failures
}

# Largest fall of the count as the current rises: points are current and
# count pairs in any order. Returns the fall and the current where it ends.
proc counter_bench::fold_back {points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "fold-back needs two or more current and count pairs"
    }
    set pairs {}
    foreach {current count} $points {
        lappend pairs [list $current $count]
    }
    set pairs [lsort -real -index 0 $pairs]
    set worst 0
    set where [lindex $pairs 0 0]
    set highest [lindex $pairs 0 1]
    foreach pair [lrange $pairs 1 end] {
        lassign $pair current count
        if {$highest - $count > $worst} {
            set worst [expr {$highest - $count}]
            set where $current
        }
        set highest [expr {max($highest, $count)}]
    }
    return [list $worst $where]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# A case is one ngspice run. A plain case runs one window. A reset case runs
# a window, then a second one cut short by a reset, then a third once the
# second would have closed. A restart case starts a second window as soon
# as the first is read. Limit cases set their limits around the count of
# their base case.

proc counter_bench::cases {} {
    set defaults {sensor 1 sense 1 sink 0 lim_lo 1 lim_hi 4095 plan plain group ""}
    set table {
        w0_20mhz_sink0     {clock 20e6 win_sel 0 sink 0}
        w1_20mhz_sink20u   {clock 20e6 win_sel 1 sink 20e-6}
        w2_20mhz_sink50u   {clock 20e6 win_sel 2 sink 50e-6}
        w3_20mhz_sink35u   {clock 20e6 win_sel 3 sink 35e-6}
        w0_4mhz_sink50u    {clock 4e6 win_sel 0 sink 50e-6 group holdoff}
        w1_4mhz_sink0      {clock 4e6 win_sel 1 sink 0}
        w2_4mhz_sink20u    {clock 4e6 win_sel 2 sink 20e-6}
        w3_4mhz_over       {clock 4e6 win_sel 3 sink 150e-6 plan restart}

        lim_lo_below       {clock 20e6 win_sel 0 base w0_20mhz_sink0 lo_offset -1}
        lim_lo_above       {clock 20e6 win_sel 0 base w0_20mhz_sink0 lo_offset 1}
        lim_hi_above       {clock 20e6 win_sel 0 base w0_20mhz_sink0 hi_offset 1}
        lim_hi_below       {clock 20e6 win_sel 0 base w0_20mhz_sink0 hi_offset -1}
        lim_both_at        {clock 20e6 win_sel 0 base w0_20mhz_sink0 lo_offset 0 hi_offset 0}

        zero_sensor_off    {clock 20e6 win_sel 0 sensor 0 lim_lo 0}
        zero_mission_mode  {clock 20e6 win_sel 0 sense 0 sink 20e-6 lim_lo 0}
        reset_in_window    {clock 20e6 win_sel 0 sink 20e-6 plan reset}

        holdoff_4mhz_sink90u  {clock 4e6 win_sel 0 sink 90e-6 group holdoff}
        holdoff_4mhz_sink150u {clock 4e6 win_sel 0 sink 150e-6 group holdoff}
        holdoff_4mhz_sink300u {clock 4e6 win_sel 0 sink 300e-6 group holdoff}
        holdoff_4mhz_sink500u {clock 4e6 win_sel 0 sink 500e-6 group holdoff}
        holdoff_20mhz_sink300u {clock 20e6 win_sel 0 sink 300e-6}
    }
    set cases {}
    foreach {name settings} $table {
        lappend cases [dict merge $defaults [dict create name $name] $settings]
    }
    return $cases
}

proc counter_bench::mid_period {t period} {
    return [expr {(ceil($t / $period) + 0.5) * $period}]
}

# Deck parameters and the windows that the run holds
proc counter_bench::schedule {case} {
    variable first_start
    set period [expr {1.0 / [dict get $case clock]}]
    set cycles [expr {1 << (11 + [dict get $case win_sel])}]
    set span [expr {($cycles + 8) * $period}]

    set start1 [mid_period $first_start $period]
    set params [dict create \
        sensor [dict get $case sensor] sense [dict get $case sense] sink [dict get $case sink] \
        clock_f [dict get $case clock] win_sel [dict get $case win_sel] \
        lim_lo [dict get $case lim_lo] lim_hi [dict get $case lim_hi] start1 $start1]

    switch -- [dict get $case plan] {
        plain {
            set windows {full}
            dict set params stop [expr {$start1 + $span + 1e-6}]
        }
        reset {
            set windows {full reset full}
            set start2 [mid_period [expr {$start1 + $span + 2e-6}] $period]
            set reset_at [mid_period [expr {$start2 + 0.5 * $cycles * $period}] $period]
            set reset_for [expr {round(1e-6 / $period) * $period}]
            set start3 [mid_period [expr {$start2 + $span + 2e-6}] $period]
            dict set params start2 $start2
            dict set params start3 $start3
            dict set params reset_at $reset_at
            dict set params reset_for $reset_for
            dict set params stop [expr {$start3 + $span + 1e-6}]
        }
        restart {
            set windows {full restart}
            set start2 [mid_period [expr {$start1 + $span + 2e-6}] $period]
            dict set params start2 $start2
            dict set params stop [expr {$start2 + 8 * $period + 0.5e-6}]
        }
        default {
            error "unknown plan '[dict get $case plan]'"
        }
    }
    return [dict create params $params windows $windows period $period cycles $cycles]
}

# Failures of one run, and the reading of its last full window
proc counter_bench::check_run {case plan edges events} {
    set period [dict get $plan period]
    set cycles [dict get $plan cycles]
    set windows [dict get $plan windows]
    set clocks [dict get $edges clock]
    set pulses [dict get $edges pulse]
    set outputs [list d_done d_pass d_over {*}[lmap bit $counter_bench::bits {string cat d_count $bit}]]

    set starts [changes_to $events d_start 1]
    if {[llength $starts] != [llength $windows]} {
        return [list [list "[llength $starts] starts seen, [llength $windows] driven"] {} {}]
    }

    set failures {}
    set reading {}
    set range {}
    set previous {}
    foreach kind $windows start $starts next [lrange $starts 1 end] {
        set window [window $clocks $start [expr {$kind eq "restart" ? 0 : $cycles}]]
        set open [dict get $window open]
        set close [dict get $window close]

        switch -- $kind {
            full {
                set range [window_count $pulses [dict get $window open_time] [dict get $window close_time]]
                set done [first_after [changes_to $events d_done 1] [dict get $window open_time]]
                if {$done eq ""} {
                    lappend failures "done never rose after the start at $start s"
                    set reading {}
                    continue
                }
                set edge [expr {[edge_index $clocks $done] - $open}]
                if {$edge != $cycles + 2} {
                    lappend failures "done rose on edge $edge of the window, expected [expr {$cycles + 2}]"
                }
                set reading [reading $events [expr {$done + 0.5 * $period}]]
                lappend failures {*}[judge_reading $range $reading \
                    [dict get $case lim_lo] [dict get $case lim_hi]]
            }
            reset {
                set asserted [first_after [changes_to $events d_reset_n 0] $start]
                set released [first_after [changes_to $events d_reset_n 1] $start]
                if {$asserted eq "" || $released eq "" || $asserted > [dict get $window close_time]} {
                    lappend failures "no reset inside the window from $start s"
                    continue
                }
                set held [reading $events [expr {0.5 * ($asserted + $released)}]]
                if {[dict values $held] ne {0 0 0 0}} {
                    lappend failures "outputs during reset: [join [dict values $held] { }] for count done pass over"
                }
                # Nothing may rise between the reset and the next window's own done
                set until [expr {$next eq "" ? Inf : [lindex $clocks [expr {[dict get [window $clocks $next $cycles] close] + 1}]]}]
                foreach output $outputs {
                    set rise [first_after [changes_to $events $output 1] $asserted]
                    if {$rise ne "" && $rise < $until} {
                        lappend failures "$output rose at $rise s, after the reset and before the next window closed"
                    }
                }
            }
            restart {
                set held [reading $events [expr {[dict get $window open_time] + 0.5 * $period}]]
                set cleared [reading $events [expr {[lindex $clocks [expr {$open + 3}]] + 0.5 * $period}]]
                if {$previous ne "" && [dict get $held over] ne [dict get $previous over]} {
                    lappend failures "over fell to [dict get $held over] before the next start was seen"
                }
                if {[dict get $held done] ne "1"} {
                    lappend failures "done fell before the next start was seen"
                }
                foreach output {done pass over} {
                    if {[dict get $cleared $output] ne "0"} {
                        lappend failures "$output is [dict get $cleared $output] three edges after the next start"
                    }
                }
            }
        }
        if {$kind eq "full"} {
            set previous $reading
        }
    }
    return [list $failures $reading $range]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc counter_bench::write_deck {template params path} {
    variable root
    set text [string map [list {$ROOT} $root] $template]
    dict for {name value} $params {
        set line [format ".param %-9s = %.12g" $name $value]
        if {![regsub -line "^\\.param\\s+$name\\s*=.*\$" $text $line text]} {
            error "the deck has no parameter $name"
        }
    }
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc counter_bench::simulate {template case folder} {
    variable vddd
    set plan [schedule $case]
    file mkdir $folder
    foreach name {run.sp run.log counter_bench.dat counter_bench.vcd} {
        file delete -force [file join $folder $name]
    }
    write_deck $template [dict get $plan params] [file join $folder run.sp]

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here

    set log [file join $folder run.log]
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {$status || [regexp -line -nocase {^\s*error\M|aborted} $text]} {
        error "[dict get $case name]: ngspice failed, see $log"
    }

    set waveform [file join $folder counter_bench.dat]
    set edges [read_edges $waveform [expr {0.5 * $vddd}]]
    set events [read_events [file join $folder counter_bench.vcd]]
    set result [check_run $case $plan $edges $events]

    # The longest waveforms run to tens of MB, so only a missed case keeps its own
    if {[llength [lindex $result 0]] == 0} {
        file delete $waveform
    }
    return $result
}

proc counter_bench::describe {case reading range} {
    set text [format "%-4s MHz, win_sel %s, sink %3.0f uA" \
        [expr {[dict get $case clock] / 1e6}] [dict get $case win_sel] [expr {1e6 * [dict get $case sink]}]]
    if {![dict get $case sensor]} {
        append text ", sensor supply off"
    }
    if {![dict get $case sense]} {
        append text ", mission mode"
    }
    if {[dict get $case lim_lo] != 1 || [dict get $case lim_hi] != 4095} {
        append text ", limits [dict get $case lim_lo] to [dict get $case lim_hi]"
    }
    if {[dict size $reading] > 0} {
        dict with reading {}
        append text ", count $count (bench [join $range { to }]), done $done pass $pass over $over"
    }
    return $text
}

# Hold-off group: the count follows the current up to the cap and never
# falls back by more than the one count that a window's phase gives
proc counter_bench::holdoff_group {results} {
    set points {}
    set pulses {}
    set peak 0.0
    set problems {}
    dict for {name result} $results {
        set case [dict get $result case]
        if {[dict get $case group] ne "holdoff"} { continue }
        set reading [dict get $result reading]
        if {![dict exists $reading count] || ![string is integer -strict [dict get $reading count]]} {
            lappend problems "no count from $name"
            continue
        }
        set sink [dict get $case sink]
        set sure [lindex [dict get $result range] 0]
        set window [expr {(1 << (11 + [dict get $case win_sel])) / [dict get $case clock]}]
        lappend points $sink [dict get $reading count]
        lappend pulses $sink $sure
        set peak [expr {max($peak, $sure / $window)}]
    }
    if {[llength $problems] == 0} {
        lassign [fold_back $points] fall where
        if {$fall > 1} {
            lassign [fold_back $pulses] pulse_fall
            lappend problems [format "the count falls by %d at a sink of %.0f uA, and the pulses by %d" \
                $fall [expr {1e6 * $where}] $pulse_fall]
        }
    }
    set verdict [expr {[llength $problems] ? "miss" : "pass"}]
    puts [format "%-4s  %-24s counts %s at sinks of %s uA, highest rate %.3f MHz" \
        $verdict holdoff_no_fold_back \
        [join [lmap {sink count} $points {set count}] { }] \
        [join [lmap {sink count} $points {expr {round(1e6 * $sink)}}] { }] [expr {1e-6 * $peak}]]
    foreach problem $problems {
        puts "      holdoff_no_fold_back: $problem"
    }
    return [llength $problems]
}

proc counter_bench::main {argv} {
    variable root
    variable deck

    foreach path {build/cosim/ensor_counter.so build/model/ensor.osdi} {
        if {![file exists [file join $root $path]]} {
            error "no $path, run make cosim model"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build counter_bench]
    }
    set fh [open $deck]
    set template [read $fh]
    close $fh

    set results [dict create]
    set failures 0
    set began [clock milliseconds]
    foreach case [cases] {
        set name [dict get $case name]
        set problems {}

        # Limits either side of the base count
        if {[dict exists $case base]} {
            set base [dict get $results [dict get $case base] reading]
            if {![dict exists $base count] || ![string is integer -strict [dict get $base count]]} {
                lappend problems "no count from [dict get $case base] to set the limits around"
            } else {
                set count [dict get $base count]
                if {[dict exists $case lo_offset]} {
                    dict set case lim_lo [expr {$count + [dict get $case lo_offset]}]
                }
                if {[dict exists $case hi_offset]} {
                    dict set case lim_hi [expr {$count + [dict get $case hi_offset]}]
                }
                dict set case base_count $count
            }
        }

        set reading {}
        set range {}
        if {[llength $problems] == 0} {
            set started [clock milliseconds]
            lassign [simulate $template $case [file join $folder $name]] problems reading range
            set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
            if {[dict exists $case base_count] && [dict exists $reading count]
                    && [dict get $reading count] ne [dict get $case base_count]} {
                lappend problems "count [dict get $reading count] moved from [dict get $case base_count], so the limits miss their places"
            }
        } else {
            set seconds 0.0
        }
        dict set results $name [dict create case $case reading $reading range $range]

        set verdict [expr {[llength $problems] ? "miss" : "pass"}]
        incr failures [llength $problems]
        puts [format "%-4s  %-24s %s  (%.1f s)" $verdict $name [describe $case $reading $range] $seconds]
        foreach problem $problems {
            puts "      $name: $problem"
        }
        flush stdout
    }

    incr failures [holdoff_group $results]

    puts [format "run time %.0f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
    puts "failures = $failures"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {counter_bench::main $argv} message]} {
        puts stderr "counter_bench: $message"
        exit 1
    }
}
