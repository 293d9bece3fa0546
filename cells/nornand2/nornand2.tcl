# ----------------------------------------------------------------------------
# nornand2.tcl : layout recipe of the polymorphic nornand2 family
# ----------------------------------------------------------------------------

# Three columns, left to right:
#   inputs  NM1 and NM0 below PM1 and PM0, sharing X in the middle
#   lvt     NM2 (its fingers sharing Z with the inputs) and NM3 below PM4,
#           under LVTN and with no HVTP
#   buffer  the two inverters, X to XB to Y
# Z joins the input run to NM2 on a met1 strip low in the cell, and X
# reaches the buffer on a met1 strip above the pins. Everything else is li1.

namespace eval nornand2 {
    # Diffusion contact columns: cut, enclosure and spacing to the gates
    variable cut    0.17
    variable half   0.085

    # Cut rows of the n strips, clear of the rail straps
    variable n_low  0.335
    variable z_cut  0.41

    # Top of the HVTP hint, the kit's, which every hvt gate keeps 0.18 um
    # inside
    variable hvtp_top 2.72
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
    variable hvtp_top
    set ny $layout::ndiff_y
    set py $layout::pdiff_y
    lassign [list [dict get $nmos nf] [dict get $pmos nf]] n p
    if {$p < $n || [dict get $nmos l] != [dict get $pmos l]} {
        error "an inverter takes at least its n fingers in p, at one length"
    }
    set l [dict get $nmos l]
    set n_top [expr {$ny + [dict get $nmos w]}]
    set p_top [expr {$py + [dict get $pmos w]}]
    if {$p_top > $hvtp_top - 0.18 + 1e-6} {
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
    variable cut
    variable half
    variable n_low
    variable z_cut
    variable hvtp_top
    set name [dict get $row name]
    foreach device {PM0 PM1 NM0 NM1 NM3} {
        if {[dict get [sizes::device $row $device] nf] != 1} {
            error "$name: the recipe draws $device as one finger"
        }
    }
    if {[dict get [sizes::device $row PM4] nf] != 3} {
        error "$name: the recipe draws PM4 as three fingers"
    }
    if {[dict get [sizes::device $row NM2] nf] < 2} {
        error "$name: the recipe draws NM2 as two fingers or more"
    }
    foreach pair {{PM0 PM1} {NM0 NM1}} {
        lassign $pair first second
        if {[sizes::device $row $first] ne [sizes::device $row $second]} {
            error "$name: $first and $second share one strip and must be sized alike"
        }
    }
    foreach device {PM0 NM0 NM2 NM3 PM4 MP5 MN5 MP6 MN6} {
        set $device [sizes::device $row $device]
    }
    set ny $layout::ndiff_y
    set py $layout::pdiff_y
    set sites [dict get $row sites]
    set width [layout::template $sites]

    # ------------------------------------------------------------------
    # Inputs: n strip Z | B | X | A | Z, p strip VPWR | B | X | A | VPWR
    # ------------------------------------------------------------------
    set ln [dict get $NM0 l]
    set lp [dict get $PM0 l]
    set wn [dict get $NM0 w]
    set wp [dict get $PM0 w]
    set v0 0.26
    set x1 [expr {$v0 + 0.27 + $lp}]
    set v2 [expr {$x1 + 0.27 + $lp}]
    set z0 [expr {$x1 - 0.27 - $ln}]
    set z2 [expr {$x1 + 0.27 + $ln}]
    set n_top [expr {$ny + $wn}]
    set p_bottom $py
    set p_top [expr {$py + $wp}]
    if {$p_top > $hvtp_top - 0.18 + 1e-6} {
        error "$name: PM0 and PM1 of [format %.2f $wp] um reach above the HVTP"
    }

    # gates B (left) and A (right), joined across the band by their pads
    set pad 1.075
    set bn [expr {$x1 - 0.135 - $ln}]
    set bp [expr {$x1 - 0.135 - $lp}]
    set an [expr {$x1 + 0.135}]
    gate scnmos $bn $ln $ny $n_top [expr {$ny - 0.13}] [expr {$pad + 0.22}]
    gate scpmoshvt $bp $lp $p_bottom $p_top [expr {$pad - 0.05}] [expr {$p_top + 0.13}]
    gate scnmos $an $ln $ny $n_top [expr {$ny - 0.13}] [expr {$pad + 0.22}]
    gate scpmoshvt $an $lp $p_bottom $p_top [expr {$pad - 0.05}] [expr {$p_top + 0.13}]
    layout::rect pdiff [expr {$v0 - 0.125}] $p_bottom [expr {$v2 + 0.125}] $p_top

    # pins on the li1 tracks at x = 0.23 and 1.15 um, over their contacts
    # and the met1 tracks at y = 0.85 and 1.19 um
    set pin_bottom 0.765
    set pin_top [expr {$pad + $cut + 0.08}]
    poly_contact 0.33 $pad
    layout::rect poly 0.165 [expr {$pad - 0.05}] [expr {$x1 - 0.135}] [expr {$pad + 0.22}]
    layout::pin B locali 0.085 $pin_bottom 0.415 $pin_top input signal
    li 0.085 $pin_bottom 0.415 $pin_top
    poly_contact 1.15 $pad
    layout::rect poly $an [expr {$pad - 0.05}] 1.235 [expr {$pad + 0.22}]
    layout::pin A locali 1.065 $pin_bottom 1.395 $pin_top input signal
    li 1.065 $pin_bottom 1.395 $pin_top

    # supply columns of the pull-ups, X in the middle from strip to strip;
    # their cuts keep the li1 0.17 um above the pins
    set p_low [expr {max($p_bottom + 0.06, $pin_top + 0.25)}]
    set p_high [expr {$p_top - 0.06}]
    foreach x [list $v0 $v2] {
        lassign [column p $x $p_low $p_high] bottom
        li [expr {$x - $half}] $bottom [expr {$x + $half}] $layout::height
    }
    lassign [column n $x1 $n_low [expr {$n_top - 0.06}]] x_bottom
    column p $x1 $p_low $p_high

    # ------------------------------------------------------------------
    # NM2: Z | G | VGND | G | Z ..., continuing the input strip; the lvt
    # gate keeps 0.415 um from the nearest standard gate (lvtn.3b)
    # ------------------------------------------------------------------
    set l2 [dict get $NM2 l]
    set w2 [dict get $NM2 w]
    set type2 [flavour [dict get $NM2 flavour]]
    set top2 [expr {$ny + $w2}]
    set lvtn_left [site [expr {$an + $ln + 0.18}]]
    set g2 [grid [expr {max($z2 + $half + 0.055, $an + $ln + 0.415, $lvtn_left + 0.18)}]]
    set nm2 {}
    set contacts [list $z2]
    for {set k 0} {$k < [dict get $NM2 nf]} {incr k} {
        set x [expr {$k == 0 ? $g2 : [lindex $contacts end] + $half + 0.055}]
        lappend nm2 $x
        lappend contacts [expr {$x + $l2 + 0.055 + $half}]
    }
    set c1 [lindex $contacts 1]
    set last [lindex $contacts end]
    set z_columns [list $z0]
    set ground {}
    set k 0
    foreach x $contacts {
        if {$k % 2 == 0} {
            lappend z_columns $x
        } else {
            lappend ground $x
        }
        incr k
    }

    # one diffusion, stepped down to NM2 0.075 um before its first gate
    layout::rect ndiff [expr {$z0 - 0.125}] $ny [expr {$g2 - 0.075}] $n_top
    layout::rect ndiff [expr {$z2 - $half}] $ny [expr {$last + 0.125}] $top2
    foreach x $nm2 {
        gate $type2 $x $l2 $ny $top2 [expr {$ny - 0.13}] [expr {$top2 + 0.19 + $cut + 0.05}]
    }

    # Z columns carry the met1 strip on li1 that encloses their cuts
    # sideways, clear of the G pad; VGND columns go down to the rail
    foreach x $z_columns {
        layout::rect ndiffc [expr {$x - $half}] $z_cut [expr {$x + $half}] [expr {$z_cut + $cut}]
        li [expr {$x - $half - 0.08}] $z_cut [expr {$x + $half + 0.08}] [expr {$z_cut + $cut}]
        mcon $x $z_cut
    }
    layout::rect metal1 [expr {$z0 - $half - 0.06}] [expr {$z_cut - 0.03}] [expr {[lindex $z_columns end] + $half + 0.06}] [expr {$z_cut + $cut + 0.03}]
    foreach x $ground {
        layout::rect ndiffc [expr {$x - $half}] $z_cut [expr {$x + $half}] [expr {$z_cut + $cut}]
        li [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$z_cut + $cut + 0.08}]
    }

