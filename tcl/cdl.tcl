# ----------------------------------------------------------------------------
# cdl.tcl : CDL writer from the schematic template
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sizes.tcl]
namespace eval cdl {}

# Fills {cell} and {DEVICE.w|l|nf|flavour} of a template from one size row.
proc cdl::render {row text source} {
    set name [dict get $row name]
    set map [list "{cell}" $name]
    dict for {device size} [dict get $row devices] {
        if {[llength $size] ni {3 4} || ![string is double -strict [lindex $size 0]]
                || ![string is double -strict [lindex $size 1]] || ![string is integer -strict [lindex $size 2]]} {
            error "$name: device $device needs {W L fingers ?flavour?}, not {$size}"
        }
        lassign $size w l nf flavour
        lappend map "{$device.w}" $w "{$device.l}" $l "{$device.nf}" $nf
        if {[llength $size] == 4} {
            if {![regexp {^[np]fet_01v8(_lvt|_hvt)?$} $flavour]} {
                error "$name: device $device has no kit flavour '$flavour'"
            }
            lappend map "{$device.flavour}" $flavour
        }
    }
    set text [string map $map $text]
    if {[regexp {\{[^\}]*\}} $text unknown]} {
        error "$name: the size row gives no value for $unknown in $source"
    }
    if {![regexp -line "^\\.subckt $name " $text]} {
        error "$name: $source has no .subckt line"
    }
    set lines [lrange [split [string trimright $text \n] \n] 1 end]
    return "* $name.cdl : written by tcl/cdl.tcl from $source\n[join $lines \n]\n"
}

proc cdl::netlist {name} {
    set row [sizes::cell $name]
    set family [dict get $row family]
    set source cells/$family/$family.spice
    set path [file join $sizes::root $source]
    if {![file readable $path]} {
        error "schematic template $source is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [render $row $text $source]
}

if {[info exists argv0] && [file tail $argv0] eq "cdl.tcl"} {
    lassign $argv name out
    set text [cdl::netlist $name]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
}
