# ----------------------------------------------------------------------------
# nor2.tcl : layout recipe of the nor2 family
# ----------------------------------------------------------------------------

namespace eval nor2 {}

proc nor2::draw {row} {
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

    # output from the pull-down run up to the first A drain
    set output [lindex $contacts $fingers+1]
    layout::output_column $output [expr {$n_top - 0.15}] [expr {$layout::pdiff_y - 0.03}] $bottom $top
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

# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------

# Parallel n strip, with the output drains joined above the ground cuts.
proc nor2::pull_down {contacts fingers n_top} {
    set bottom $layout::ndiff_y
    set low [expr {$bottom + 0.08}]
    set high [expr {$n_top - 0.23}]
    set nets [layout::parallel_nets $fingers]
    set end [expr {2 * $fingers}]

    # contact columns
    set k 0
    foreach x $contacts net $nets {
        if {$net eq "output"} {
            layout::cuts ndiffc $x [list $low $high]
            layout::wire $x 0.165 $low [expr {$low + 0.17}]
            layout::wire $x 0.085 $low [expr {$n_top + 0.02}]
        } elseif {$k == 0 || $k == $end} {
            layout::to_rail n $x $bottom $n_top
        } else {
            layout::cuts ndiffc $x [list $low]
            layout::wire $x 0.085 0 [expr {$low + 0.25}]
        }
        incr k
    }

    # output drains
    layout::rect locali [expr {[lindex $contacts 1] - 0.085}] [expr {$n_top - 0.15}] \
        [expr {[lindex $contacts end-1] + 0.085}] [expr {$n_top + 0.02}]
}

# Series p strip. The schematic shares the middle node between the fingers,
# so every middle column is contacted. The node runs below the supply cuts
# under B and above the output cuts under A, and the output drains are
# joined level with the lower run. The end columns are contacted no lower
# than the middle row to keep their li1 clear of the input pins.
proc nor2::pull_up {contacts fingers p_top} {
    set bottom $layout::pdiff_y
    lassign [list [expr {$bottom + 0.05}] [expr {$bottom + 0.39}] [expr {$p_top - 0.27}]] low mid high
    set nets [layout::series_nets $fingers]
    set end [expr {2 * $fingers}]

    # contact columns
    set k 0
    foreach x $contacts net $nets {
        switch $net {
            rail {
                if {$k == 0} {
                    layout::to_rail p $x $bottom $p_top
                } else {
                    layout::cuts pdiffc $x [list $high]
                    layout::wire $x 0.085 [expr {$high - 0.08}] $layout::height
                }
            }
            middle {
                if {$k <= $fingers} {
                    layout::cuts pdiffc $x [list $mid $high]
                    layout::wire $x 0.085 [expr {$mid - 0.08}] [expr {$high + 0.25}]
                } else {
                    layout::cuts pdiffc $x [list $high]
                    layout::wire $x 0.085 [expr {$high - 0.08}] [expr {$high + 0.25}]
                }
            }
            output {
                if {$k == $end} {
                    layout::cuts pdiffc $x [list $mid]
                    layout::wire $x 0.085 [expr {$mid - 0.08}] [expr {$mid + 0.25}]
                } else {
                    layout::cuts pdiffc $x [list $low $mid]
                    layout::wire $x 0.085 [expr {$low - 0.08}] [expr {$mid + 0.25}]
                }
            }
        }
        incr k
    }

    # middle node
    set nodes [lsearch -all $nets middle]
    set first [lindex $contacts [lindex $nodes 0]]
    set centre [lindex $contacts $fingers]
    set last [lindex $contacts [lindex $nodes end]]
    layout::rect locali [expr {$first - 0.085}] [expr {$mid - 0.08}] [expr {$centre + 0.085}] [expr {$mid + 0.09}]
    layout::rect locali [expr {$centre - 0.085}] [expr {$high + 0.08}] [expr {$last + 0.085}] [expr {$high + 0.25}]

    # output drains
    set outputs [lsearch -all $nets output]
    set first [lindex $contacts [lindex $outputs 0]]
    set last [lindex $contacts [lindex $outputs end]]
    layout::rect locali [expr {$first - 0.085}] [expr {$mid - 0.08}] [expr {$last + 0.085}] [expr {$mid + 0.09}]
}