    # ------------------------------------------------------------------
    # PM4: VGND | G | VGND | G in three fingers at the foot of the n-well,
    # so that its LVTN keeps 0.38 um from the HVTP of the row above
    # (lvtn.9); its gates meet on a pad above the strip
    # ------------------------------------------------------------------
    set l4 [dict get $PM4 l]
    set w4 [dict get $PM4 w]
    set p4_bottom $py
    set p4_top [expr {$py + $w4}]
    if {$p4_top + 0.18 > $layout::height - 0.38 + 1e-6} {
        error "$name: PM4 fingers of [format %.2f $w4] um bring its LVTN within 0.38 um of the next row's HVTP"
    }

    # left column on NM2's first VGND column, 0.27 um of diffusion spacing
    # from the pull-ups and its gate 0.74 um from their gates (lvtn.9)
    set rise [expr {max($p_bottom - $p4_top, $p4_bottom - $p_top, 0)}]
    set apart [expr {$rise >= 0.27 ? 0 : sqrt(0.27 * 0.27 - $rise * $rise)}]
    set hvtp_left [site [expr {$an + $lp + 0.18}]]
    set q0 [grid [expr {max($c1, $v2 + 0.125 + $apart + 0.125, $an + $lp + 0.74 - $half - 0.055,
        $hvtp_left + 0.38 + 0.18 - $half - 0.055)}]]
    if {$q0 - $c1 > 0.17 - 1e-6} {
        error "$name: PM4's VGND column misses NM2's at x = $c1"
    }
    set pitch4 [expr {$cut + 0.11 + $l4}]
    set q {}
    set gates4 {}
    for {set k 0} {$k <= 3} {incr k} {
        lappend q [expr {$q0 + $k * $pitch4}]
        if {$k < 3} {
            lappend gates4 [expr {$q0 + $k * $pitch4 + $half + 0.055}]
        }
    }
    lassign $q q0 q1 q2 q3
    layout::rect pdiff [expr {$q0 - 0.125}] $p4_bottom [expr {$q3 + 0.125}] $p4_top
    set t_cut [expr {$p4_top + 0.235}]
    foreach x $gates4 {
        gate pfetlvt $x $l4 $p4_bottom $p4_top [expr {$p4_bottom - 0.13}] [expr {$t_cut + $cut + 0.05}]
    }
    layout::rect poly [expr {$q0 - $half - 0.08}] [expr {$t_cut - 0.05}] [expr {[lindex $gates4 end] + $l4}] [expr {$t_cut + $cut + 0.05}]
    layout::rect polycont [expr {$q0 - $half}] $t_cut [expr {$q0 + $half}] [expr {$t_cut + $cut}]
    li [expr {$q0 - $half - 0.08}] $t_cut [expr {$q0 + $half + 0.08}] [expr {$t_cut + $cut}]

