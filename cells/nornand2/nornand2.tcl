# ----------------------------------------------------------------------------
# nornand2.tcl : layout recipe of the polymorphic nornand2 family
# ----------------------------------------------------------------------------

# Left to right:
#   NM3     lvt, VPWR | gate | G, its gate 0.18 um inside the LVTN, which
#           keeps 0.38 um from the left edge
#   NM2     lvt fingers low in the cell, their gates on a thin bar just
#           above the strip; the last column Z is shared with the inputs
#   PM4     lvt, over NM2 in an n-well lowered locally, its pitch a whole
#           number of NM2's so that its VGND columns stand on NM2's
#   inputs  hvt, NM1 and NM0 below PM1 and PM0, sharing X in the middle,
#           on the site grid
#   buffer  the two inverters, X to XB to Y, beside the inputs
# Row edges (architecture, section 2): HVTP covers the hvt columns and a
# full-width band against the top edge; the LVTN keeps 0.19 um from the
# top and bottom edges and 0.38 um from the left one, so the cell abuts
# the kit's cells and itself in every direction. G rises to a met1 run
# under the VPWR rail; X reaches the buffer on a short met1 strip over pin
# A; everything else is li1.

namespace eval nornand2 {
    # Diffusion contact columns: cut, enclosure and spacing to the gates
    variable cut    0.17
    variable half   0.085

    # Cut rows of the n strips, clear of the rail straps
    variable n_low  0.335
    variable z_cut  0.41
    variable lvt_cut 0.43

    # Row edges: lvt n strips start 0.18 um inside LVTN that keeps 0.19 um
    # from the bottom edge; PM4 starts 0.18 um above the n-well it lowers,
    # and its LVTN ends 0.38 um below the full-width HVTP band
    variable lvt_y    0.37
    variable pm4_y    1.355
    variable lvtn_top 1.96
    variable band     2.34
}

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

proc nornand2::li {x1 y1 x2 y2} {
    layout::rect locali $x1 $y1 $x2 $y2
}

# Diffusion cuts at X from LOW up to HIGH on a 0.34 um pitch, centred,
# under a 0.17 um li1 column that reaches 0.08 um past the end cuts.
# Returns the li1 column's bottom and top.
proc nornand2::column {kind x low high} {
    variable cut
    variable half
    set count [expr {int(floor(($high - $low - $cut) / 0.34 + 1e-6)) + 1}]
    if {$count < 1} {
        error "no room for a contact at x = $x between $low and $high"
    }
    set first [expr {$low + ($high - $low - $cut - ($count - 1) * 0.34) / 2}]
    set type [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$first + $k * 0.34}]
        layout::rect $type [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $cut}]
    }
    set bottom [expr {$first - 0.08}]
    set top [expr {$first + ($count - 1) * 0.34 + $cut + 0.08}]
    li [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    return [list $bottom $top]
}

# Poly contact with its lower edge at Y, centred on X. The poly pad
# encloses it by 0.08 um across and 0.05 um along y, the li1 by 0.08 um
# along y.
proc nornand2::poly_contact {x y} {
    variable half
    layout::rect polycont [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.17}]
    layout::rect poly [expr {$x - $half - 0.08}] [expr {$y - 0.05}] [expr {$x + $half + 0.08}] [expr {$y + 0.22}]
    li [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] [expr {$y + 0.25}]
}

# li1 to met1 contact with its lower edge at Y, centred on X.
proc nornand2::mcon {x y} {
    variable half
    layout::rect viali [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.17}]
}

# 1 where X lies within 1 pm of a value of LIST, as the columns of two
# strips come from sums of different pitches.
proc nornand2::among {x list} {
    foreach value $list {
        if {abs($x - $value) < 1e-6} {
            return 1
        }
    }
    return 0
}

# Up to the site grid.
proc nornand2::site {x} {
    return [expr {ceil($x / $layout::site - 1e-6) * $layout::site}]
}

# Up to the 5 nm grid.
proc nornand2::grid {x} {
    return [expr {ceil($x / 0.005 - 1e-6) * 0.005}]
}

# Magic device type of an NMOS flavour that the size row may give.
proc nornand2::flavour {name} {
    if {![dict exists $layout::flavours $name] || ![string match nfet* $name]} {
        error "no NMOS device type for flavour '$name'"
    }
    return [lindex [dict get $layout::flavours $name] 0]
}

