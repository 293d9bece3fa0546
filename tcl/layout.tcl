# ----------------------------------------------------------------------------
# layout.tcl : Magic procs for the unithd row template and devices
# ----------------------------------------------------------------------------

namespace eval layout {
    variable site     0.46
    variable height   2.72

    # Well and rails, as the kit draws them
    variable nwell_y  1.305
    variable nwell_x  0.19
    variable rail     0.24
    variable strap    0.085

    # Device strips
    variable ndiff_y  0.235
    variable pdiff_y  1.485
    variable gate     0.15
    variable cut      0.17
    variable pitch    0.42
    variable endcap   0.13

    # Piece of a larger cell: its left edge, the ports its pins become,
    # and its width where it is drawn mirrored
    variable origin   0.0
    variable piece    0
    variable renames  {}
    variable mirror   0.0
}

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

# Magic's internal unit is 5 nm after scalegrid 1 2.
proc layout::units {microns} {
    return [expr {round($microns * 200.0)}]
}

# The x span of a shape as drawn, for a piece placed or mirrored.
proc layout::span {x1 x2} {
    variable origin
    variable mirror
    if {$mirror > 0} {
        return [list [expr {$origin + $mirror - $x2}] [expr {$origin + $mirror - $x1}]]
    }
    return [list [expr {$x1 + $origin}] [expr {$x2 + $origin}]]
}

proc layout::rect {type x1 y1 x2 y2} {
    lassign [span $x1 $x2] left right
    box [units $left] [units $y1] [units $right] [units $y2]
    paint $type
}

proc layout::erase {type x1 y1 x2 y2} {
    lassign [span $x1 $x2] left right
    box [units $left] [units $y1] [units $right] [units $y2]
    magic::erase $type
}

# Ports are numbered in the kit's order: inputs, supplies, output.
# The port is named in each setting, because the box may hold another label
# (VPB's, say) that would take the setting instead.
proc layout::pin {name type x1 y1 x2 y2 class use {shape ""}} {
    variable ports
    variable piece
    variable renames

    # a piece's pin is a port only where the cell renames it
    if {$piece} {
        if {![dict exists $renames $name] || [dict get $renames $name] eq ""} {
            return
        }
        set name [dict get $renames $name]
    }
    lassign [span $x1 $x2] left right
    box [units $left] [units $y1] [units $right] [units $y2]
    label $name c $type
    port make [expr {[lsearch -exact $ports $name] + 1}]
    port $name class $class
    port $name use $use
    if {$shape ne ""} {
        port $name shape $shape
    }
}

# ---------------------------------------------------------------------------
# Pieces
# ---------------------------------------------------------------------------

# A family's recipe drawn as a piece of a larger cell from X on: no
# template of its own, and only the pins that PORTS maps become ports. A
# piece given its WIDTH is drawn mirrored about its middle.
proc layout::piece {x ports {width 0.0}} {
    variable origin $x
    variable piece 1
    variable renames $ports
    variable mirror $width
}

proc layout::whole {} {
    variable origin 0.0
    variable piece 0
    variable renames {}
    variable mirror 0.0
}

# ---------------------------------------------------------------------------
# Row template
# ---------------------------------------------------------------------------

proc layout::start {name inputs output {supplies {VGND VNB VPB VPWR}}} {
    variable ports [concat [lsort $inputs] $supplies $output]
    tech unlock *
    snap internal
    cellname rename (UNNAMED) $name
}

