# ----------------------------------------------------------------------------
# fingers.tcl : cell width estimate from fingers on the row template
# ----------------------------------------------------------------------------

namespace eval fingers {
    variable site     0.46

    # Tallest finger of each diffusion strip of the template
    variable strip    {n 0.65 p 1.00}

    # An lvt NMOS finger below the template's HVTP strip (y = 1.25 um) keeps
    # its LVTN, grown 0.18 um round the gate, 0.38 um from HVTP (lvtn.9), so
    # the finger ends at y = 0.69 um and starts at the strip's 0.235 um.
    variable under    0.45

    # Along a run: one contact column between gates (a 0.17 um cut and its
    # spacing to the gates, 0.05 um beside the kit's standard-cell devices
    # and 0.055 um beside lvt ones, licon.11), the two outer cuts with their
    # diffusion enclosure, and the diffusion spacing, half on each side.
    variable contact  {nfet_01v8 0.27 pfet_01v8_hvt 0.27 nfet_01v8_lvt 0.28 pfet_01v8_lvt 0.28}
    variable ends     0.25
    variable spacing  0.27
}

# Kind (n or p) and flavour of a device of a size row; a device without a
# flavour takes the family template's, nfet_01v8 or pfet_01v8_hvt.
proc fingers::kind {device size} {
    lassign $size w l nf flavour
    if {$flavour eq ""} {
        set flavour [expr {[regexp {^(N|MN)} $device] ? "nfet_01v8" : "pfet_01v8_hvt"}]
    }
    if {$flavour ni {nfet_01v8 pfet_01v8_hvt nfet_01v8_lvt pfet_01v8_lvt}} {
        error "$device: no finger model for flavour '$flavour'"
    }
    return [list [string index $flavour 0] $flavour]
}

# Fingers of one device: its finger count times the pieces that its width
# needs within TALLEST.
proc fingers::count {size tallest} {
    lassign $size w l nf
    if {![string is double -strict $w] || ![string is double -strict $l]
            || ![string is integer -strict $nf] || $w <= 0 || $l <= 0 || $nf < 1} {
        error "device size {$size} is not {W L fingers}"
    }
    return [expr {$nf * int(ceil($w / $tallest - 1e-9))}]
}

# Length of one diffusion run of devices that share contact columns, each
# finger on the contacted pitch of its own gate length. BELOW is 1 where the
# run lies below hvt pull-ups.
proc fingers::run {devices names below} {
    variable strip
    variable under
    variable contact
    variable ends
    variable spacing
    set length [expr {$ends + $spacing}]
    foreach name $names {
        set size [dict get $devices $name]
        lassign [kind $name $size] kind flavour
        set tallest [dict get $strip $kind]
        if {$below && $flavour eq "nfet_01v8_lvt"} {
            set tallest $under
        }
        set l [lindex $size 1]
        set length [expr {$length + [count $size $tallest] * ($l + [dict get $contact $flavour])}]
    }
    return $length
}

proc fingers::side {devices runs below} {
    set length 0.0
    foreach names $runs {
        set length [expr {$length + [run $devices $names $below]}]
    }
    return $length
}

# Width in um of columns of runs, each column {n RUNS p RUNS ?below 1?}:
# the columns lie side by side and each is as wide as its longer side.
# "below 1" puts the column's n runs below hvt pull-ups.
proc fingers::columns {devices columns} {
    set width 0.0
    foreach column $columns {
        set below [expr {[dict exists $column below] && [dict get $column below]}]
        set n [side $devices [dict get $column n] $below]
        set p [side $devices [dict get $column p] 0]
        set width [expr {$width + max($n, $p)}]
    }
    return $width
}

proc fingers::sites {microns} {
    variable site
    return [expr {int(ceil($microns / $site - 1e-9))}]
}

# ---------------------------------------------------------------------------
# Families
# ---------------------------------------------------------------------------

# Two-input gates: one column, the n and p strips sharing both gates.
proc fingers::two_input {devices} {
    set n [lsort [lmap name [dict keys $devices] {expr {[string match MN* $name] ? $name : [continue]}}]]
    set p [lsort [lmap name [dict keys $devices] {expr {[string match MP* $name] ? $name : [continue]}}]]
    return [columns $devices [list [list n [list $n] p [list $p]]]]
}

# nornand2 in the narrower of two floorplans. Both place the inputs
# (NM0, NM1 and a standard NM2 sharing Z, below PM0 and PM1) on the left
# and the buffer (MN5 and MN6 below MP5 and MP6) on the right. NM3 and an
# lvt NM2 each need a run of their own, since they share no diffusion node
# with their neighbours or differ in implant.
#   apart   NM2 and NM3 lie in a middle column below PM4, under LVTN and
#           with no HVTP, so their fingers use the whole n strip
#   shared  every run packs along its side; lvt NMOS fingers lie below hvt
#           pull-ups and are held to the shorter finger
proc fingers::nornand2 {devices} {
    # the template fixes PM4 as pfet_01v8_lvt
    dict set devices PM4 [list {*}[lrange [dict get $devices PM4] 0 2] pfet_01v8_lvt]
    set lvt [expr {[lindex [kind NM2 [dict get $devices NM2]] 1] eq "nfet_01v8_lvt"}]
    set inputs [expr {$lvt ? {NM0 NM1} : {NM0 NM1 NM2}}]
    set middle [expr {$lvt ? {{NM2} {NM3}} : {{NM3}}}]

    set apart [columns $devices [list \
        [list n [list $inputs] p {{PM0 PM1}}] \
        [list n $middle p {{PM4}}] \
        [list n {{MN5 MN6}} p {{MP5 MP6}}]]]

    # ends aligned on the shared input and buffer gates
    set n [expr {[run $devices $inputs 1] + [side $devices $middle 1] + [run $devices {MN5 MN6} 1]}]
    set p [side $devices {{PM0 PM1} {PM4} {MP5 MP6}} 0]
    set ends [expr {max([run $devices $inputs 1], [run $devices {PM0 PM1} 0])
        + max([run $devices {MN5 MN6} 1], [run $devices {MP5 MP6} 0])}]
    set shared [expr {max($n, $p, $ends)}]
    return [dict create apart $apart shared $shared width [expr {min($apart, $shared)}]]
}

# Estimated width in um of a size row of a known family.
proc fingers::width {row} {
    set devices [dict get $row devices]
    switch [dict get $row family] {
        nand2 - nor2 {
            return [two_input $devices]
        }
        nornand2 {
            return [dict get [nornand2 $devices] width]
        }
        default {
            error "[dict get $row name]: no finger model for family [dict get $row family]"
        }
    }
}