    # q0: VGND from the gate pad down to NM2's VGND column and the rail
    set q_low [expr {$p4_bottom + 0.06}]
    set q_high [expr {$p4_top - 0.06}]
    column p $q0 $q_low $q_high
    set joint [expr {$z_cut + $cut + 0.08}]
    li [expr {$q0 - $half}] $joint [expr {$q0 + $half}] [expr {$t_cut + $cut}]
    li [expr {$c1 - $half}] $joint [expr {$q0 + $half}] [expr {$joint + 0.24}]

    # q2: VGND on a met1 drop to the rail, under the X strip
    lassign [column p $q2 $q_low $q_high] q2_bottom
    mcon $q2 $q2_bottom
    layout::rect metal1 [expr {$q2 - $half - 0.03}] 0 [expr {$q2 + $half + 0.03}] [expr {$q2_bottom + $cut + 0.06}]
    set x_strip [expr {$q2_bottom + $cut + 0.06 + 0.14}]

    # ------------------------------------------------------------------
    # NM3: G | VPWR gate | VPWR, its own lvt strip, the drain column far
    # enough right for its gate pad to clear PM4
    # ------------------------------------------------------------------
    set l3 [dict get $NM3 l]
    set w3 [dict get $NM3 w]
    set type3 [flavour [dict get $NM3 flavour]]
    set top3 [expr {$ny + $w3}]
    set d1 [grid [expr {max($last + 0.52 + 0.28 + $l3, $q3 + 0.36)}]]
    set d0 [expr {$d1 - 0.28 - $l3}]
    set g3 [expr {$d0 + $half + 0.055}]
    layout::rect ndiff [expr {$d0 - 0.125}] $ny [expr {$d1 + 0.125}] $top3
    gate $type3 $g3 $l3 $ny $top3 [expr {$ny - 0.13}] [expr {$top3 + 0.13}]
    lassign [column n $d0 $n_low [expr {$top3 - 0.06}]] - d0_top
    lassign [column n $d1 $n_low [expr {$top3 - 0.06}]] d1_bottom
    li [expr {$d1 - $half}] $d1_bottom [expr {$d1 + $half}] $layout::height

