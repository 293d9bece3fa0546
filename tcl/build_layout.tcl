# ----------------------------------------------------------------------------
# build_layout.tcl : Magic driver that draws one cell from its recipe
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here layout.tcl]

# Magic keeps running after a script error, so every failure exits here.
if {[catch {
    set name $env(CELL)
    set row [sizes::cell $name]
    set family [dict get $row family]
    source [file join $sizes::root cells $family $family.tcl]
    set supplies {VGND VNB VPB VPWR}
    if {[dict exists $row supplies]} {
        set supplies [dict get $row supplies]
    }
    layout::start $name [dict get $row inputs] [dict get $row output] $supplies
    ${family}::draw $row
    layout::finish $name [file join $sizes::root build]
} message]} {
    puts stderr "build_layout: $message"
    exit 1
}
quit -noprompt
