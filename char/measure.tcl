# ----------------------------------------------------------------------------
# measure.tcl : reads tagged results from ngspice output
# ----------------------------------------------------------------------------

namespace eval measure {}

# Results of one ngspice log as a dict with runs (id -> key/value dict) and
# leakage (state id -> watts), and steps (id -> list of key/value dicts)
# where a search printed any. Fails on an error line, a failed measurement,
# a garbled result or a log that stops early; messages name the run.
proc measure::parse {text} {
    set runs {}
    set leakage {}
    set steps {}
    set where "before the first run"
    set read 0
    set started 0
    set done 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {^@@ spiceinit$} $line]} {
            set read 1
        } elseif {[regexp {^@@ start$} $line]} {
            set started 1
        } elseif {[regexp {^@@ run (\d+)$} $line -> id]} {
            set where "run $id"
        } elseif {[regexp {^@@ state (\d+)$} $line -> id]} {
            set where "leakage state $id"
        } elseif {[regexp {^@@ done$} $line]} {
            set done 1
        } elseif {[regexp {^@@ result (\d+)((?: \S+ \S+)*)$} $line -> id pairs]} {
            if {$where ne "run $id"} {
                error "$where: result line of run $id out of place: $line"
            }
            dict set runs $id [Pairs $where $pairs $line]
        } elseif {[regexp {^@@ step (\d+)((?: \S+ \S+)+)$} $line -> id pairs]} {
            if {$where ne "run $id"} {
                error "$where: step line of run $id out of place: $line"
            }
            dict lappend steps $id [Pairs $where $pairs $line]
        } elseif {[regexp {^@@ leakage (\d+) power (\S+)$} $line -> id watts]} {
            if {![string is double -strict $watts]} {
                error "$where: leakage is no number: $line"
            }
            dict set leakage $id $watts
        } elseif {[string match "@@*" $line]} {
            error "$where: garbled result line $number: $line"
        } elseif {[regexp -nocase {\m(error|failed|aborted|too small|singular|fatal)\M} $line]} {
            error "$where: ngspice says: [string trim $line]"
        }
    }
    if {!$read} {
        error "ngspice did not read the .spiceinit beside the deck (no @@ spiceinit line)"
    }
    if {!$started} {
        error "ngspice stopped before its control block (no @@ start line)"
    }
    if {!$done} {
        error "ngspice stopped before the end of the deck, at $where"
    }
    set results [dict create runs $runs leakage $leakage]
    if {[dict size $steps]} {
        dict set results steps $steps
    }
    return $results
}

proc measure::Pairs {where pairs line} {
    set values {}
    foreach {key value} $pairs {
        if {![string is double -strict $value]} {
            error "$where: $key is no number in: $line"
        }
        dict set values $key $value
    }
    return $values
}

# Checks that every run in COUNT has KEYS and every leakage state is there.
# DESCRIBE is a command prefix that turns a run id into words for messages.
proc measure::complete {results count keys states describe} {
    for {set id 0} {$id < $count} {incr id} {
        if {![dict exists $results runs $id]} {
            error "no measurement came back for [{*}$describe $id]"
        }
        foreach key [lindex $keys $id] {
            if {![dict exists $results runs $id $key]} {
                error "no $key came back for [{*}$describe $id]"
            }
        }
    }
    for {set id 0} {$id < $states} {incr id} {
        if {![dict exists $results leakage $id]} {
            error "no leakage came back for input state $id"
        }
    }
}

# Whether a final output level completed its swing: past 80% of vdd for a
# rising output, under 20% for a falling one.
proc measure::settled {final vdd rises} {
    if {$rises} {
        return [expr {$final >= 0.8 * $vdd}]
    }
    return [expr {$final <= 0.2 * $vdd}]
}

# ---------------------------------------------------------------------------
# Latch searches
# ---------------------------------------------------------------------------

# Whether a latch output at FINAL volts ended within 30% of LEVEL's rail,
# and whether PEAK, its furthest excursion from the old level, stayed short
# of half way. These are the sign-off's criteria for a stored and an
# undisturbed value.
proc measure::ends {final vdd level} {
    if {$level} {
        return [expr {$final > 0.7 * $vdd}]
    }
    return [expr {$final < 0.3 * $vdd}]
}

proc measure::stays {final peak vdd level} {
    if {![ends $final $vdd $level]} {
        return 0
    }
    if {$level} {
        return [expr {$peak > 0.5 * $vdd}]
    }
    return [expr {$peak < 0.5 * $vdd}]
}