    # VPWR pad on the drain column, 0.19 um above the strip, fed by a neck
    # from the gate's end
    set v_cut [expr {$top3 + 0.19}]
    layout::rect poly [expr {$g3 + $l3 - 0.15}] $top3 [expr {$g3 + $l3}] [expr {$v_cut + $cut + 0.08}]
    layout::rect poly [expr {$g3 + $l3 - 0.15}] [expr {$v_cut - 0.08}] [expr {$d1 + $half + 0.05}] [expr {$v_cut + $cut + 0.08}]
    layout::rect polycont [expr {$d1 - $half}] $v_cut [expr {$d1 + $half}] [expr {$v_cut + $cut}]

    # ------------------------------------------------------------------
    # G: the NM2 pad, NM3's source and PM4's columns q1 and q3, on one li1
    # run 0.19 um above the NM2 strip
    # ------------------------------------------------------------------
    set g_cut [expr {$top2 + 0.19}]
    set g_x [grid [expr {$q0 + 2 * $half + 0.17}]]
    layout::rect poly $g2 [expr {$g_cut - 0.05}] [expr {max([lindex $nm2 end] + $l2, $g_x + $half + 0.08)}] [expr {$g_cut + $cut + 0.05}]
    layout::rect polycont [expr {$g_x - $half}] $g_cut [expr {$g_x + $half}] [expr {$g_cut + $cut}]
    li [expr {$g_x - $half}] [expr {$g_cut - 0.08}] [expr {$g_x + $half}] [expr {$g_cut + $cut + 0.08}]
    li [expr {$g_x - $half}] $g_cut [expr {$q3 + $half}] [expr {$g_cut + $cut}]
    li [expr {$d0 - $half}] $d0_top [expr {$d0 + $half}] [expr {$g_cut + $cut}]
    foreach x [list $q1 $q3] {
        lassign [column p $x $q_low $q_high] - top
        li [expr {$x - $half}] $g_cut [expr {$x + $half}] $top
    }

    # ------------------------------------------------------------------
    # Buffer: X to XB to Y, the inverters side by side
    # ------------------------------------------------------------------
    set l5 [dict get $MN5 l]
    set lvtn_right [site [expr {$g3 + $l3 + 0.18}]]
    set hvtp_right [expr {max($g3 + $l3, [lindex $gates4 end] + $l4) + 0.18 + 0.38}]
    set e0 [grid [expr {max($d1 + 0.125 + 0.27 + 0.125, $lvtn_right + 0.18 - $half - 0.05,
        $hvtp_right + 0.18 - $half - 0.05)}]]
    set inv5 [inverter $MN5 $MP5 $e0 1.075]
    set h0 [expr {[dict get $inv5 right] + 0.27 + 0.125}]
    set inv6 [inverter $MN6 $MP6 $h0 1.075]