proc layout::template {sites} {
    variable site
    variable height
    variable nwell_y
    variable nwell_x
    variable rail
    variable strap
    variable piece
    set width [expr {$sites * $site}]
    if {$piece} {
        return $width
    }

    # wells
    rect nwell [expr {-$nwell_x}] $nwell_y [expr {$width + $nwell_x}] [expr {$height + $nwell_x}]
    rect pwell 0 0 $width [expr {$nwell_y - 0.29}]

    # rails and straps
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        rect locali 0 [expr {$y - $strap}] $width [expr {$y + $strap}]
        for {set column 0} {$column < $sites} {incr column} {
            set x [expr {($column + 0.5) * $site}]
            rect viali [expr {$x - $strap}] [expr {$y - $strap}] [expr {$x + $strap}] [expr {$y + $strap}]
        }
    }

    pin VGND metal1 0 [expr {-$rail}] $width $rail inout ground abutment
    pin VPWR metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] inout power abutment

    # bias pins, unless the cell ties its wells to the rails itself
    variable ports
    if {"VNB" in $ports} {
        pin VNB pwell [expr {$site / 2 - $strap}] 0.2 [expr {$site / 2 + $strap}] 0.37 inout ground
        pin VPB nwell [expr {$site / 2 - $strap}] 2.0 [expr {$site / 2 + $strap}] 2.17 inout power
    }

    # implants across the whole width, as in the kit's cells, so that
    # neighbours never leave a notch under the implant spacing
    set right [units $width]
    property FIXED_BBOX "0 0 $right [units $height]"
    property MASKHINTS_NSDM "0 [units -0.19] $right [units 1.015]"
    property MASKHINTS_PSDM "0 [units 1.355] $right [units 2.91]"
    property MASKHINTS_HVTP "0 [units 1.25] $right [units $height]"
    property MASKHINTS_NPC "0 [units 0.975] $right [units 1.345]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
    return $width
}

# ---------------------------------------------------------------------------
# Device strips
# ---------------------------------------------------------------------------

# Centres of the contact columns and gates of a strip of gates, on the
# contacted pitch and centred in the cell.
proc layout::columns {sites gates} {
    variable site
    variable pitch
    set middle [expr {$sites * $site / 2.0}]
    set first [expr {$middle - $gates * $pitch / 2.0}]
    set contacts {}
    set poly {}
    for {set k 0} {$k <= $gates} {incr k} {
        lappend contacts [expr {$first + $k * $pitch}]
        if {$k < $gates} {
            lappend poly [expr {$first + ($k + 0.5) * $pitch}]
        }
    }
    return [list $contacts $poly]
}

# One diffusion strip with its gates. kind is n or p.
proc layout::strip {kind contacts gates bottom width} {
    variable cut
    variable gate
    variable endcap
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set device [expr {$kind eq "n" ? "scnmos" : "scpmoshvt"}]
    set margin [expr {$cut / 2 + 0.04}]
    set top [expr {$bottom + $width}]
    rect $diffusion [expr {[lindex $contacts 0] - $margin}] $bottom [expr {[lindex $contacts end] + $margin}] $top
    foreach x $gates {
        rect $device [expr {$x - $gate / 2}] $bottom [expr {$x + $gate / 2}] $top
    }
}

# Poly of one gate column, from below the n strip to above the p strip.
proc layout::poly {x bottom top} {
    variable gate
    variable endcap
    set half [expr {$gate / 2}]
    rect poly [expr {$x - $half}] [expr {$bottom - $endcap}] [expr {$x + $half}] $bottom
    rect poly [expr {$x - $half}] $top [expr {$x + $half}] [expr {$top + $endcap}]
}

