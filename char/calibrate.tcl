# ----------------------------------------------------------------------------
# calibrate.tcl : characteriser delays against the kit's own tables
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval calibrate {
    variable cells   {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}
    variable indices {1 3 5}
    variable corner  tt_025C_1v80
}

# Median of a list of numbers; the mean of the middle two for an even count.
proc calibrate::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set half [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $half]
    }
    return [expr {([lindex $sorted $half-1] + [lindex $sorted $half]) / 2.0}]
}

# Point of POINTS with the largest KEY; the first of equal ones. WHAT
# names the points in the error for an empty list.
proc calibrate::worst {points {key error} {what "calibration points"}} {
    if {![llength $points]} {
        error "no $what"
    }
    set found [lindex $points 0]
    foreach point $points {
        if {[dict get $point $key] > [dict get $found $key]} {
            set found $point
        }
    }
    return $found
}

# Points comparing MEASURED (as from char::collect, on the grid at INDICES)
# with the kit cell group: dicts of cell, pin, kind, slew, load, ours, kit and
# error (absolute, in percent).
proc calibrate::compare {name measured group output indices} {
    set pin [liberty::pin $group $output]
    set points {}
    foreach arc [dict get $measured arcs] {
        set related [dict get $arc pin]
        set timings [liberty::timings $pin $related]
        if {[llength $timings] != 1} {
            error "$name: the kit has [llength $timings] timing groups from $related, where one is compared"
        }
        foreach kind {cell_rise cell_fall} {
            set table [liberty::table [lindex $timings 0] $kind]
            foreach index $indices row [deck::Count $indices] {
                foreach other $indices column [deck::Count $indices] {
                    if {![dict exists $arc tables $kind $row $column]} {
                        error "$name: no $kind from $related was measured at grid point $index,$other"
                    }
                    set ours [dict get $arc tables $kind $row $column]
                    set kit [lindex [dict get $table values] $index $other]
                    lappend points [dict create cell $name pin $related kind $kind \
                        slew [lindex [dict get $table index_1] $index] \
                        load [lindex [dict get $table index_2] $other] \
                        ours $ours kit $kit error [expr {100.0 * abs($ours - $kit) / abs($kit)}]]
                }
            }
        }
    }
    return $points
}

# Report text: one "key value" line each.
proc calibrate::report {points names corner indices expected} {
    if {[llength $points] != $expected} {
        error "calibration has [llength $points] points where $expected were expected"
    }
    set lines [list "corner $corner" "indices $indices" "points [llength $points]" \
        "median_error_pct [format %.2f [median [lmap point $points {dict get $point error}]]]"]
    foreach name $names {
        set errors {}
        foreach point $points {
            if {[dict get $point cell] eq $name} {
                lappend errors [dict get $point error]
            }
        }
        lappend lines "median_error_pct.$name [format %.2f [median $errors]]"
    }
    set point [worst $points]
    lappend lines "worst_error_pct [format %.2f [dict get $point error]]" \
        "worst_point [dict get $point cell] [dict get $point pin] [dict get $point kind]\
            slew [dict get $point slew] load [dict get $point load]" \
        "worst_ours_ns [format %.5f [dict get $point ours]]" \
        "worst_kit_ns [format %.5f [dict get $point kit]]"
    return "[join $lines \n]\n"
}

# Writes the report to PATH.
proc calibrate::save {path text} {
    if {[catch {
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    } message]} {
        error "calibration report $path cannot be written: $message"
    }
}

proc calibrate::main {argv} {
    variable indices
    variable corner
    lassign [char::arguments $argv [dict create --out [file join $char::root build char calibration.txt] --jobs ""]] \
        options cells
    if {![llength $cells]} {
        set cells $calibrate::cells
    }
    if {[dict get $options --jobs] eq ""} {
        dict set options --jobs [llength $cells]
    }

    set kit [liberty::read [char::kitLiberty $corner] {*}$cells]
    set described [lmap name $cells {char::describeKit $name [liberty::cell $kit $name]}]
    set found [char::characterise $described [list $corner] -indices $indices -parts {arcs} \
        -jobs [dict get $options --jobs]]

    set points {}
    set expected 0
    foreach cell $described {
        set name [dict get $cell name]
        set measured [dict get $found $corner $name measured]
        lappend points {*}[compare $name $measured [liberty::cell $kit $name] [dict get $cell output] $indices]
        set arcs 0
        foreach side [deck::sides [dict get $cell inputs] [dict get $cell function]] {
            incr arcs [dict get $side follows]
        }
        incr expected [expr {$arcs * 2 * [llength $indices] ** 2}]
    }
    set text [report $points $cells $corner $indices $expected]
    save [dict get $options --out] $text
    puts -nonewline $text
}

if {[info exists argv0] && [file tail $argv0] eq "calibrate.tcl"} {
    if {[catch {calibrate::main $argv} message]} {
        puts stderr "calibrate.tcl: $message"
        exit 1
    }
}
