# ----------------------------------------------------------------------------
# measure.tcl : reads tagged results from ngspice output
# ----------------------------------------------------------------------------

namespace eval measure {}

# Results of one ngspice log as a dict with runs (id -> key/value dict) and
# leakage (state id -> watts). Fails on an error line, a failed measurement,
# a garbled result or a log that stops early; messages name the run.
proc measure::parse {text} {
    set runs {}
    set leakage {}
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
    return [dict create runs $runs leakage $leakage]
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