    # X arrives on met1 at the first inverter's pad; XB crosses to the
    # second's pad on li1 at its height
    mcon $e0 1.075
    set xb [lindex [dict get $inv5 drains] 0]
    li [expr {$xb - $half}] 1.075 [expr {$h0 + $half + 0.08}] [expr {1.075 + $cut}]

    # Y pin over the met1 tracks at y = 0.85 and 1.19 um, from the first
    # drain column to the next li1 track, joining every drain column
    set drains [dict get $inv6 drains]
    set first [lindex $drains 0]
    set track [expr {ceil(($first - $layout::site / 2) / $layout::site - 1e-6) * $layout::site + $layout::site / 2}]
    set right [expr {max($track, [lindex $drains end]) + $half}]
    layout::pin Y locali [expr {$first - $half}] 0.765 $right 1.275 output signal
    li [expr {$first - $half}] 0.765 $right 1.275
    foreach x [lrange $drains 1 end] {
        li [expr {$x - $half}] 0.765 [expr {$x + $half}] 1.6
    }

    # ------------------------------------------------------------------
    # X strip: from the input column over the lvt column to the X pad
    # ------------------------------------------------------------------
    li [expr {$x1 - $half}] $x_bottom [expr {$x1 + $half}] [expr {$x_strip + 0.2}]
    mcon $x1 [expr {$x_strip + 0.03}]
    layout::rect metal1 [expr {$x1 - $half - 0.06}] $x_strip [expr {$e0 + $half + 0.03}] [expr {$x_strip + 0.23}]
    layout::rect metal1 [expr {$e0 - $half - 0.03}] [expr {1.075 - 0.06}] [expr {$e0 + $half + 0.03}] [expr {$x_strip + 0.23}]

    # ------------------------------------------------------------------
    # Implants
    # ------------------------------------------------------------------
    set right [expr {[dict get $inv6 right] + 0.135}]
    if {$right > $width + 1e-6} {
        error "$name: the drawing needs [expr {int(ceil($right / $layout::site - 1e-9))}] sites, not $sites"
    }

    # HVTP over the hvt columns only, 0.38 um from every LVTN. LVTN of NM2
    # and NM3 reaches the bottom edge, with its sides on the site grid, and
    # over NM3 it joins PM4's. The HVTP gap over the lvt column reaches the
    # top edge: kit cells in the next row close it with their full-width
    # HVTP, but a second nornand2 there leaves HVTP sides closer than
    # 0.38 um at some offsets (signoff/pending, abutment).
    set low [expr {max(1.25, $top2 + 0.18 + 0.38)}]
    set rects [list 0 $low $hvtp_left $hvtp_top $hvtp_right 1.25 $width $hvtp_top]
    property MASKHINTS_HVTP [join [lmap v $rects {layout::units $v}]]
    set rects [list [expr {$g3 - 0.18}] 0 [expr {$g3 + $l3 + 0.18}] $layout::nwell_y]
    if {$type2 eq "nfetlvt"} {
        lappend rects $lvtn_left 0 $lvtn_right [expr {$top2 + 0.18}]
    }
    property MASKHINTS_LVTN [join [lmap v $rects {layout::units $v}]]

    # NPC: the template's band and a patch round each poly contact off it
    set npc [list 0 0.975 $width 1.345]
    foreach {x y} [list $g_x $g_cut $d1 $v_cut $q0 $t_cut] {
        lappend npc [expr {$x - $half - 0.1}] [expr {$y - 0.1}] [expr {$x + $half + 0.1}] [expr {$y + $cut + 0.1}]
    }
    property MASKHINTS_NPC [join [lmap v $npc {layout::units $v}]]
    return $width
}
