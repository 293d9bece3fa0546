# ----------------------------------------------------------------------------
# sdlxtn.tcl : layout recipe of the self-destroying latch
# ----------------------------------------------------------------------------

# Left to right, each piece on whole sites:
#   T    tap
#   AO   always-off gate, a nornand2 body with A as GATE_N and B on VGND
#   T    tap
#   IG   inverter AO_Y to GI, fed over li1 from AO's Y
#   GS   set gate, a nornand2 body, A on DB and B on GI, Y is S
#   SQ   storage NOR, R and QBN to QN
#   SB   storage NOR, S and QN to QBN
#   IQ   inverter QBN to Q
#   T    tap
#   GR   reset gate, a nornand2 body drawn mirrored, A on D and B on GI,
#        Y is R
#   T    tap
#   ID   inverter D to DB, its input the D pin
# The nornand2 bodies keep their own row edges, so every junction is one
# that the gate already meets beside itself, the plain cells and the kit's
# tap. The cell is too wide to take the row's taps at both ends only (every
# device within 15 um of one), so it carries its own, which keep every
# device within 13 um of one, and has no VPB or VNB pin. The set and reset
# gates face the storage pair, so that S and R stay short.
# Nets between pieces run on met2 tracks at y = 0.55 (S), 1.00 (R),
# 1.35 (DB) and 1.80 (GI) um, and QBN on 2.15 um inside the storage. D
# runs on met1 at 0.77 to 0.91 um, between NM2's Z strip and the pads.

source [file join $sizes::root cells nornand2 nornand2.tcl]

namespace eval sdlxtn {
    variable half  0.085
    variable pad   1.075

