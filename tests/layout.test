# ----------------------------------------------------------------------------
# layout.test : finger order and tracks of the layout procs
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sizes.tcl]
source [file join $root tcl layout.tcl]

# ---------------------------------------------------------------------------
# Column nets
# ---------------------------------------------------------------------------

test series-one "one finger: rail, uncontacted middle node, output" -body {
    layout::series_nets 1
} -result {rail middle output}

test series-two "two fingers: the middle node at both ends and between the inputs" -body {
    layout::series_nets 2
} -result {middle rail middle output middle}

test series-four "four fingers" -body {
    layout::series_nets 4
} -result {middle rail middle rail middle output middle output middle}

test series-three "an odd count starts on the rail and ends on the output" -body {
    layout::series_nets 3
} -result {rail middle rail middle output middle output}

test series-shared "every finger lies between the middle node and its other net" -body {
    set wrong {}
    foreach fingers {1 2 3 4 5 8} {
        set nets [layout::series_nets $fingers]
        for {set k 0} {$k < 2 * $fingers} {incr k} {
            set pair [lsort [lrange $nets $k $k+1]]
            set other [expr {$k < $fingers ? "rail" : "output"}]
            if {$pair ne [lsort [list middle $other]]} {
                lappend wrong $fingers/$k
            }
        }
    }
    set wrong
} -result {}

test parallel-two "two fingers alternate rail and output" -body {
    layout::parallel_nets 2
} -result {rail output rail output rail}

test parallel-count "2n + 1 columns, n of them on the output" -body {
    set counts {}
    foreach fingers {1 2 4} {
        set nets [layout::parallel_nets $fingers]
        lappend counts [llength $nets] [llength [lsearch -all $nets output]]
    }
    set counts
} -result {3 1 5 2 9 4}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

test track-on "a track centre maps to itself" -body {
    format %.3f [layout::track 1.61]
} -result 1.610

test track-nearest "a column 0.04 um off a track snaps to it" -body {
    list [format %.3f [layout::track 1.57]] [format %.3f [layout::track 2.49]]
} -result {1.610 2.530}

test track-first "the first track is half a site in" -body {
    format %.3f [layout::track 0.0]
} -result 0.230

cleanupTests
