# ----------------------------------------------------------------------------
# strip.tcl : lvt test strip of the finger model, drawn in Magic
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl sizes.tcl]
source [file join [file dirname $here] tcl layout.tcl]
source [file join [file dirname $here] tcl fingers.tcl]

namespace eval strip {
    # An hvt pull-up, an lvt NMOS group and a long lvt device in a column of
    # their own, and a short lvt finger below an hvt pull-up
    variable devices {
        PA {0.42 0.50 1 pfet_01v8_hvt}
        NA {1.30 0.15 1 nfet_01v8_lvt}
        NB {0.59 0.70 1 nfet_01v8_lvt}
        NC {0.45 0.15 1 nfet_01v8_lvt}
        PB {1.00 0.15 1 pfet_01v8_hvt}
    }
    variable columns {
        {n {} p {{PA}}}
        {n {{NA} {NB}} p {} lvt 1}
        {n {{NC}} p {{PB}} below 1}
    }
}

# Gates {flavour length} and finger height of the devices of one run.
proc strip::gates {names tallest} {
    variable devices
    set gates {}
    set height 0.0
    foreach name $names {
        lassign [dict get $devices $name] w l nf flavour
        set pieces [expr {$nf * int(ceil($w / $tallest - 1e-9))}]
        set height [expr {max($height, $w * $nf / $pieces)}]
        for {set k 0} {$k < $pieces} {incr k} {
            lappend gates [list $flavour $l]
        }
    }
    return [list $gates $height]
}

# Draws the columns left to right and returns the drawn width in um and
# the x spans of the columns without lvt devices.
proc strip::draw {} {
    variable columns
    set left 0.0
    set spans {}
    foreach column $columns {
        set right $left
        foreach kind {n p} bottom [list $layout::ndiff_y $layout::pdiff_y] {
            set x $left
            foreach names [dict get $column $kind] {
                set tallest [expr {$kind eq "p" ? 1.00 :
                    ([dict exists $column below] ? $fingers::under : 0.65)}]
                lassign [gates $names $tallest] gates height
                lassign [layout::run $kind [expr {$x + 0.135}] $bottom $height $gates] contacts centres end
                layout::gate_band $kind $centres [lmap gate $gates {lindex $gate 1}] $bottom [expr {$bottom + $height}]
                set x [expr {$end + 0.135}]
            }
            set right [expr {max($right, $x)}]
        }
        if {![dict exists $column lvt]} {
            lappend spans [list $left $right]
        }
        set left $right
    }

    # HVTP keeps 0.38 um from the LVTN of a neighbouring lvt column
    set trimmed {}
    foreach span $spans {
        lassign $span low high
        lappend trimmed [list [expr {$low > 0 ? $low + 0.18 : $low}] [expr {$high < $left ? $high - 0.18 : $high}]]
    }
    return [list $left $trimmed]
}

# A test case may set strip_under to draw the lvt finger below the hvt
# pull-up taller than the model allows.
if {[catch {
    if {[info exists ::strip_under]} {
        set fingers::under $::strip_under
        dict set strip::devices NC [list $::strip_under 0.15 1 nfet_01v8_lvt]
    }
    layout::start strip {} {}
    lassign [strip::draw] drawn spans
    set sites [fingers::sites $drawn]
    layout::template $sites
    layout::hvtp $spans
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    set model [fingers::columns $strip::devices $strip::columns]
    puts [format "strip: drawn %.3f um in %d sites, model %.3f um in %d sites, %s DRC errors" \
        $drawn $sites $model [fingers::sites $model] $errors]
} message]} {
    puts stderr "strip.tcl: $message"
    exit 1
}
quit -noprompt
