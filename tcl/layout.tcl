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
}

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

# Magic's internal unit is 5 nm after scalegrid 1 2.
proc layout::units {microns} {
    return [expr {round($microns * 200.0)}]
}

proc layout::rect {type x1 y1 x2 y2} {
    box [units $x1] [units $y1] [units $x2] [units $y2]
    paint $type
}

# Ports are numbered in the kit's order, which is alphabetical.
proc layout::pin {name type x1 y1 x2 y2 class use {shape ""}} {
    variable ports
    box [units $x1] [units $y1] [units $x2] [units $y2]
    label $name c $type
    port make [expr {[lsearch -exact $ports $name] + 1}]
    port class $class
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
}

# ---------------------------------------------------------------------------
# Row template
# ---------------------------------------------------------------------------

proc layout::start {name signals} {
    variable ports [lsort [concat $signals {VGND VNB VPB VPWR}]]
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
    set width [expr {$sites * $site}]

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
    pin VNB pwell [expr {$site / 2 - $strap}] 0.2 [expr {$site / 2 + $strap}] 0.37 inout ground
    pin VPB nwell [expr {$site / 2 - $strap}] 2.0 [expr {$site / 2 + $strap}] 2.17 inout power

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