    # met2 tracks, and the centre of D's met1 run
    variable track_s   0.55
    variable track_db  1.35
    variable track_r   1.00
    variable track_d   0.885
    variable track_gi  1.80
    variable track_qbn 2.15
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# li1 to met1 contact centred on (X, Y), with its met1 cover, which
# reaches 0.06 um past the cut along y, or along x where ALONG is x.
proc sdlxtn::mcon {x y {along y}} {
    variable half
    lassign [expr {$along eq "x" ? {0.06 0.03} : {0.03 0.06}}] dx dy
    layout::rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    layout::rect metal1 [expr {$x - $half - $dx}] [expr {$y - $half - $dy}] [expr {$x + $half + $dx}] [expr {$y + $half + $dy}]
}

# met1 to met2 via centred on (X, Y). met1 reaches 0.03 um further along
# y and met2 along x, the direction of its track.
proc sdlxtn::via {x y} {
    layout::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    layout::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    layout::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# met1 column of width 0.26 um at X from Y1 to Y2.
proc sdlxtn::riser {x y1 y2} {
    layout::rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# A contact at (X, Y) on li1, raised to a via on TRACK.
proc sdlxtn::drop {x y track} {
    mcon $x $y
    riser $x $y $track
    via $x $track
}

# met2 track from X1 to X2.
proc sdlxtn::run {x1 x2 track} {
    layout::rect metal2 [expr {min($x1, $x2)}] [expr {$track - 0.07}] [expr {max($x1, $x2)}] [expr {$track + 0.07}]
}

# x of a piece's local X, for a piece {origin width} drawn mirrored about
# its middle where width is not 0.
proc sdlxtn::place {piece x} {
    lassign $piece origin width
    return [expr {$width > 0 ? $origin + $width - $x : $origin + $x}]
}

# Middle of a piece's pad {x1 y1 x2 y2}.
proc sdlxtn::middle {piece pad} {
    lassign $pad x1 - x2
    return [place $piece [expr {($x1 + $x2) / 2}]]
}

# ---------------------------------------------------------------------------
# Pieces
# ---------------------------------------------------------------------------

# Tap on one site: a p tap to VGND in the p-well and an n tap to VPWR in
# the n-well. Returns its implants.
proc sdlxtn::tap {} {
    layout::rect psubdiff 0.145 0.32 0.315 0.85
    layout::rect psubdiffcont 0.145 0.50 0.315 0.67
    nornand2::li 0.145 0 0.315 0.75
    layout::rect nsubdiff 0.145 1.52 0.315 2.405
    foreach y {1.70 2.04} {
        layout::rect nsubdiffcont 0.145 $y 0.315 [expr {$y + 0.17}]
    }
    nornand2::li 0.145 1.62 0.315 $layout::height
    set site $layout::site
    return [dict create NSDM [list 0 -0.19 $site 0.19 0 1.395 $site 2.53] \
        PSDM [list 0 0.19 $site 0.975 0 2.53 $site 2.91] HVTP [list 0 1.25 $site $layout::height] \
        NPC [list 0 0.975 $site 1.345]]
}

# Inverter of the devices PREFIX_MN and PREFIX_MP on three sites, its
# input pad on the li1 track at 0.69 um. Returns the drain's x, local.
proc sdlxtn::inverter {row prefix} {
    variable pad
    set inverter [nornand2::inverter [sizes::device $row ${prefix}_MN] [sizes::device $row ${prefix}_MP] 0.69 $pad]
    set drains [dict get $inverter drains]
    if {[llength $drains] != 1 || [dict get $inverter right] > 3 * $layout::site - 0.135 + 1e-6} {
        error "[dict get $row name]: $prefix must be one finger on three sites"
    }
    return [lindex $drains 0]
}

# Two-input NOR of PREFIX_MN0, _MN1 (parallel) and PREFIX_MP0, _MP1
# (series, MP0 at the output) on three sites. B drives the left gate and
# A the right one. The n strip has VGND at both ends and the output in
# the middle, which rises and turns right to the p strip's output column
# above the pins.
proc sdlxtn::nor2 {row prefix} {
    variable half
    variable pad
    set name [dict get $row name]
    foreach pair {{MN0 MN1} {MP0 MP1}} {
        lassign $pair first second
        if {[sizes::device $row ${prefix}_$first] ne [sizes::device $row ${prefix}_$second]} {
            error "$name: ${prefix}_$first and ${prefix}_$second share one strip and must be sized alike"
        }
    }
    set n [sizes::device $row ${prefix}_MN0]
    set p [sizes::device $row ${prefix}_MP0]
    if {[dict get $n nf] != 1 || [dict get $p nf] != 1 || [dict get $n l] != [dict get $p l]} {
        error "$name: $prefix is drawn as one finger per device, at one length"
    }
    set l [dict get $n l]
    set ny $layout::ndiff_y
    set py $layout::pdiff_y
    set n_top [expr {$ny + [dict get $n w]}]
    set p_top [expr {$py + [dict get $p w]}]
    set columns [list 0.27 [expr {0.27 + 0.27 + $l}] [expr {0.27 + 2 * (0.27 + $l)}]]
    lassign $columns c0 c1 c2
    layout::rect ndiff [expr {$c0 - 0.125}] $ny [expr {$c2 + 0.125}] $n_top
    layout::rect pdiff [expr {$c0 - 0.125}] $py [expr {$c2 + 0.125}] $p_top
    set gates {}
    foreach x [list $c0 $c1] {
        set g [expr {$x + $half + 0.05}]
        lappend gates $g
        nornand2::gate scnmos $g $l $ny $n_top [expr {$ny - 0.13}] $py
        nornand2::gate scpmoshvt $g $l $py $p_top $n_top [expr {$p_top + 0.13}]
    }

    # B pad over the first column, A pad over the last, each 0.105 um
    # from the side so that pads of neighbouring pieces keep the poly
    # spacing; the pins start 0.17 um above the VGND columns
    lassign $gates gb ga
    nornand2::poly_contact $c0 $pad
    layout::rect poly [expr {$c0 - 0.165}] [expr {$pad - 0.05}] [expr {$gb + $l}] [expr {$pad + 0.22}]
    nornand2::poly_contact $c2 $pad
    layout::rect poly $ga [expr {$pad - 0.05}] [expr {$c2 + 0.165}] [expr {$pad + 0.22}]
    set pin_top [expr {$pad + 0.25}]
    set b_pin [list [expr {$c0 - 0.165}] 0.80 [expr {$c0 + 0.165}] $pin_top]
    layout::pin B locali {*}$b_pin input signal
    nornand2::li {*}$b_pin
    set a_pin [list [expr {$c2 - 0.165}] 0.80 [expr {$c2 + 0.165}] $pin_top]
    layout::pin A locali {*}$a_pin input signal
    nornand2::li {*}$a_pin

    # VGND at both ends of the n strip, VPWR at the left of the p strip
    foreach x [list $c0 $c2] {
        lassign [nornand2::column n $x [expr {$ny + 0.06}] [expr {$n_top - 0.06}]] - top
        nornand2::li [expr {$x - $half}] 0 [expr {$x + $half}] $top
    }
    set p_low [expr {max($py + 0.06, $pin_top + 0.25)}]
    lassign [nornand2::column p $c0 $p_low [expr {$p_top - 0.06}]] bottom
    nornand2::li [expr {$c0 - $half}] $bottom [expr {$c0 + $half}] $layout::height

    # output
    lassign [nornand2::column n $c1 [expr {$ny + 0.06}] [expr {$n_top - 0.06}]] y_bottom
    lassign [nornand2::column p $c2 $p_low [expr {$p_top - 0.06}]] p_bottom p_high
    nornand2::li [expr {$c1 - $half}] $y_bottom [expr {$c1 + $half}] $p_high
    nornand2::li [expr {$c1 - $half}] $p_bottom [expr {$c2 + $half}] $p_high
    layout::pin Y locali [expr {$c1 - $half}] 0.765 [expr {$c1 + $half}] $pin_top output signal
    return [dict create B $c0 A $c2 Y $c1 turn [list [expr {$c2}] [expr {($p_bottom + $p_high) / 2}]]]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc sdlxtn::draw {row} {
    variable half
    variable pad
    variable track_s
    variable track_db
    variable track_r
    variable track_d
    variable track_gi
    variable track_qbn
    set name [dict get $row name]
    # Each polymorphic gate takes the sites of opshift_hd__nornand2_1.
    # nornand2::body fails where the latch's own sizes need more.
    set body [dict get [sizes::cell opshift_hd__nornand2_1] sites]
    set site $layout::site
    set sites [dict get $row sites]

    # piece origins
    set x 0.0
    set taps {}
    foreach {piece count} [list T 1 AO $body T 1 IG 3 GS $body SQ 3 SB 3 IQ 3 T 1 GR $body T 1 ID 3] {
        if {$piece eq "T"} {
            lappend taps $x
            set x [expr {$x + $site}]
            continue
        }
        set at($piece) $x
        set x [expr {$x + $count * $site}]
    }
    set needed [expr {round($x / $site)}]
    if {$needed != $sites} {
        error "$name: the pieces take $needed sites, not $sites"
    }
    set width [layout::template $sites]
    set implants [dict create NSDM {} HVTP {} LVTN {} PSDM {} NPC {}]
    set body_width [expr {$body * $site}]

    # ------------------------------------------------------------------
    # Pieces
    # ------------------------------------------------------------------
    # GR is mirrored, so that its inputs and output face the storage pair
    set flip [dict create AO 0 GS 0 GR $body_width]
    foreach {piece renames} {AO {A GATE_N} GS {} GR {}} {
        layout::piece $at($piece) $renames [dict get $flip $piece]
        set drawn [nornand2::body $row ${piece}_ $body_width]
        set pads($piece) [dict get $drawn pads]
        set vgnd($piece) [dict get $drawn vgnd]
        foreach layer {HVTP LVTN PSDM NPC} {
            foreach {x1 y1 x2 y2} [dict get $drawn $layer] {
                lassign [layout::span $x1 $x2] left right
                dict lappend implants $layer $left $y1 $right $y2
            }
        }
        set pieces($piece) [list $at($piece) [dict get $flip $piece]]
    }
    foreach piece {IG ID IQ} {
        layout::piece $at($piece) {}
        set drain($piece) [expr {[inverter $row $piece] + $at($piece)}]
    }
    foreach piece {SQ SB} {
        layout::piece $at($piece) {}
        set nor($piece) [nor2 $row $piece]
    }
    foreach x $taps {
        layout::piece $x {}
        dict for {layer rects} [tap] {
            foreach {x1 y1 x2 y2} $rects {
                dict lappend implants $layer [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2
            }
        }
    }
    layout::whole

    # plain pieces take the template's implants, and every piece but the
    # taps its NSDM
    foreach piece {IG ID SQ SB IQ} {
        set left $at($piece)
        set right [expr {$left + 3 * $site}]
        dict lappend implants HVTP $left 1.25 $right $layout::height
        dict lappend implants PSDM $left 1.355 $right 2.91
        dict lappend implants NPC $left 0.975 $right 1.345
    }
    foreach piece {AO IG GS ID GR SQ SB IQ} count [list $body 3 $body 3 $body 3 3 3] {
        dict lappend implants NSDM $at($piece) -0.19 [expr {$at($piece) + $count * $site}] 1.015
    }
    foreach layer {NSDM HVTP LVTN PSDM NPC} {
        property MASKHINTS_$layer [join [lmap v [dict get $implants $layer] {layout::units $v}]]
    }

    # ------------------------------------------------------------------
    # Always-off gate: B to the last PM4 VGND column, Y to IG on li1
    # ------------------------------------------------------------------
    set b [middle $pieces(AO) [dict get $pads(AO) B]]
    set ground [place $pieces(AO) $vgnd(AO)]
    mcon $b 1.0
    mcon $ground 1.0
    layout::rect metal1 [expr {$ground - $half - 0.03}] 0.855 [expr {$b + $half + 0.03}] 1.145
    lassign [dict get $pads(AO) Y] - - y_right
    set y_right [place $pieces(AO) $y_right]
    nornand2::li [expr {$y_right - 0.17}] $pad [expr {$at(IG) + 0.69 + $half + 0.08}] [expr {$pad + 0.17}]

    # ------------------------------------------------------------------
    # GI to the B pads of both gating gates
    # ------------------------------------------------------------------
    drop $drain(IG) 1.695 $track_gi
    set ends [list $drain(IG)]
    foreach piece {GS GR} {
        set x [middle $pieces($piece) [dict get $pads($piece) B]]
        drop $x [expr {$pad + 0.165}] $track_gi
        lappend ends $x
    }
    run [lindex $ends 0] [lindex $ends end] $track_gi

    # ------------------------------------------------------------------
    # D pin on ID's input, D to GR's A on met1 and DB to GS's A
    # ------------------------------------------------------------------
    # D stays on li1 and met1: a router via on a met2 piece of the pin could
    # land within the cut spacing of a via of ours, which the LEF does not
    # show.
    set d_pin [list [expr {$at(ID) + 0.69 - 0.165}] 0.765 [expr {$at(ID) + 0.69 + 0.165}] [expr {$pad + 0.25}]]
    nornand2::li {*}$d_pin
    layout::pin D locali {*}$d_pin input signal
    set d [expr {$at(ID) + 0.69}]
    set x [middle $pieces(GR) [dict get $pads(GR) A]]
    foreach end [list $d $x] {
        mcon $end $track_d x
    }
    layout::rect metal1 [expr {min($d, $x)}] [expr {$track_d - 0.115}] [expr {max($d, $x)}] [expr {$track_d + 0.025}]

    # DB meets GS's A pad by a via at the height of R's track, which does
    # not pass GS, so that its met1 stays clear of X's met1 strap over the
    # pad.
    drop $drain(ID) $track_db $track_db
    set x [middle $pieces(GS) [dict get $pads(GS) A]]
    mcon $x [expr {$pad + 0.105}]
    via $x $track_r
    layout::rect metal2 [expr {$x - 0.07}] $track_r [expr {$x + 0.07}] [expr {$track_db + 0.07}]
    run $drain(ID) $x $track_db

    # ------------------------------------------------------------------
    # S and R to the storage pair
    # ------------------------------------------------------------------
    foreach {gate storage track from to} [list GS SB $track_s 0.885 0.90 GR SQ $track_r 1.0 1.0] {
        lassign [dict get $pads($gate) Y] x1
        set y [place $pieces($gate) [expr {$x1 + $half}]]
        drop $y $from $track
        set x [expr {$at($storage) + [dict get $nor($storage) A]}]
        drop $x $to $track
        run $y $x $track
    }

    # ------------------------------------------------------------------
    # Storage: QN to SB's B on met1 above SQ's A, QBN to SQ's B and IQ
    # on met2
    # ------------------------------------------------------------------
    lassign [dict get $nor(SQ) turn] x y
    set x [expr {$at(SQ) + $x}]
    mcon $x $y
    set b [expr {$at(SB) + [dict get $nor(SB) B]}]
    mcon $b [expr {$pad + 0.105}]
    layout::rect metal1 [expr {$x - $half - 0.03}] [expr {$y - $half - 0.06}] [expr {$b + $half + 0.03}] [expr {$y + $half + 0.06}]
    layout::rect metal1 [expr {$b - $half - 0.03}] [expr {$pad + 0.105 - $half - 0.06}] [expr {$b + $half + 0.03}] [expr {$y + $half + 0.06}]

    lassign [dict get $nor(SB) turn] x y
    set x [expr {$at(SB) + $x - 0.2}]
    drop $x $y $track_qbn
    set b [expr {$at(SQ) + [dict get $nor(SQ) B]}]
    drop $b [expr {$pad + 0.105}] $track_qbn
    set q [expr {$at(IQ) + 0.69}]
    drop $q [expr {$pad + $half}] $track_qbn
    run $b $q $track_qbn

    # ------------------------------------------------------------------
    # Q pin over the output inverter's drain
    # ------------------------------------------------------------------
    set track [expr {(floor($drain(IQ) / $site) + 0.5) * $site}]
    set q_pin [list [expr {$drain(IQ) - $half}] 0.765 [expr {max($track, $drain(IQ)) + $half}] 1.275]
    nornand2::li {*}$q_pin
    layout::pin Q locali {*}$q_pin output signal
    return $width
}
