# ----------------------------------------------------------------------------
# a21oi.tcl : layout recipe of the a21oi family
# ----------------------------------------------------------------------------

# From two fingers on, the stack run holds A2 (ground side) and A1, and the
# B1 run lies to its right. P, the node between the parallel A pull-ups and
# B1's, joins on a met1 strip across the p strips; Y comes up through each
# of B1's drain columns. One finger is drawn apart.

namespace eval a21oi {
    variable p_cut 1.965
}

proc a21oi::draw {row} {
    variable p_cut
    if {[dict get [sizes::device $row MN0] nf] == 1} {
        one_finger $row
        return
    }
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

# ---------------------------------------------------------------------------
# One finger
# ---------------------------------------------------------------------------

# B1, A1 and A2 share both strips in four sites. The n node between A1 and
# A2 needs no contact, which leaves room over it for the A1 pin and beside
# A1 for a VPWR column on the p side. Y comes from the n strip's second
# column up between the B1 and A1 pins and over to the p strip's first.
proc a21oi::one_finger {row} {
    set ny $layout::ndiff_y
    set py $layout::pdiff_y
    set n [sizes::device $row MN0]
    set p [sizes::device $row MP0]
    foreach {device like} {MN1 MN0 MN2 MN0 MP1 MP0 MP2 MP0} {
        if {[sizes::device $row $device] ne [sizes::device $row $like]} {
            error "[dict get $row name]: $device and $like share their strips and must be sized alike"
        }
    }
    set width [layout::template [dict get $row sites]]
    set n_top [expr {$ny + [dict get $n w]}]
    set p_top [expr {$py + [dict get $p w]}]

    # columns and gates, B1, A1 and A2 left to right
    set columns {0.26 0.68 1.125 1.57}
    set gates {0.47 0.89 1.36}
    layout::strip n $columns $gates $ny [dict get $n w]
    layout::strip p $columns $gates $py [dict get $p w]
    foreach x $gates {
        layout::poly $x $ny $p_top
        layout::poly_span $x $n_top $py
    }
    lassign $columns c0 c1 c2 c3

    # n: ground at both ends, Y at the second column
    foreach x [list $c0 $c3] {
        layout::cuts ndiffc $x 0.335
        layout::wire $x 0.085 0 0.585
    }
    layout::cuts ndiffc $c1 0.335
    layout::wire $c1 0.085 0.255 0.585

    # p: Y at the first column, P at the second and last joined below the
    # VPWR column between A1 and A2
    layout::cuts pdiffc $c0 {1.655 1.995}
    layout::wire $c0 0.085 1.495 2.245
    foreach x [list $c1 $c3] bottoms {1.915 {1.575 1.915}} {
        layout::cuts pdiffc $x $bottoms
        layout::wire $x 0.085 [expr {[lindex $bottoms 0] - 0.08}] [expr {$p_top - 0.02}]
    }
    layout::rect locali [expr {$c1 - 0.085}] 1.835 [expr {$c3 + 0.085}] 2.005
    layout::cuts pdiffc $c2 2.255
    layout::wire $c2 0.085 2.175 $layout::height

    # Y from the n strip to the p strip, clear of the B1 and A1 pins
    layout::rect locali 0.515 0.255 0.685 1.665
    layout::rect locali [expr {$c0 - 0.085}] 1.495 0.685 1.665

    # pads: B1 and A2 outside their gates, A1 over its own
    layout::input_bar 0.24 [list [lindex $gates 0]]
    layout::input_bar 0.94 [list [lindex $gates 1]]
    layout::input_bar $c3 [list [lindex $gates 2]]

    # pins over the met1 tracks at y = 0.85 and 1.19 um, Y over those at
    # 1.87 and 2.21 um
    layout::pin B1 locali 0.085 0.765 0.335 1.325 input signal
    layout::rect locali 0.085 0.765 0.335 1.325
    layout::pin A1 locali 0.855 0.995 1.235 1.325 input signal
    layout::rect locali 0.855 0.995 1.235 1.325
    layout::rect locali 1.065 0.765 1.235 0.995
    layout::pin A2 locali 1.455 0.765 1.755 1.325 input signal
    layout::rect locali 1.455 0.765 1.755 1.325
    layout::rect locali 0.095 1.495 0.345 2.465
    layout::pin Y locali 0.095 1.495 0.345 2.465 output signal
}