# A gate of length L whose left edge is X over a strip from Y1 to Y2, with
# poly reaching from P1 to P2.
proc nornand2::gate {type x l y1 y2 p1 p2} {
    layout::rect poly $x $p1 [expr {$x + $l}] $p2
    layout::rect $type $x $y1 [expr {$x + $l}] $y2
}

# ---------------------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------------------

# An inverter whose p fingers are at least as many as its n fingers. Columns start at LEFT and alternate source and drain; the n
# gates lie under the first p gates. Every gate meets one poly bar with its
# contact at the first column, whose cut has its lower edge at PAD. Drain
# columns past the n strip come down to the Y pin height. Returns the drain
# columns and the right edge of the p strip.
proc nornand2::inverter {nmos pmos left pad} {
    variable cut
    variable half
    variable n_low
    set ny $layout::ndiff_y
    set py $layout::pdiff_y
    lassign [list [dict get $nmos nf] [dict get $pmos nf]] n p
    if {$p < $n || [dict get $nmos l] != [dict get $pmos l]} {
        error "an inverter takes at least its n fingers in p, at one length"
    }
    set l [dict get $nmos l]
    set n_top [expr {$ny + [dict get $nmos w]}]
    set p_top [expr {$py + [dict get $pmos w]}]
    if {$p_top > $layout::height - 0.18 + 1e-6} {
        error "p fingers of [dict get $pmos w] um reach above the HVTP"
    }
    set columns {}
    for {set k 0} {$k <= $p} {incr k} {
        lappend columns [expr {$left + $k * (0.27 + $l)}]
    }
    layout::rect ndiff [expr {$left - 0.125}] $ny [expr {[lindex $columns $n] + 0.125}] $n_top
    layout::rect pdiff [expr {$left - 0.125}] $py [expr {[lindex $columns end] + 0.125}] $p_top

    # gates and the pad bar
    for {set k 0} {$k < $p} {incr k} {
        set x [expr {[lindex $columns $k] + $half + 0.05}]
        if {$k < $n} {
            gate scnmos $x $l $ny $n_top [expr {$ny - 0.13}] $p_top
        }
        gate scpmoshvt $x $l $py $p_top [expr {$pad - 0.05}] [expr {$p_top + 0.13}]
    }
    layout::rect poly [expr {$left - $half - 0.08}] [expr {$pad - 0.05}] [expr {$x + $l}] [expr {$pad + $cut + 0.05}]
    layout::rect polycont [expr {$left - $half}] $pad [expr {$left + $half}] [expr {$pad + $cut}]
    li [expr {$left - $half - 0.08}] $pad [expr {$left + $half + 0.08}] [expr {$pad + $cut}]

    # sources to the rails, drains from strip to strip or down to the pin
    set p_low [expr {max($py + 0.06, $pad + $cut + 0.25)}]
    set p_cap [expr {min($p_top - 0.06, $layout::height - $layout::strap - 0.25)}]
    set drains {}
    set k 0
    foreach x $columns {
        if {$k % 2 == 0} {
            if {$k <= $n} {
                lassign [column n $x $n_low [expr {$n_low + $cut}]] - top
                li [expr {$x - $half}] 0 [expr {$x + $half}] $top
            }
            lassign [column p $x $p_low [expr {$p_top - 0.06}]] bottom
            li [expr {$x - $half}] $bottom [expr {$x + $half}] $layout::height
        } else {
            lassign [column p $x [expr {$py + 0.06}] $p_cap] - top
            if {$k <= $n} {
                lassign [column n $x $n_low [expr {$n_top - 0.06}]] bottom
            } else {
                set bottom 0.765
            }
            li [expr {$x - $half}] $bottom [expr {$x + $half}] $top
            lappend drains $x
        }
        incr k
    }
    return [dict create drains $drains right [expr {[lindex $columns end] + 0.125}]]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc nornand2::draw {row} {
    set width [layout::template [dict get $row sites]]
    set implants [body $row "" $width]
    foreach layer {HVTP LVTN PSDM NPC} {
        property MASKHINTS_$layer [join [lmap v [dict get $implants $layer] {layout::units $v}]]
    }
    return $width
}

# The gate from its left edge to WIDTH, its devices named PREFIX and the
# family's own names in the size row. Returns the implant rectangles
# (HVTP, LVTN, PSDM and NPC, as x1 y1 x2 y2 lists), the li1 pads of the
# pins (A, B and Y, x1 y1 x2 y2) and the x of the last PM4 VGND column,
# whose li1 rises to 1.73 um, for a cell that draws it as a piece.
proc nornand2::body {row prefix width} {
    variable cut
    variable half
    variable n_low
    variable z_cut
    variable lvt_cut
    variable lvt_y
    variable pm4_y
    variable lvtn_top
    variable band
    set name [dict get $row name]
    foreach device {PM0 PM1 NM0 NM1 NM3} {
        if {[dict get [sizes::device $row $prefix$device] nf] != 1} {
            error "$name: the recipe draws $prefix$device as one finger"
        }
    }
    foreach pair {{PM0 PM1} {NM0 NM1}} {
        lassign $pair first second
        if {[sizes::device $row $prefix$first] ne [sizes::device $row $prefix$second]} {
            error "$name: $prefix$first and $prefix$second share one strip and must be sized alike"
        }
    }
    foreach device {PM0 NM0 NM2 NM3 CG PM4 MP5 MN5 MP6 MN6} {
        set $device [sizes::device $row $prefix$device]
    }
    set ny $layout::ndiff_y
    set py $layout::pdiff_y
    set lvtn_left 0.38

    # ------------------------------------------------------------------
    # NM3: VPWR | VPWR gate | G, the first strip, its gate 0.18 um inside
    # the LVTN, which keeps 0.38 um from the left edge
    # ------------------------------------------------------------------
    set l3 [dict get $NM3 l]
    set w3 [dict get $NM3 w]
    set type3 [flavour [dict get $NM3 flavour]]
    set top3 [expr {$lvt_y + $w3}]
    set g3 [expr {$lvtn_left + 0.18}]
    if {$top3 + 0.125 > 1.015 + 1e-6} {
        # its NSDM rises above the template's, so it keeps 0.38 um from the
        # NSDM of a tap's n-tap beside the left edge (nsdm.1)
        set g3 [expr {max($g3, 0.35 + 0.125 + 0.055 + $half)}]
    }

    # An NM3 that reaches within 0.34 um of the template's n-well stands in
    # CG's notch, which leaves 0.84 um of n-well against the left edge.
    set tall3 [expr {$top3 > $layout::nwell_y - 0.34 + 1e-6}]
    if {$tall3} {
        set g3 [expr {max($g3, 0.84 - $layout::nwell_x + 0.34 + 0.125 + 0.055 + $half)}]
    }
    set d1 [expr {$g3 - 0.055 - $half}]
    set d0 [expr {$g3 + $l3 + 0.055 + $half}]
    layout::rect ndiff [expr {$d1 - 0.125}] $lvt_y [expr {$d0 + 0.125}] $top3
    gate $type3 $g3 $l3 $lvt_y $top3 [expr {$lvt_y - 0.13}] [expr {$top3 + 0.13}]
    foreach x [list $d0 $d1] {
        layout::rect ndiffc [expr {$x - $half}] $lvt_cut [expr {$x + $half}] [expr {$lvt_cut + $cut}]
    }

    # gate to VPWR: a neck from its left end to a pad on the drain column,
    # which rises to the rail
    set v_cut [expr {$top3 + 0.19}]
    layout::rect poly $g3 $top3 [expr {$g3 + 0.15}] [expr {$v_cut + $cut + 0.08}]
    layout::rect poly [expr {$d1 - $half - 0.05}] [expr {$v_cut - 0.08}] [expr {$g3 + 0.15}] [expr {$v_cut + $cut + 0.08}]
    layout::rect polycont [expr {$d1 - $half}] $v_cut [expr {$d1 + $half}] [expr {$v_cut + $cut}]
    li [expr {$d1 - $half}] [expr {$lvt_cut - 0.08}] [expr {$d1 + $half}] $layout::height

    # ------------------------------------------------------------------
    # CG: G | VPWR gate | G ..., on NM3's G column and taller than NM3, in
    # a notch of the n-well raised 0.34 um above it. Its gates meet on a
    # bar above the strip, with the contact over the first gate, whose li1
    # rises to the rail between the G columns.
    # ------------------------------------------------------------------
    set wc [dict get $CG w]
    set lc [dict get $CG l]
    set typec [flavour [dict get $CG flavour]]
    set c_top [expr {$lvt_y + $wc}]
    if {$c_top + 0.34 > $layout::height + $layout::nwell_x - 0.84 + 1e-6} {
        error "$name: CG of [format %.2f $wc] um leaves the n-well above it under 0.84 um"
    }
    if {$wc < $w3 || $lc < 0.40} {
        error "$name: CG must be at least as wide as NM3 and 0.40 um long"
    }
    # The first gate clears NM3's G column and keeps 0.25 um of diffusion
    # beside it where the strip rises above NM3 (poly.7); each next gate
    # clears the G column before it.
    set c_left [expr {$g3 + $l3 + 0.075}]
    set g_columns [list $d0]
    set gatesc {}
    set x [expr {max($d0 + $half + 0.055, $c_left + 0.25)}]
    for {set k 0} {$k < [dict get $CG nf]} {incr k} {
        lappend gatesc $x
        lappend g_columns [expr {$x + $lc + 0.055 + $half}]
        set x [expr {[lindex $g_columns end] + $half + 0.055}]
    }
    set g_last [lindex $g_columns end]
    set c_right [expr {$g_last + 0.125}]
    layout::rect ndiff $c_left $lvt_y $c_right $c_top
    set c_cut [expr {$c_top + 0.19}]
    foreach x $gatesc {
        gate $typec $x $lc $lvt_y $c_top [expr {$lvt_y - 0.13}] [expr {$c_cut + $cut + 0.08}]
    }
    layout::rect poly [lindex $gatesc 0] [expr {$c_cut - 0.08}] [expr {[lindex $gatesc end] + $lc}] [expr {$c_cut + $cut + 0.08}]
    set c_x [grid [expr {[lindex $gatesc 0] + $lc / 2}]]
    layout::rect polycont [expr {$c_x - $half}] $c_cut [expr {$c_x + $half}] [expr {$c_cut + $cut}]
    li [expr {$c_x - $half}] [expr {$c_cut - 0.08}] [expr {$c_x + $half}] $layout::height
    # cuts only below the template's NPC band, which takes no diffusion cut
    foreach x [lrange $g_columns 1 end] {
        column n $x [expr {$lvt_y + 0.06}] 0.885
    }
    set notch [expr {$tall3 ? $d1 - 0.125 - 0.34 : $c_left - 0.34}]
    layout::erase nwell $notch [expr {$layout::nwell_y - 0.01}] [expr {$c_right + 0.34}] [expr {$c_top + 0.34}]

    # ------------------------------------------------------------------
    # NM2: its gates meet on a thin bar just above the strip, low enough
    # for PM4 to sit above it, with the contact on a pad between NM3 and
    # NM2, 0.19 um from NM3's diffusion; the last column is Z, shared with
    # the inputs
    # ------------------------------------------------------------------
    set l2 [dict get $NM2 l]
    set w2 [dict get $NM2 w]
    set nf2 [dict get $NM2 nf]
    set type2 [flavour [dict get $NM2 flavour]]
    set top2 [expr {$lvt_y + $w2}]
    set bar [expr {$top2 + 0.075}]
    if {$bar + 0.15 + 0.21 > $pm4_y - 0.13 + 1e-6} {
        error "$name: NM2 fingers of [format %.2f $w2] um leave no room for their bar under PM4"
    }
    set g_cut [expr {$top2 + 0.19}]
    set g_x [grid [expr {$g_last + 0.125 + 0.19 + $half}]]
    set c0 [grid [expr {max($g_last + 0.52, $g_x + $half + 0.08 - 0.055)}]]
    set pitch2 [expr {$l2 + 2 * 0.055 + $cut}]
    set contacts {}
    set nm2 {}
    for {set k 0} {$k <= $nf2} {incr k} {
        set x [expr {$c0 + $k * $pitch2}]
        lappend contacts $x
        if {$k < $nf2} {
            lappend nm2 [expr {$x + $half + 0.055}]
        }
    }
    set last [lindex $contacts end]
    set z_columns {}
    set ground {}
    foreach x [lreverse $contacts] {
        if {[llength $z_columns] == [llength $ground]} {
            lappend z_columns $x
        } else {
            lappend ground $x
        }
    }
    set ground [lreverse $ground]
    foreach x $nm2 {
        gate $type2 $x $l2 $lvt_y $top2 [expr {$lvt_y - 0.13}] [expr {$bar + 0.15}]
    }
    layout::rect poly [expr {$g_x - $half - 0.08}] $bar [expr {[lindex $nm2 end] + $l2}] [expr {$bar + 0.15}]
    layout::rect poly [expr {$g_x - $half - 0.08}] [expr {$g_cut - 0.05}] [expr {$g_x + $half + 0.08}] [expr {$g_cut + $cut + 0.05}]
    layout::rect polycont [expr {$g_x - $half}] $g_cut [expr {$g_x + $half}] [expr {$g_cut + $cut}]

    # ------------------------------------------------------------------
    # PM4 over NM2, in the n-well lowered to 0.18 um below its diffusion,
    # its LVTN 0.38 um below the HVTP band. Its pitch is a whole number of
    # NM2's, and its VGND columns stand on NM2's and share their drop to
    # the rail; its G columns rise.
    # ------------------------------------------------------------------
    set l4 [dict get $PM4 l]
    set w4 [dict get $PM4 w]
    set nf4 [dict get $PM4 nf]
    set p4_top [expr {$pm4_y + $w4}]
    if {$p4_top + 0.18 > $lvtn_top + 1e-6} {
        error "$name: PM4 fingers of [format %.2f $w4] um bring its LVTN within 0.38 um of the HVTP band"
    }
    set pitch4 [expr {$l4 + 2 * 0.055 + $cut}]
    set ratio [expr {round($pitch4 / $pitch2)}]
    if {$ratio < 1 || abs($ratio * $pitch2 - $pitch4) > 1e-6} {
        error "$name: PM4's pitch of [format %.3f $pitch4] um is no whole number of NM2's ([format %.3f $pitch2] um)"
    }

    # first VGND column of NM2 whose PM4 gate clears the pad by 0.21 um
    set start ""
    foreach x $ground {
        if {$x + $half + 0.055 >= $g_x + $half + 0.08 + 0.21 - 1e-6} {
            set start $x
            break
        }
    }
    if {$start eq "" || $start + $nf4 * $pitch4 > $last + 1e-6} {
        error "$name: PM4 of $nf4 fingers does not fit over NM2's VGND columns"
    }
    set q {}
    set g4 {}
    set v4 {}
    set gates4 {}
    for {set k 0} {$k <= $nf4} {incr k} {
        set x [expr {$start + $k * $pitch4}]
        lappend q $x
        if {$k % 2 == 0} {
            lappend v4 $x
        } else {
            lappend g4 $x
        }
        if {$k < $nf4} {
            lappend gates4 [expr {$x + $half + 0.055}]
        }
    }
    set q0 [lindex $q 0]
    set q_last [lindex $q end]
    layout::rect pdiff [expr {$q0 - 0.125}] $pm4_y [expr {$q_last + 0.125}] $p4_top
    set t_cut [expr {$p4_top + 0.235}]
    foreach x $gates4 {
        gate pfetlvt $x $l4 $pm4_y $p4_top [expr {$pm4_y - 0.13}] [expr {$t_cut + $cut + 0.05}]
    }
    set p4_cut [expr {$pm4_y + ($w4 - $cut) / 2}]
    foreach x $q {
        layout::rect pdiffc [expr {$x - $half}] $p4_cut [expr {$x + $half}] [expr {$p4_cut + $cut}]
    }

    # gates to VGND on a bar above the strip, its contact on the first
    # VGND column
    set v_first [lindex $v4 0]
    layout::rect poly [expr {$v_first - $half - 0.08}] [expr {$t_cut - 0.05}] [expr {[lindex $gates4 end] + $l4}] [expr {$t_cut + $cut + 0.05}]
    layout::rect polycont [expr {$v_first - $half}] $t_cut [expr {$v_first + $half}] [expr {$t_cut + $cut}]
    li [expr {$v_first - $half - 0.08}] $t_cut [expr {$v_first + $half + 0.08}] [expr {$t_cut + $cut}]

    # NM2's VGND columns go down to the rail, up to PM4's cuts where they
    # stand under it; its Z columns carry the met1 strip on li1 that
    # encloses their cuts sideways. The lvt strip's cuts sit 0.06 um above
    # its diffusion edge.
    foreach x $ground {
        layout::rect ndiffc [expr {$x - $half}] $lvt_cut [expr {$x + $half}] [expr {$lvt_cut + $cut}]
        set top [expr {$lvt_cut + $cut + 0.08}]
        if {abs($x - $v_first) < 1e-6} {
            set top [expr {$t_cut + $cut}]
        } elseif {[among $x $v4]} {
            set top [expr {$p4_cut + $cut + 0.08}]
        }
        li [expr {$x - $half}] 0 [expr {$x + $half}] $top
    }

    # ------------------------------------------------------------------
    # G: NM3's source, the bar's contact and PM4's G columns rise to a met1
    # run under the VPWR rail, which it couples to, so that a falling
    # supply pulls G down with it
    # ------------------------------------------------------------------
    set g_run [expr {$layout::height - $layout::rail - 0.14 - 0.23}]
    set g_mcon [expr {$g_run + 0.03}]
    foreach x [concat $g_columns [list $g_x] $g4] {
        set bottom [expr {$x <= $g_last ? $lvt_cut - 0.08 : ($x == $g_x ? $g_cut - 0.08 : $p4_cut - 0.08)}]
        li [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$g_mcon + $cut + 0.08}]
        mcon $x $g_mcon
    }
    layout::rect metal1 [expr {$d0 - $half - 0.06}] $g_run [expr {[lindex $g4 end] + $half + 0.06}] [expr {$g_run + 0.23}]

    # ------------------------------------------------------------------
    # Inputs on the site grid: n strip Z | B | X | A | Z, p strip VPWR |
    # B | X | A | VPWR, their hvt gates 0.74 um from NM2's last gate (LVTN
    # enclosure, LVTN to HVTP and HVTP enclosure)
    # ------------------------------------------------------------------
    set ln [dict get $NM0 l]
    set lp [dict get $PM0 l]
    set wn [dict get $NM0 w]
    set wp [dict get $PM0 w]
    set lvtn_right [grid [expr {max([lindex $nm2 end] + $l2, $g_last - $half - 0.055, [lindex $gates4 end] + $l4) + 0.18}]]
    set hvtp_left [grid [expr {$lvtn_right + 0.38}]]
    set ox [site [expr {max($hvtp_left + 0.18 - 0.395, $last + 0.5 - 0.26 - $lp + $ln)}]]
    set v0 [expr {$ox + 0.26}]
    set x1 [expr {$v0 + 0.27 + $lp}]
    set v2 [expr {$x1 + 0.27 + $lp}]
    set z0 [expr {$x1 - 0.27 - $ln}]
    set z2 [expr {$x1 + 0.27 + $ln}]
    set n_top [expr {$ny + $wn}]
    set p_top [expr {$py + $wp}]
    if {$p_top > $layout::height - 0.18 + 1e-6} {
        error "$name: PM0 and PM1 of [format %.2f $wp] um reach above the HVTP"
    }
    set pad 1.075
    set bn [expr {$x1 - 0.135 - $ln}]
    set bp [expr {$x1 - 0.135 - $lp}]
    set an [expr {$x1 + 0.135}]
    if {$bp < $hvtp_left + 0.18 - 1e-6 || $bn < $lvtn_right + 0.18 - 1e-6} {
        error "$name: the B gates lie too near the LVTN"
    }
    gate scnmos $bn $ln $ny $n_top [expr {$ny - 0.13}] [expr {$pad + 0.22}]
    gate scpmoshvt $bp $lp $py $p_top [expr {$pad - 0.05}] [expr {$p_top + 0.13}]
    gate scnmos $an $ln $ny $n_top [expr {$ny - 0.13}] [expr {$pad + 0.22}]
    gate scpmoshvt $an $lp $py $p_top [expr {$pad - 0.05}] [expr {$p_top + 0.13}]
    layout::rect pdiff [expr {$v0 - 0.125}] $py [expr {$v2 + 0.125}] $p_top

    # one n diffusion from NM2 to the inputs, stepped down 0.075 um past
    # NM2's last gate
    layout::rect ndiff [expr {$c0 - 0.125}] $lvt_y [expr {$last + 0.125}] $top2
    layout::rect ndiff [expr {[lindex $nm2 end] + $l2 + 0.075}] $ny [expr {$z2 + 0.125}] $n_top

    # pins on the li1 tracks over their contacts and the met1 tracks at
    # y = 0.85 and 1.19 um
    set pin_bottom 0.765
    set pin_top [expr {$pad + $cut + 0.08}]
    poly_contact [expr {$ox + 0.33}] $pad
    layout::rect poly [expr {$ox + 0.165}] [expr {$pad - 0.05}] [expr {$x1 - 0.135}] [expr {$pad + 0.22}]
    layout::pin B locali [expr {$ox + 0.085}] $pin_bottom [expr {$ox + 0.415}] $pin_top input signal
    li [expr {$ox + 0.085}] $pin_bottom [expr {$ox + 0.415}] $pin_top
    poly_contact [expr {$ox + 1.15}] $pad
    layout::rect poly $an [expr {$pad - 0.05}] [expr {$ox + 1.235}] [expr {$pad + 0.22}]
    layout::pin A locali [expr {$ox + 1.065}] $pin_bottom [expr {$ox + 1.395}] $pin_top input signal
    li [expr {$ox + 1.065}] $pin_bottom [expr {$ox + 1.395}] $pin_top

    # supply columns of the pull-ups, X in the middle from strip to strip
    set p_low [expr {max($py + 0.06, $pin_top + 0.25)}]
    set p_high [expr {$p_top - 0.06}]
    foreach x [list $v0 $v2] {
        lassign [column p $x $p_low $p_high] bottom
        li [expr {$x - $half}] $bottom [expr {$x + $half}] $layout::height
    }
    lassign [column n $x1 $n_low [expr {$n_top - 0.06}]] x_bottom
    lassign [column p $x1 $p_low $p_high] - x_top

    # Z columns of NM2 and the inputs
    foreach x [concat $z_columns [list $z0 $z2]] {
        set y [expr {$x < $z0 ? $lvt_cut : $z_cut}]
        layout::rect ndiffc [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $cut}]
        li [expr {$x - $half - 0.08}] $y [expr {$x + $half + 0.08}] [expr {$y + $cut}]
        mcon $x $y
    }
    layout::rect metal1 [expr {[lindex $z_columns end] - $half - 0.06}] [expr {$z_cut - 0.03}] \
        [expr {$z2 + $half + 0.06}] [expr {$lvt_cut + $cut + 0.03}]
    # ------------------------------------------------------------------
    # Buffer: X to XB to Y, beside the inputs so that X stays short
    # ------------------------------------------------------------------
    set e0 [grid [expr {max(max($v2, $z2) + 0.52, $ox + 1.395 + 0.17 + $half + 0.08)}]]
    set inv5 [inverter $MN5 $MP5 $e0 $pad]
    set h0 [expr {[dict get $inv5 right] + 0.27 + 0.125}]
    set inv6 [inverter $MN6 $MP6 $h0 $pad]
    set xb [lindex [dict get $inv5 drains] 0]
    li [expr {$xb - $half}] $pad [expr {$h0 + $half + 0.08}] [expr {$pad + $cut}]

    # X on met1 over pin A, from the X column's top to the first pad
    set x_mcon [expr {$x_top - $cut - 0.03}]
    li [expr {$x1 - $half}] $x_bottom [expr {$x1 + $half}] $x_top
    mcon $x1 $x_mcon
    mcon $e0 $pad
    layout::rect metal1 [expr {$x1 - $half - 0.03}] [expr {$x_mcon - 0.06}] [expr {$e0 + $half + 0.03}] [expr {$x_mcon + $cut + 0.06}]
    layout::rect metal1 [expr {$e0 - $half - 0.03}] [expr {$pad - 0.06}] [expr {$e0 + $half + 0.03}] [expr {$x_mcon + $cut + 0.06}]

    # Y pin over the met1 tracks at y = 0.85 and 1.19 um, from the first
    # drain column to the next li1 track, joining every drain column
    set drains [dict get $inv6 drains]
    set first [lindex $drains 0]
    set track [expr {ceil(($first - $layout::site / 2) / $layout::site - 1e-6) * $layout::site + $layout::site / 2}]
    set right [expr {max($track, [lindex $drains end]) + $half}]
    set y_pin [list [expr {$first - $half}] 0.765 $right 1.275]
    layout::pin Y locali {*}$y_pin output signal
    li [expr {$first - $half}] 0.765 $right 1.275
    foreach x [lrange $drains 1 end] {
        li [expr {$x - $half}] 0.765 [expr {$x + $half}] 1.6
    }

    # ------------------------------------------------------------------
    # Wells and implants
    # ------------------------------------------------------------------
    set right [expr {[dict get $inv6 right] + 0.135}]
    if {$right > $width + 1e-6} {
        error "$name: the drawing needs [expr {int(ceil($right / $layout::site - 1e-9))}] sites, not [expr {round($width / $layout::site)}]"
    }

    # n-well lowered under PM4
    layout::rect nwell [expr {$q0 - 0.125 - 0.18}] [expr {$pm4_y - 0.18}] [expr {$q_last + 0.125 + 0.18}] $layout::nwell_y

    # HVTP over the hvt columns and in a band against the top edge, every
    # edge 0.38 um from the LVTN; the hole under the band reaches the left
    # edge. LVTN over the lvt devices, 0.19 um from the top and bottom
    # edges and 0.38 um from the left one: one region when NM2 and NM3 are
    # both lvt, one over NM2 and PM4 alone when only NM2 is, else PM4's
    # band with NM3's column where NM3 is lvt, so that no standard-threshold
    # NMOS lies under it
    set hvtp [list $hvtp_left 1.25 $width $layout::height 0 $band $width $layout::height]
    set lvt2 [string match *_lvt [dict get $NM2 flavour]]
    set lvt3 [string match *_lvt [dict get $NM3 flavour]]
    if {$lvt2 && $lvt3} {
        set lvtn [list $lvtn_left 0.19 $lvtn_right $lvtn_top]
    } elseif {$lvt2} {
        set left [grid [expr {min([lindex $nm2 0], $q0 - 0.125) - 0.18}]]
        set lvtn [list $left 0.19 $lvtn_right $lvtn_top]
    } else {
        set lvtn [list $lvtn_left [expr {$pm4_y - 0.18}] $lvtn_right $lvtn_top]
        if {$lvt3} {
            lappend lvtn $lvtn_left 0.19 [grid [expr {$g_last - $half - 0.055 + 0.18}]] $lvtn_top
        }
    }

    # PSDM down to 0.125 um below PM4's diffusion
    set n_left [expr {$tall3 ? $d1 - 0.25 : $c_left - 0.125}]
    set n_right [expr {$c_right + 0.125}]
    set psdm [list 0 1.355 $n_left 2.91 $n_right 1.355 $width 2.91 $n_left [expr {$c_top + 0.125}] $n_right 2.91 \
        [expr {$q0 - 0.25}] [expr {$pm4_y - 0.125}] [expr {$q_last + 0.25}] 1.355]

    # NPC: the template's band and a patch round each poly contact off it
    set npc [list 0 0.975 $width 1.345]
    foreach {x y} [list $g_x $g_cut $d1 $v_cut $v_first $t_cut $c_x $c_cut] {
        set bottom [expr {$y - 0.1}]
        set top [expr {$y + $cut + 0.1}]
        # a patch less than 0.27 um from the band joins it (npc.2)
        if {$bottom > 1.345 && $bottom < 1.345 + 0.27} {
            set bottom 1.345
        }
        if {$top < 0.975 && $top > 0.975 - 0.27} {
            set top 0.975
        }
        lappend npc [expr {$x - $half - 0.1}] $bottom [expr {$x + $half + 0.1}] $top
    }
    set pads [dict create B [list [expr {$ox + 0.085}] $pin_bottom [expr {$ox + 0.415}] $pin_top] \
        A [list [expr {$ox + 1.065}] $pin_bottom [expr {$ox + 1.395}] $pin_top] Y $y_pin]
    return [dict create HVTP $hvtp LVTN $lvtn PSDM $psdm NPC $npc pads $pads vgnd [lindex $v4 end]]
}
