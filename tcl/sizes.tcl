# ----------------------------------------------------------------------------
# sizes.tcl : size table look-ups shared by every writer
# ----------------------------------------------------------------------------

namespace eval sizes {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc sizes::load {} {
    variable root
    set families {}
    set sizes {}
    source [file join $root cells sizes.tcl]
    return [list $families $sizes]
}

proc sizes::cells {} {
    lassign [load] families sizes
    return [dict keys $sizes]
}

# One dict per cell: the size row with its family's entries merged in.
proc sizes::cell {name} {
    lassign [load] families sizes
    if {![dict exists $sizes $name]} {
        error "no size row for $name in cells/sizes.tcl"
    }
    set row [dict get $sizes $name]
    set family [dict get $row family]
    if {![dict exists $families $family]} {
        error "$name names family $family, which cells/sizes.tcl does not define"
    }
    return [dict merge [dict get $families $family] $row [list name $name]]
}

# Cells whose family has a layout recipe.
proc sizes::drawn {} {
    variable root
    set found {}
    foreach name [cells] {
        set family [dict get [cell $name] family]
        if {[file exists [file join $root cells $family $family.tcl]]} {
            lappend found $name
        }
    }
    return $found
}

proc sizes::device {row device} {
    if {![dict exists $row devices $device]} {
        error "[dict get $row name] has no device $device in its size row"
    }
    lassign [dict get $row devices $device] w l nf flavour
    return [dict create w $w l $l nf $nf flavour $flavour]
}

if {[info exists argv0] && [file tail $argv0] eq "sizes.tcl"} {
    puts [join [expr {$argv eq "drawn" ? [sizes::drawn] : [sizes::cells]}] " "]
}
