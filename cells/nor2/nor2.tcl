# ----------------------------------------------------------------------------
# nor2.tcl : layout recipe of the nor2 family
# ----------------------------------------------------------------------------

namespace eval nor2 {}

proc nor2::draw {row} {
    layout::two_input $row nor2::one_finger layout::parallel_n layout::series_p {-0.15 -0.03}
}

# ---------------------------------------------------------------------------
# One finger
# ---------------------------------------------------------------------------

# The stack's middle column needs no contact, so Y comes up through it.
proc nor2::one_finger {width contacts n_top p_top} {
    lassign $contacts c0 c1 c2
    set n_bottom $layout::ndiff_y
    set p_bottom $layout::pdiff_y

    # sources
    layout::to_rail n $c0 $n_bottom $n_top
    layout::to_rail n $c2 $n_bottom $n_top
    layout::to_rail p $c0 $p_bottom $p_top

    # output: pull-down drains and the top of the series stack, above the pins
    layout::cuts ndiffc $c1 [list [expr {$n_bottom + 0.10}] [expr {$n_bottom + 0.44}]]
    set p_cuts [list [expr {$p_top - 0.62}] [expr {$p_top - 0.28}]]
    layout::cuts pdiffc $c2 $p_cuts
    set low [lindex $p_cuts 0]
    set high [expr {[lindex $p_cuts 1] + 0.17}]
    layout::rect locali [expr {$c1 - 0.085}] [expr {$n_bottom + 0.02}] [expr {$c1 + 0.085}] $high
    layout::rect locali [expr {$c1 - 0.085}] $low [expr {$c2 + 0.165}] $high

    layout::two_input_pins $width [expr {$n_top + 0.19}]
    layout::pin Y locali [expr {$c1 - 0.085}] 0.5 [expr {$c1 + 0.085}] 1.5 output signal
}