# Next run of a search from STEPS at position AT, checked to be at WANTED
# (a gap or width in seconds) and to hold KEYS. The deck prints six
# digits.
proc measure::Next {steps at wanted keys label} {
    if {$at >= [llength $steps]} {
        error "$label: the search stopped after $at runs"
    }
    set step [lindex $steps $at]
    foreach key $keys {
        if {![dict exists $step $key]} {
            error "$label: run [expr {$at + 1}] of the search has no $key"
        }
    }
    set value [dict get $step [lindex $keys 0]]
    if {abs($value - $wanted) > max(1e-5 * abs($wanted), 1e-16)} {
        error "$label: run [expr {$at + 1}] of the search is at [format %.6g $value], not at [format %.6g $wanted]"
    }
    return $step
}

# Setup and hold of one capture search from its runs (dicts of gap, final
# and peak), in seconds, replayed as the deck bisects: the capture bracket
# COUNT times, then the keeping bracket until it is no wider than the
# capture bracket, at most COUNT times. BRACKET is {low high resolution}
# and OLD the level that the latch held. Setup is the least gap that
# captured and hold the negated greatest gap that kept, and each must have
# a tested failure within the resolution.
proc measure::capture {steps bracket count vdd old label} {
    lassign $bracket low high resolution
    set keep $low
    set lose $high
    set at 0
    for {set turn 0} {$turn < $count} {incr turn} {
        set gap [expr {($low + $high) / 2.0}]
        set step [Next $steps $at $gap {gap final peak} $label]
        incr at
        set final [dict get $step final]
        if {[ends $final $vdd [expr {1 - $old}]]} {
            set high $gap
            set lose [expr {min($lose, $gap)}]
        } else {
            set low $gap
            if {[stays $final [dict get $step peak] $vdd $old]} {
                set keep [expr {max($keep, $gap)}]
            } else {
                set lose [expr {min($lose, $gap)}]
            }
        }
    }
    for {set turn 0} {$turn < $count && $lose - $keep > $resolution * 1.001} {incr turn} {
        set gap [expr {($keep + $lose) / 2.0}]
        set step [Next $steps $at $gap {gap final peak} $label]
        incr at
        if {[stays [dict get $step final] [dict get $step peak] $vdd $old]} {
            set keep $gap
        } else {
            set lose $gap
        }
    }
    if {$at < [llength $steps]} {
        error "$label: the search printed [llength $steps] runs, more than the $at it takes"
    }

    lassign $bracket first last
    if {$high == $last} {
        error "$label: no run captured the new level, so the bracket holds no setup"
    }
    if {$low == $first} {
        error "$label: every run captured the new level, so the bracket holds no setup"
    }
    if {$keep == $first} {
        error "$label: no run kept the old level, so the bracket holds no hold"
    }
    if {$lose - $keep > $resolution * 1.001} {
        error [format "%s: the hold is still %.3g ps wide after %d runs" $label [expr {($lose - $keep) * 1e12}] $at]
    }
    return [dict create setup $high hold [expr {-$keep}] resolution $resolution runs $at]
}

# Least pulse width of one pulse search from its runs (dicts of width,
# loaded and cleared), in seconds. The first run is at the bracket's low
# end and ends the search if it passes; the rest bisect the bracket COUNT
# times. A width passes when the output ends within 30% of 1 after the
# first pulse and of 0 after the second.
proc measure::pulse {steps bracket count vdd label} {
    lassign $bracket low high resolution
    set step [Next $steps 0 $low {width loaded cleared} $label]
    set passes [expr {[ends [dict get $step loaded] $vdd 1] && [ends [dict get $step cleared] $vdd 0]}]
    set at 1
    if {!$passes} {
        for {set turn 0} {$turn < $count} {incr turn} {
            set width [expr {($low + $high) / 2.0}]
            set step [Next $steps $at $width {width loaded cleared} $label]
            incr at
            if {[ends [dict get $step loaded] $vdd 1] && [ends [dict get $step cleared] $vdd 0]} {
                set high $width
            } else {
                set low $width
            }
        }
        if {$high == [lindex $bracket 1]} {
            error "$label: no pulse width loaded both levels, so the bracket holds no least width"
        }
    } else {
        set high $low
    }
    if {$at < [llength $steps]} {
        error "$label: the search printed [llength $steps] runs, more than the $at it takes"
    }
    return [dict create width $high resolution $resolution runs $at]
}
