# ----------------------------------------------------------------------------
# nand2.tcl : layout recipe of the nand2 family
# ----------------------------------------------------------------------------

namespace eval nand2 {}

proc nand2::draw {row} {
    set width [layout::template [dict get $row sites]]
    lassign [layout::two_gate_strips $row] contacts n_top p_top
    set fingers [layout::fingers $row]
    if {$fingers == 1} {
        one_finger $width $contacts $n_top $p_top
        return
    }

    pull_down $contacts $fingers $n_top
    pull_up $contacts $fingers $p_top
    set bottom [expr {$n_top + 0.19}]
    set top [layout::two_input_pins $width $bottom]

    # output from the first A drain up to the pull-up run
    set output [lindex $contacts $fingers+1]
    layout::output_column $output [expr {$n_top - 0.23}] [expr {$layout::pdiff_y + 0.22}] $bottom $top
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

# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------

# Series n strip. The schematic shares the middle node between the fingers,
# so every middle column is contacted. The node runs above the ground cuts
# under B and below the output cuts under A. Ground columns are narrow and
# the other cuts are enclosed from the sides, which keeps 0.17 um of li1
# spacing at the 0.42 um pitch.
proc nand2::pull_down {contacts fingers n_top} {
    set bottom $layout::ndiff_y
    set low [expr {$bottom + 0.08}]
    set high [expr {$n_top - 0.23}]
    set nets [layout::series_nets $fingers]

    # contact columns
    set k 0
    foreach x $contacts net $nets {
        switch $net {
            rail {
                if {$k == 0} {
                    layout::to_rail n $x $bottom $n_top
                } else {
                    layout::cuts ndiffc $x [list $low]
                    layout::wire $x 0.085 0 [expr {$low + 0.25}]
                }
            }
            middle {
                layout::cuts ndiffc $x [list $low]
                layout::wire $x 0.165 $low [expr {$low + 0.17}]
                if {$k <= $fingers} {
                    layout::cuts ndiffc $x [list $high]
                    layout::wire $x 0.085 $low [expr {$n_top + 0.02}]
                }
            }
            output {
                layout::cuts ndiffc $x [list $high]
                layout::wire $x 0.165 $high [expr {$high + 0.17}]
            }
        }
        incr k
    }

    # middle node
    set nodes [lsearch -all $nets middle]
    set first [lindex $contacts [lindex $nodes 0]]
    set centre [lindex $contacts $fingers]
    set last [lindex $contacts [lindex $nodes end]]
    layout::rect locali [expr {$first - 0.085}] [expr {$n_top - 0.15}] [expr {$centre + 0.085}] [expr {$n_top + 0.02}]
    layout::rect locali $centre $low $last [expr {$low + 0.17}]

    # output drains
    set outputs [lsearch -all $nets output]
    set first [lindex $contacts [lindex $outputs 0]]
    set last [lindex $contacts [lindex $outputs end]]
    layout::rect locali $first $high $last [expr {$high + 0.17}]
}

# Parallel p strip, with the output drains joined below the supply cuts.
proc nand2::pull_up {contacts fingers p_top} {
    set bottom $layout::pdiff_y
    lassign [list [expr {$bottom + 0.05}] [expr {$bottom + 0.39}] [expr {$p_top - 0.27}]] low mid high
    set nets [layout::parallel_nets $fingers]
    set end [expr {2 * $fingers}]

    # contact columns
    set k 0
    foreach x $contacts net $nets {
        if {$net eq "output"} {
            layout::cuts pdiffc $x [list $low $mid $high]
            layout::wire $x 0.085 [expr {$low - 0.08}] [expr {$high + 0.25}]
        } elseif {$k == 0 || $k == $end} {
            layout::to_rail p $x $bottom $p_top
        } else {
            layout::cuts pdiffc $x [list $mid $high]
            layout::wire $x 0.165 $mid $layout::height
        }
        incr k
    }

    # output drains
    layout::rect locali [expr {[lindex $contacts 1] - 0.085}] $low \
        [expr {[lindex $contacts end-1] + 0.085}] [expr {$low + 0.17}]
}
