# ----------------------------------------------------------------------------
# o21ai.tcl : layout recipe of the o21ai family
# ----------------------------------------------------------------------------

# The stack run holds A1 (supply side) and A2, the B1 run lies to its right.
# N, the node between the parallel A pull-downs and B1's, runs above the
# ground cuts of the stack and below the drains of B1; Y comes down
# through B1's first drain column.

namespace eval o21ai {}

proc o21ai::draw {row} {
    set cell [layout::grouped_strips $row A1 A2]
    dict with cell {}
    set ny $layout::ndiff_y
    set py $layout::pdiff_y
    set low [expr {$ny + 0.08}]
    set high [expr {$n_top - 0.23}]
    set mid [expr {$py + 0.39}]
    set top [expr {$p_top - 0.27}]

    # ------------------------------------------------------------------
    # p: the A stack in series, B1 in parallel
    # ------------------------------------------------------------------
    layout::series_p $stack $fingers $p_top 0
    set outputs [layout::series_columns $stack $fingers output]

    # B1: VPWR at the even columns, Y at the odd ones joined to the stack's
    # drains on their row
    set k 0
    foreach x $b1 {
        if {$k % 2 == 0} {
            layout::cuts pdiffc $x [list $top]
            layout::wire $x 0.085 [expr {$top - 0.08}] $layout::height
        } else {
            layout::cuts pdiffc $x [list $mid]
            layout::wire $x 0.085 [expr {$mid - 0.08}] [expr {$mid + 0.25}]
            lappend outputs $x
        }
        incr k
    }
    layout::rect locali [expr {[lindex $outputs 0] - 0.085}] [expr {$mid - 0.08}] \
        [expr {[lindex $outputs end] + 0.085}] [expr {$mid + 0.09}]

    # ------------------------------------------------------------------
    # n: the A pull-downs in parallel from VGND to N, B1 from N to Y
    # ------------------------------------------------------------------
    set k 0
    foreach x $stack {
        if {$k % 2 == 0} {
            layout::cuts ndiffc $x [list $high]
            layout::wire $x 0.165 $high [expr {$high + 0.17}]
        } else {
            layout::cuts ndiffc $x [list $low]
            layout::wire $x 0.085 0 [expr {$low + 0.25}]
        }
        incr k
    }
    set nodes {}
    set drains {}
    set k 0
    foreach x $b1 {
        if {$k % 2 == 0} {
            layout::cuts ndiffc $x [list $low]
            layout::wire $x 0.165 $low [expr {$low + 0.17}]
            lappend nodes $x
        } else {
            layout::cuts ndiffc $x [list $high]
            layout::wire $x 0.165 $high [expr {$high + 0.17}]
            lappend drains $x
        }
        incr k
    }

    # N above the stack's ground cuts to B1's first column, then below B1's
    # drains to its other ground-side columns
    set first [lindex $nodes 0]
    layout::rect locali [expr {[lindex $stack 0] - 0.165}] [expr {$n_top - 0.15}] \
        [expr {$first + 0.085}] [expr {$n_top + 0.02}]
    layout::wire $first 0.085 $low [expr {$n_top + 0.02}]
    layout::rect locali [expr {$first - 0.085}] $low [expr {[lindex $nodes end] + 0.085}] [expr {$low + 0.17}]

    # Y: B1's drains on their row, and down from the p row through the first
    layout::rect locali [expr {[lindex $drains 0] - 0.165}] $high \
        [expr {[lindex $drains end] + 0.165}] [expr {$high + 0.17}]
    set y_column [lindex $b1 1]
    layout::wire $y_column 0.085 $high [expr {$mid + 0.09}]

    # ------------------------------------------------------------------
    # Pads and pins
    # ------------------------------------------------------------------
    set a1 [lindex $stack 0]
    set a2 [lindex $stack end]
    set b [lindex $b1 [expr {$fingers > 1 ? 2 : 0}]]
    layout::input_bar $a1 [dict get $gates A1]
    layout::input_bar $a2 [dict get $gates A2]
    layout::input_bar $b [dict get $gates B1]
    set pins [list [list A1 $a1 0.165 input] [list A2 $a2 0.165 input]]
    if {$fingers > 1} {
        lappend pins [list Y $y_column 0.085 output] [list B1 $b 0.165 input]
    } else {
        lappend pins [list B1 $b 0.165 input] [list Y $y_column 0.085 output]
    }
    layout::band_pins $pins
}
