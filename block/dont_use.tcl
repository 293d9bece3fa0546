# ----------------------------------------------------------------------------
# dont_use.tcl : kit logic cells that the block must not use
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] tally.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh block/dont_use.tcl KIT_LIBERTY"
    exit 2
}

set handle [open [lindex $argv 0]]
set text [read $handle]
close $handle

set names [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} \
    [join [regexp -all -inline -line {^\s*cell\s*\(.*$} $text] \n]]]
if {[llength $names] < 100} {
    puts stderr "only [llength $names] kit cells in [lindex $argv 0]"
    exit 1
}

set forbidden {}
foreach name $names {
    if {[tally::kind $name] eq "logic"} {
        lappend forbidden $name
    }
}
puts [join $forbidden " "]