proc layout::poly_span {x y1 y2} {
    variable gate
    set half [expr {$gate / 2}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Diffusion contacts in a column, one cut at each listed bottom edge.
proc layout::cuts {type x bottoms} {
    variable cut
    set half [expr {$cut / 2}]
    foreach y $bottoms {
        rect $type [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $cut}]
    }
}

# Poly contact centred at (x, y) on a pad that runs across the listed gates.
proc layout::poly_contact {x y gates} {
    variable cut
    variable gate
    set half [expr {$cut / 2}]
    set left [expr {min($x - $half - 0.05, [lindex $gates 0] - $gate / 2)}]
    set right [expr {max($x + $half + 0.05, [lindex $gates end] + $gate / 2)}]
    rect poly $left [expr {$y - $half - 0.08}] $right [expr {$y + $half + 0.08}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------------------
# Two-input cells
# ---------------------------------------------------------------------------

proc layout::fingers {row} {
    return [dict get [sizes::device $row MN0] nf]
}

# Nets of the contact columns, left to right, with the B fingers on the left
# and the A fingers on the right. The series strip alternates rail and middle
# node under B and middle node and output under A; the parallel strip
# alternates rail and output.
proc layout::series_nets {fingers} {
    set nets {}
    for {set k 0} {$k <= 2 * $fingers} {incr k} {
        if {($k - $fingers) % 2 == 0} {
            lappend nets middle
        } elseif {$k < $fingers} {
            lappend nets rail
        } else {
            lappend nets output
        }
    }
    return $nets
}

# Contact columns of a series strip that carry NET.
proc layout::series_columns {contacts fingers net} {
    return [lmap x $contacts kind [series_nets $fingers] {expr {$kind eq $net ? $x : [continue]}}]
}

proc layout::parallel_nets {fingers} {
    set nets {}
    for {set k 0} {$k <= 2 * $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? "output" : "rail"}]
    }
    return $nets
}

# Centre of the li1 routing track nearest to x.
proc layout::track {x} {
    variable site
    return [expr {(floor($x / $site) + 0.5) * $site}]
}

# Strips, poly and the gate contacts of a cell with one group of gate columns
# for each of two inputs, B on the left and A on the right. Returns
# {contacts n_top p_top}.
proc layout::two_gate_strips {row} {
    variable site
    variable ndiff_y
    variable pdiff_y
    variable pitch
    variable cut
    set name [dict get $row name]
    foreach pair {{MN0 MN1} {MP0 MP1}} {
        lassign $pair first second
        if {[sizes::device $row $first] ne [sizes::device $row $second]} {
            error "$name: $first and $second share one strip and must be sized alike"
        }
    }
    set fingers [fingers $row]
    if {[dict get [sizes::device $row MP0] nf] != $fingers} {
        error "$name: the n and p strips share their gates and need one finger count"
    }

    # diffusion at least half its spacing (0.135 um) from each side
    set sites [dict get $row sites]
    set needed [expr {2 * $fingers * $pitch + $cut + 0.08 + 0.27}]
    if {$needed > $sites * $site + 1e-6} {
        set least [expr {int(ceil($needed / $site - 1e-6))}]
        error "$name: $fingers fingers need $least sites, not $sites"
    }

    set wn [dict get [sizes::device $row MN0] w]
    set wp [dict get [sizes::device $row MP0] w]
    lassign [columns $sites [expr {2 * $fingers}]] contacts gates
    set n_top [expr {$ndiff_y + $wn}]
    set p_top [expr {$pdiff_y + $wp}]
    strip n $contacts $gates $ndiff_y $wn
    strip p $contacts $gates $pdiff_y $wp
    foreach x $gates {
        poly $x $ndiff_y $p_top
        poly_span $x $n_top $pdiff_y
    }

    # gate contacts 0.19 um above the n strip, under the input pins
    set y [expr {$n_top + 0.275}]
    set width [expr {$sites * $site}]
    poly_contact 0.25 $y [lrange $gates 0 $fingers-1]
    poly_contact [expr {$width - 0.25}] $y [lrange $gates $fingers end]
    return [list $contacts $n_top $p_top]
}

# Input pins B (left) and A (right), each over two met1 tracks (y = 1.19
# and 1.53 um) and on the li1 tracks at the cell's ends.
proc layout::two_input_pins {width bottom} {
    set top 1.615
    pin B locali 0.085 $bottom 0.415 $top input signal
    pin A locali [expr {$width - 0.415}] $bottom [expr {$width - 0.085}] $top input signal
    rect locali 0.085 $bottom 0.415 $top
    rect locali [expr {$width - 0.415}] $bottom [expr {$width - 0.085}] $top
    return $top
}

# Rail contacts of a source column: n strips down to VGND, p strips up to VPWR.
proc layout::to_rail {kind x bottom top} {
    variable height
    if {$kind eq "n"} {
        cuts ndiffc $x [list [expr {$bottom + 0.08}] [expr {$top - 0.23}]]
        rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$top + 0.02}]
    } else {
        cuts pdiffc $x [list [expr {$top - 0.62}] [expr {$top - 0.28}]]
        rect locali [expr {$x - 0.085}] [expr {$top - 0.70}] [expr {$x + 0.085}] $height
    }
}

