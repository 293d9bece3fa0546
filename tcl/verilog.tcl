# ----------------------------------------------------------------------------
# verilog.tcl : Verilog model writer with delays from Liberty
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here liberty.tcl]
namespace eval verilog {}

# Specify delays in ns, of the slowest side state at the table centre, so
# that each lies within its table's range.
proc verilog::delays {library row} {
    set name [dict get $row name]
    set output [liberty::pin [liberty::cell $library $name] [dict get $row output]]
    set found {}
    foreach input [dict get $row inputs] {
        set rise [dict get [liberty::slowest $output $input cell_rise] delay]
        set fall [dict get [liberty::slowest $output $input cell_fall] delay]
        foreach delay [list $rise $fall] {
            if {![string is double -strict $delay] || $delay <= 0} {
                error "$name: delay $delay from $input is no positive time"
            }
        }
        lappend found $input [format %.3f $rise] [format %.3f $fall]
    }
    return $found
}

proc verilog::model {row delays source} {
    set name [dict get $row name]
    set output [dict get $row output]
    set inputs [dict get $row inputs]
    set supplies {VPWR VGND VPB VNB}

    set lines [list "// $name.v : written by tcl/verilog.tcl from $source" \
                   "`timescale 1ns / 1ps" "" "`celldefine" "module $name ("]
    lappend lines "    [join [concat $output $inputs] ",\n    "]"
    lappend lines "`ifdef USE_POWER_PINS" "    ," "    [join $supplies ",\n    "]" "`endif" ");" ""
    lappend lines "    output $output;"
    foreach input $inputs {
        lappend lines "    input  $input;"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    foreach supply $supplies {
        lappend lines "    inout  $supply;"
    }
    lappend lines "`endif" ""
    set primitive [dict get $row primitive]
    if {[llength $primitive] == 1} {
        lappend lines "    $primitive ([join [concat $output $inputs] {, }]);" ""
    } else {
        foreach gate $primitive {
            if {[lindex $gate 1] ne $output} {
                lappend lines "    wire [lindex $gate 1];"
            }
        }
        foreach gate $primitive {
            lappend lines "    [lindex $gate 0] ([join [lrange $gate 1 end] {, }]);"
        }
        lappend lines ""
    }
    lappend lines "    specify"
    foreach {input rise fall} $delays {
        lappend lines "        ($input => $output) = ($rise, $fall);"
    }
    lappend lines "    endspecify" "" "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq "verilog.tcl"} {
    lassign $argv name typical out
    set row [sizes::cell $name]
    set library [liberty::read $typical $name]
    set text [verilog::model $row [verilog::delays $library $row] lib/[file tail $typical]]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
}
