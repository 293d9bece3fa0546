# ----------------------------------------------------------------------------
# calibrate.test : kit calibration statistics and report
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char calibrate.tcl]
set work [file join $root build char tests calibrate]
file delete -force $work
file mkdir $work

set kit [liberty::read [char::kitLiberty tt_025C_1v80] sky130_fd_sc_hd__nand2_1]
set nand2 [liberty::cell $kit sky130_fd_sc_hd__nand2_1]

proc point {cell error} {
    return [dict create cell $cell pin A kind cell_rise slew 0.1 load 0.01 ours 1 kit 1 error $error]
}

# Measured figures that are the kit's own tables times SCALE at indices 1, 3, 5.
proc scaled {scale} {
    global nand2
    set arcs {}
    foreach related {A B} side {{B 1} {A 1}} {
        set timing [lindex [liberty::timings [liberty::pin $nand2 Y] $related] 0]
        set tables {}
        foreach kind {cell_rise cell_fall} {
            set values [dict get [liberty::table $timing $kind] values]
            foreach index {1 3 5} row {0 1 2} {
                foreach other {1 3 5} column {0 1 2} {
                    dict set tables $kind $row $column [expr {$scale * [lindex $values $index $other]}]
                }
            }
        }
        lappend arcs [dict create pin $related side $side sense negative_unate tables $tables]
    }
    return [dict create arcs $arcs]
}

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

test median-odd "median of an odd count, in either order" -body {
    list [calibrate::median {1 9 4}] [calibrate::median {9 4 1}]
} -result {4 4}

test median-even "median of an even count is the mean of the middle two" -body {
    list [calibrate::median {8 2 4 6}] [calibrate::median {2 4 6 8}]
} -result {5.0 5.0}

test median-none "median of no values fails" -body {
    calibrate::median {}
} -returnCodes error -result "median of no values"

test worst-last "the worst point wins when it comes last" -body {
    dict get [calibrate::worst [list [point c1 2.0] [point c2 7.5]]] cell
} -result c2

test worst-first "the worst point wins when it comes first" -body {
    dict get [calibrate::worst [list [point c2 7.5] [point c1 2.0]]] cell
} -result c2

# ---------------------------------------------------------------------------
# Comparison with the kit
# ---------------------------------------------------------------------------

test compare-scaled "tables 10% over the kit's give 10% at all 36 points" -body {
    set points [calibrate::compare sky130_fd_sc_hd__nand2_1 [scaled 1.1] $nand2 Y {1 3 5}]
    set errors [lmap point $points {format %.6f [dict get $point error]}]
    list [llength $points] [lsort -unique $errors]
} -result {36 10.000000}

test compare-point "each point carries the kit's own index values" -body {
    set points [calibrate::compare sky130_fd_sc_hd__nand2_1 [scaled 0.9] $nand2 Y {1 3 5}]
    set last [lindex $points end]
    list [dict get $last pin] [dict get $last kind] [dict get $last slew] [dict get $last load] [dict get $last kit]
} -result {B cell_fall 0.6507430000 0.0632852000 0.5490411000}

test compare-missing "a point missing from the measured tables fails" -body {
    set measured [scaled 1.0]
    set arc [lindex [dict get $measured arcs] 1]
    dict unset arc tables cell_fall 2 1
    dict set measured arcs [list [lindex [dict get $measured arcs] 0] $arc]
    calibrate::compare sky130_fd_sc_hd__nand2_1 $measured $nand2 Y {1 3 5}
} -returnCodes error -result "sky130_fd_sc_hd__nand2_1: no cell_fall from B was measured at grid point 5,3"

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

test report-keys "the report holds one key and value a line" -body {
    set points [concat \
        [calibrate::compare sky130_fd_sc_hd__nand2_1 [scaled 1.1] $nand2 Y {1 3 5}] \
        [list [dict create cell nokit_nor2_1 pin A kind cell_rise slew 0.1 load 0.01 ours 1.3 kit 1.0 error 30.0]]]
    set text [calibrate::report $points {sky130_fd_sc_hd__nand2_1 nokit_nor2_1} tt_025C_1v80 {1 3 5} 37]
    lmap line [split [string trim $text] \n] {lindex [split $line] 0}
} -result {corner indices points median_error_pct median_error_pct.sky130_fd_sc_hd__nand2_1 median_error_pct.nokit_nor2_1 worst_error_pct worst_point worst_ours_ns worst_kit_ns}

test report-values "medians and the worst point" -body {
    set points [concat \
        [calibrate::compare sky130_fd_sc_hd__nand2_1 [scaled 1.1] $nand2 Y {1 3 5}] \
        [list [dict create cell nokit_nor2_1 pin A kind cell_rise slew 0.1 load 0.01 ours 1.3 kit 1.0 error 30.0]]]
    set text [calibrate::report $points {sky130_fd_sc_hd__nand2_1 nokit_nor2_1} tt_025C_1v80 {1 3 5} 37]
    set found {}
    foreach line [split [string trim $text] \n] {
        dict set found [lindex [split $line] 0] [join [lrange [split $line] 1 end]]
    }
    lmap key {points median_error_pct worst_error_pct worst_point} {dict get $found $key}
} -result {37 10.00 30.00 {nokit_nor2_1 A cell_rise slew 0.1 load 0.01}}

test report-count "a report short of its points fails" -body {
    calibrate::report [list [point c1 1.0]] {c1} tt_025C_1v80 {1 3 5} 36
} -returnCodes error -result "calibration has 1 points where 36 were expected"

test save-unwritable "a report that cannot be written fails" -body {
    set blocker [file join $work blocker]
    close [open $blocker w]
    calibrate::save [file join $blocker calibration.txt] "points 1\n"
} -returnCodes error -match glob -result "calibration report *blocker/calibration.txt cannot be written*"

cleanupTests
