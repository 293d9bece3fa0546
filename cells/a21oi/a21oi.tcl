# ----------------------------------------------------------------------------
# a21oi.tcl : layout recipe of the a21oi family
# ----------------------------------------------------------------------------

# The stack run holds A2 (ground side) and A1, the B1 run lies to its right.
# P, the node between the parallel A pull-ups and B1's, joins on a met1
# strip across the p strips; Y comes up through each of B1's drain columns.

namespace eval a21oi {
    variable p_cut 1.965
}

proc a21oi::draw {row} {
    variable p_cut
    set cell [layout::grouped_strips $row A2 A1]
    dict with cell {}
    set ny $layout::ndiff_y
    set py $layout::pdiff_y
    set low [expr {$ny + 0.08}]
    set high [expr {$n_top - 0.23}]
    set mid [expr {$py + 0.39}]

    # ------------------------------------------------------------------
    # n: the A stack in series, B1 in parallel
    # ------------------------------------------------------------------
    layout::series_n $stack $fingers $n_top
    set outputs [layout::series_columns $stack $fingers output]

    # B1: ground at the even columns, Y at the odd ones joined to the stack's
    # drains on their row
    set k 0
    foreach x $b1 {
        if {$k % 2 == 0} {
            layout::cuts ndiffc $x [list $low]
            layout::wire $x 0.165 $low [expr {$low + 0.17}]
            layout::wire $x 0.085 0 $low
        } else {
            layout::cuts ndiffc $x [list $high]
            layout::wire $x 0.165 $high [expr {$high + 0.17}]
            lappend outputs $x
        }
        incr k
    }
    layout::rect locali [expr {[lindex $outputs 0] - 0.165}] $high [expr {[lindex $outputs end] + 0.165}] [expr {$high + 0.17}]

    # ------------------------------------------------------------------
    # p: the A pull-ups in parallel from VPWR to P, B1 from P to Y
    # ------------------------------------------------------------------
    set nodes {}
    set k 0
    foreach x $stack {
        if {$k % 2 == 0} {
            lappend nodes $x
        } else {
            layout::cuts pdiffc $x [list $mid [expr {$p_top - 0.27}]]
            layout::wire $x 0.165 $mid $layout::height
        }
        incr k
    }
    set drains {}
    set k 0
    foreach x $b1 {
        if {$k % 2 == 0} {
            lappend nodes $x
        } else {
            layout::cuts pdiffc $x [list [expr {$py + 0.06}]]
            layout::wire $x 0.085 [expr {$py - 0.02}] [expr {$py + 0.31}]
            lappend drains $x
        }
        incr k
    }

    # P on met1, its cuts between the pins and the supply cuts
    foreach x $nodes {
        layout::cuts pdiffc $x [list $p_cut]
        layout::wire $x 0.085 [expr {$p_cut - 0.08}] [expr {$p_cut + 0.25}]
        layout::rect viali [expr {$x - 0.085}] $p_cut [expr {$x + 0.085}] [expr {$p_cut + 0.17}]
    }
    layout::rect metal1 [expr {[lindex $nodes 0] - 0.145}] [expr {$p_cut - 0.03}] \
        [expr {[lindex $nodes end] + 0.145}] [expr {$p_cut + 0.20}]

    # Y: up from the n row through each of B1's drains
    foreach x $drains {
        layout::wire $x 0.085 $high [expr {$py + 0.31}]
    }
    set y_column [lindex $drains 0]

    # ------------------------------------------------------------------
    # Pads and pins
    # ------------------------------------------------------------------
    set a2 [lindex $stack 0]
    set a1 [lindex $stack end]
    set b [lindex $b1 [expr {$fingers > 1 ? $fingers : 0}]]
    layout::input_bar $a2 [dict get $gates A2]
    layout::input_bar $a1 [dict get $gates A1]
    layout::input_bar $b [dict get $gates B1]
    set pins [list [list A2 $a2 0.165 input] [list A1 $a1 0.165 input]]
    if {$fingers > 1} {
        lappend pins [list Y $y_column 0.085 output]
        foreach x [lrange $drains 1 end] {
            lappend pins [list "" $x 0.085 {}]
        }
        lappend pins [list B1 $b 0.165 input]
    } else {
        lappend pins [list B1 $b 0.165 input] [list Y $y_column 0.085 output]
    }
    layout::band_pins $pins
}
