# ----------------------------------------------------------------------------
# nand2.tcl : layout recipe of the nand2 family
# ----------------------------------------------------------------------------

namespace eval nand2 {}

proc nand2::draw {row} {
    layout::two_input $row nand2::one_finger layout::series_n layout::parallel_p {-0.23 0.22}
}

# ---------------------------------------------------------------------------
# One finger
# ---------------------------------------------------------------------------

# The stack's middle column needs no contact, so Y comes up through it.
proc nand2::one_finger {width contacts n_top p_top} {
    lassign $contacts c0 c1 c2
    set n_bottom $layout::ndiff_y
    set p_bottom $layout::pdiff_y

    # sources
    layout::to_rail n $c0 $n_bottom $n_top
    layout::to_rail p $c0 $p_bottom $p_top
    layout::to_rail p $c2 $p_bottom $p_top

    # output: pull-up drains and the top of the series stack
    set n_cuts [list [expr {$n_bottom + 0.08}] [expr {$n_top - 0.23}]]
    layout::cuts ndiffc $c2 $n_cuts
    layout::cuts pdiffc $c1 [list [expr {$p_bottom + 0.05}] [expr {$p_bottom + 0.39}] [expr {$p_bottom + 0.73}]]
    set low [lindex $n_cuts 0]
    set high [expr {[lindex $n_cuts 1] + 0.17}]
    layout::rect locali [expr {$c1 - 0.085}] $low [expr {$c1 + 0.085}] [expr {$p_bottom + 0.98}]
    layout::rect locali [expr {$c1 - 0.085}] $low [expr {$c2 + 0.165}] $high

    layout::two_input_pins $width [expr {$n_top + 0.19}]
    layout::pin Y locali [expr {$c1 - 0.085}] 1.0 [expr {$c1 + 0.085}] 2.0 output signal
}
