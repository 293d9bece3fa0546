# ----------------------------------------------------------------------------
# review.test : cases from the review of the plan
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]

# B1 of an a21oi falls and Y rises through B1's pull-up in series with the
# A1 and A2 pull-ups, so the side state with both low is the fast one, which
# a table of the slowest state alone would hide from hold checks.
test case-side-state-hold {each side state of B1 of our a21oi_1 keeps its own arc at ff_n40C_1v95, and both A low is the fastest} -body {
    set name opshift_hd__a21oi_1
    set netlist [file join $root build extracted $name.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing; run make extract"
    }
    set found [char::characterise [list [char::describe $name]] ff_n40C_1v95 -indices {1} -parts {arcs} -jobs 1 \
        -work [file join $root build review]]
    set delays {}
    foreach arc [dict get $found ff_n40C_1v95 $name measured arcs] {
        if {[dict get $arc pin] eq "B1"} {
            dict set delays [deck::when [dict get $arc side]] [dict get $arc tables cell_rise 0 0]
        }
    }
    set slowest [tcl::mathfunc::max {*}[dict values $delays]]
    list [lsort [dict keys $delays]] [expr {[dict get $delays !A1&!A2] < 0.85 * $slowest}]
} -result {{!A1&!A2 !A1&A2 A1&!A2} 1}

cleanupTests