# li1 of a contact column, reaching half to each side of x.
proc layout::wire {x half y1 y2} {
    rect locali [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Output of a fingered cell: one li1 column from the n side to the p side,
# widened in the pin band over the nearest li1 track, which carries Y.
proc layout::output_column {x y1 y2 bottom top} {
    set track [track $x]
    wire $x 0.085 $y1 $y2
    rect locali [expr {min($x, $track) - 0.085}] $bottom [expr {max($x, $track) + 0.085}] $top
    pin Y locali [expr {$track - 0.085}] $bottom [expr {$track + 0.085}] $top output signal
}

# ---------------------------------------------------------------------------
# Strips of fingered cells
# ---------------------------------------------------------------------------

# Series n strip. The schematic shares the middle node between the fingers,
# so every middle column is contacted. The node runs above the ground cuts
# under B and below the output cuts under A. Ground columns are narrow and
# the other cuts are enclosed from the sides, which keeps 0.17 um of li1
# spacing at the 0.42 um pitch.
proc layout::series_n {contacts fingers n_top} {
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
proc layout::parallel_p {contacts fingers p_top} {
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

# Parallel n strip, with the output drains joined above the ground cuts.
proc layout::parallel_n {contacts fingers n_top} {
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
# LOW_DRAINS 0 leaves the drains their middle cut only, clear of pins in
# the band.
proc layout::series_p {contacts fingers p_top {low_drains 1}} {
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
                if {$k == $end || !$low_drains} {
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

# Outline of the two-input cells: the strips, then either the recipe's one
# finger or the strips' contacts, the pins and the output column. SPAN gives
# the output column's ends from the n strip's top and the p strip's bottom.
proc layout::two_input {row one_finger down up span} {
    variable pdiff_y
    set width [template [dict get $row sites]]
    lassign [two_gate_strips $row] contacts n_top p_top
    set fingers [fingers $row]
    if {$fingers == 1} {
        $one_finger $width $contacts $n_top $p_top
        return
    }

    $down $contacts $fingers $n_top
    $up $contacts $fingers $p_top
    set bottom [expr {$n_top + 0.19}]
    set top [two_input_pins $width $bottom]

    # output from the first A drain
    lassign $span below above
    set output [lindex $contacts $fingers+1]
    output_column $output [expr {$n_top + $below}] [expr {$pdiff_y + $above}] $bottom $top
}

# ---------------------------------------------------------------------------
# Three-input cells
# ---------------------------------------------------------------------------

# Strips of the a21oi and o21ai families. The A inputs share one run, LEFT
# first, and B1 has a run of its own 0.27 um to the right, so that every
# input can take its pad in one row above the n strip. Returns a dict of
# width, the stack's and B1's contact columns, the strip tops and the gates
# of each input.
proc layout::grouped_strips {row left right} {
    variable ndiff_y
    variable pdiff_y
    variable pitch
    variable gate
    variable site
    set name [dict get $row name]
    set n [sizes::device $row MN0]
    set p [sizes::device $row MP0]
    foreach {device like} {MN1 MN0 MN2 MN0 MP1 MP0 MP2 MP0} {
        if {[sizes::device $row $device] ne [sizes::device $row $like]} {
            error "$name: $device and $like share their strips and must be sized alike"
        }
    }
    set fingers [dict get $n nf]
    if {[dict get $p nf] != $fingers || [dict get $n l] != $gate || [dict get $p l] != $gate} {
        error "$name: the n and p strips need one finger count and $gate um gates"
    }
    set width [template [dict get $row sites]]
    set n_top [expr {$ndiff_y + [dict get $n w]}]
    set p_top [expr {$pdiff_y + [dict get $p w]}]

    # columns on the contacted pitch, the B1 run a diffusion spacing on
    set stack {}
    for {set k 0} {$k <= 2 * $fingers} {incr k} {
        lappend stack [expr {0.26 + $k * $pitch}]
    }
    set b1 {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend b1 [expr {[lindex $stack end] + 0.52 + $k * $pitch}]
    }
    set edge [expr {[lindex $b1 end] + 0.125 + 0.135}]
    if {$edge > $width + 1e-6} {
        error "$name: $fingers fingers need [expr {int(ceil($edge / $site - 1e-6))}] sites, not [dict get $row sites]"
    }

    # strips and gates, each gate's poly straight through the band
    set gates [dict create $left {} $right {} B1 {}]
    foreach run [list $stack $b1] names [list [list $left $right] B1] {
        set centres {}
        for {set k 0} {$k < [llength $run] - 1} {incr k} {
            lappend centres [expr {([lindex $run $k] + [lindex $run $k+1]) / 2}]
        }
        strip n $run $centres $ndiff_y [dict get $n w]
        strip p $run $centres $pdiff_y [dict get $p w]
        set k 0
        foreach x $centres {
            poly $x $ndiff_y $p_top
            poly_span $x $n_top $pdiff_y
            dict lappend gates [lindex $names [expr {$k / $fingers}]] $x
            incr k
        }
    }
    return [dict create width $width stack $stack b1 $b1 n_top $n_top p_top $p_top \
        fingers $fingers gates $gates]
}

# Poly bar across GATES in the pad row, 0.19 um above the n strip, with its
# contact centred on X.
proc layout::input_bar {x gates} {
    variable gate
    set y 1.075
    set left [expr {min($x - 0.135, [lindex $gates 0] - $gate / 2)}]
    set right [expr {max($x + 0.135, [lindex $gates end] + $gate / 2)}]
    rect poly $left [expr {$y - 0.08}] $right [expr {$y + 0.25}]
    rect polycont [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
}

# Pins over the met1 tracks at y = 1.19 and 1.53 um, left to right. Each
# entry is {name x open class}: the li1 spreads OPEN round the column at X
# (0.165 um over a poly contact, 0.085 um on a bare column) and over the li1
# track below or above it. Of the choices that keep 0.17 um between pins,
# the one nearest the columns is taken. An entry without a name is li1
# already in the band, which the pins keep clear of.
proc layout::band_pins {pins} {
    set best [Tracks $pins -1.0]
    if {$best eq ""} {
        error "pins [lmap entry $pins {lindex $entry 0}] find no li1 tracks 0.17 um apart"
    }
    foreach entry $pins rect [lindex $best 1] {
        lassign $entry name x open class
        lassign $rect left right
        if {$name ne ""} {
            pin $name locali $left 1.075 $right 1.615 $class signal
            rect locali $left 1.075 $right 1.615
        }
    }
}

# Cheapest placement of PINS right of EDGE as {cost rects}, or "" for none.
proc layout::Tracks {pins edge} {
    variable site
    if {![llength $pins]} {
        return [list 0.0 {}]
    }
    lassign [lindex $pins 0] name x open
    set below [expr {floor(($x - $site / 2) / $site + 1e-6) * $site + $site / 2}]
    set tracks [expr {$name eq "" ? [list $x] : [list $below [expr {$below + $site}]]}]
    set best ""
    foreach track $tracks {
        set left [expr {min($x - $open, $track - 0.085)}]
        set right [expr {max($x + $open, $track + 0.085)}]
        if {$name eq ""} {
            lassign [list [expr {$x - $open}] [expr {$x + $open}]] left right
        }
        if {$left < $edge + 0.17 - 1e-6} {
            continue
        }
        set rest [Tracks [lrange $pins 1 end] $right]
        if {$rest eq ""} {
            continue
        }
        set cost [expr {abs($track - $x) + [lindex $rest 0]}]
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost [concat [list [list $left $right]] [lindex $rest 1]]]
        }
    }
    return $best
}

# ---------------------------------------------------------------------------
# Runs of any flavour
# ---------------------------------------------------------------------------

# Magic device type and diffusion contact to gate spacing (licon.11) of
# each kit flavour; lvt devices have no standard-cell type.
namespace eval layout {
    variable flavours {
        nfet_01v8     {scnmos    0.05}
        pfet_01v8_hvt {scpmoshvt 0.05}
        nfet_01v8_lvt {nfetlvt   0.055}
        pfet_01v8_lvt {pfetlvt   0.055}
    }
}

# One diffusion run whose left edge is LEFT, with gates {flavour length} in
# order and a contact column before, between and after them. Returns
# {contacts gates right}: contact centres, gate centres and the right edge
# of the diffusion.
proc layout::run {kind left bottom width gates} {
    variable cut
    variable flavours
    set x [expr {$left + $cut / 2 + 0.04}]
    set contacts [list $x]
    set devices {}
    set centres {}
    foreach gate $gates {
        lassign $gate flavour length
        if {![dict exists $flavours $flavour]} {
            error "no Magic device type for flavour '$flavour'"
        }
        lassign [dict get $flavours $flavour] type space
        set gateLeft [expr {$x + $cut / 2 + $space}]
        set gateRight [expr {$gateLeft + $length}]
        lappend devices [list $type $gateLeft $gateRight]
        lappend centres [expr {($gateLeft + $gateRight) / 2}]
        set x [expr {$gateRight + $space + $cut / 2}]
        lappend contacts $x
    }
    set right [expr {$x + $cut / 2 + 0.04}]
    set top [expr {$bottom + $width}]
    rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $left $bottom $right $top
    foreach device $devices {
        lassign $device type gateLeft gateRight
        rect $type $gateLeft $bottom $gateRight $top
    }

    # cuts up each column at 0.34 um, 0.06 um clear of the diffusion ends,
    # under li1 that reaches 0.08 um past the end cuts and keeps 0.17 um
    # from the rail straps
    variable height
    variable strap
    set type [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set low [expr {max($bottom + 0.06, $strap + 0.25)}]
    set high [expr {min($top - 0.06, $height - $strap - 0.25)}]
    set count [expr {int(floor(($high - $low - $cut) / 0.34 + 1e-6)) + 1}]
    set first [expr {$low + ($high - $low - $cut - ($count - 1) * 0.34) / 2}]
    set bottoms {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bottoms [expr {$first + $k * 0.34}]
    }
    foreach x $contacts {
        cuts $type $x $bottoms
        wire $x 0.085 [expr {$first - 0.08}] [expr {[lindex $bottoms end] + $cut + 0.08}]
    }
    return [list $contacts $centres $right]
}

# Gate poly of a run from its diffusion to a contact pad in the band
# between the strips (pc 0.19 um from ndiff and 0.235 um from pdiff), one
# pad across every gate of the run.
proc layout::gate_band {kind gates lengths bottom top} {
    variable endcap
    set low 1.075
    set pad [expr {$low - 0.08}]
    set padTop [expr {$low + 0.17 + 0.08}]
    foreach x $gates length $lengths {
        set half [expr {$length / 2}]
        if {$kind eq "n"} {
            rect poly [expr {$x - $half}] $top [expr {$x + $half}] $padTop
            rect poly [expr {$x - $half}] [expr {$bottom - $endcap}] [expr {$x + $half}] $bottom
        } else {
            rect poly [expr {$x - $half}] $pad [expr {$x + $half}] $bottom
            rect poly [expr {$x - $half}] $top [expr {$x + $half}] [expr {$top + $endcap}]
        }
    }
    set left [expr {[lindex $gates 0] - [lindex $lengths 0] / 2}]
    set right [expr {[lindex $gates end] + [lindex $lengths end] / 2}]
    set middle [expr {($left + $right) / 2}]
    rect poly [expr {min($left, $middle - 0.135)}] $pad [expr {max($right, $middle + 0.135)}] $padTop
    rect polycont [expr {$middle - 0.085}] $low [expr {$middle + 0.085}] [expr {$low + 0.17}]

    # li1 enclosed sideways, so that it keeps 0.17 um from the columns
    rect locali [expr {$middle - 0.165}] $low [expr {$middle + 0.165}] [expr {$low + 0.17}]
}

# HVTP hint over the listed x spans only, where lvt devices share the row.
proc layout::hvtp {spans} {
    variable height
    set rects {}
    foreach span $spans {
        lassign $span left right
        lappend rects [units $left] [units 1.25] [units $right] [units $height]
    }
    property MASKHINTS_HVTP [join $rects]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

proc layout::finish {name folder} {
    foreach sub {mag gds views/lef} {
        file mkdir [file join $folder $sub]
    }
    set here [pwd]
    cd [file join $folder mag]
    select top cell
    save $name
    gds write ../gds/$name.gds
    lef write ../views/lef/$name.lef
    cd $here

    # generator line ahead of Magic's own header
    set path [file join $folder views lef $name.lef]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "# $name.lef : written by Magic lef write through tcl/build_layout.tcl\n$text"
    close $handle
}
