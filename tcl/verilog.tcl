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

# Active-low enable pin of a latch row, from its Liberty enable "!PIN".
proc verilog::enable {row} {
    set name [dict get $row name]
    if {![regexp {^!(\w+)$} [dict get $row latch enable] -> pin]} {
        error "$name: enable [dict get $row latch enable] is no active-low pin"
    }
    return $pin
}

# Greatest value at the table centre of one constraint over the timing
# groups of PIN related to RELATED and of TYPE.
proc verilog::constraint {cell pin related type kind} {
    set found {}
    foreach timing [liberty::timings [liberty::pin $cell $pin] $related] {
        if {[liberty::attribute $timing timing_type ""] ne $type} {
            continue
        }
        set value [liberty::centre [liberty::table $timing $kind]]
        if {$found eq "" || $value > $found} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "[liberty::name $cell]: pin $pin has no $type $kind related to $related"
    }
    return $found
}

# Timing checks of a latch in ns: setup and hold of data against the
# closing edge for each data edge, and the least open pulse of the enable.
proc verilog::checks {library row} {
    set name [dict get $row name]
    set cell [liberty::cell $library $name]
    set data [dict get $row latch data]
    set enable [enable $row]
    set found {}
    foreach edge {rise fall} {
        set setup [format %.3f [constraint $cell $data $enable setup_rising ${edge}_constraint]]
        set hold [format %.3f [constraint $cell $data $enable hold_rising ${edge}_constraint]]
        # Either limit may be negative, but a window whose limits sum to
        # zero or less checks nothing.
        if {$setup + $hold <= 0} {
            error "$name: setup $setup and hold $hold of $data ${edge} leave no window"
        }
        lappend found setup_$edge $setup hold_$edge $hold
    }
    set width [format %.3f [constraint $cell $enable $enable min_pulse_width fall_constraint]]
    if {$width <= 0} {
        error "$name: least $enable low pulse $width is no positive time"
    }
    lappend found width $width
    return $found
}

proc verilog::model {row delays source {checks {}}} {
    set name [dict get $row name]
    set output [dict get $row output]
    set inputs [dict get $row inputs]
    set supplies {VPWR VGND VPB VNB}
    if {[dict exists $row supplies]} {
        set supplies [lmap supply $supplies {expr {$supply in [dict get $row supplies] ? $supply : [continue]}}]
    }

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
    if {[dict exists $row latch]} {
        return "[join $lines \n]\n[latch $row $delays $checks]"
    }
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

# Body of a latch model: a level-sensitive state, Q through a buffer, and
# the delays and timing checks.
proc verilog::latch {row delays checks} {
    set output [dict get $row output]
    set data [dict get $row latch data]
    set enable [enable $row]
    set lines [list "    reg state;" ""]
    lappend lines "    // an unknown $enable keeps the state only where $data agrees with it"
    lappend lines "    always @($data or $enable)"
    lappend lines "        if ($enable === 1'b0)" "            state = $data;"
    lappend lines "        else if ($enable !== 1'b1 && state !== $data)" "            state = 1'bx;" ""
    lappend lines "    buf ($output, state);" "" "    specify"
    foreach {input rise fall} $delays {
        if {$input eq $enable} {
            lappend lines "        (negedge $enable => ($output +: $data)) = ($rise, $fall);"
        } else {
            lappend lines "        ($input +=> $output) = ($rise, $fall);"
        }
    }
    foreach {edge word} {rise posedge fall negedge} {
        set setup [dict get $checks setup_$edge]
        set hold [dict get $checks hold_$edge]
        lappend lines "        \$setuphold (posedge $enable, $word $data, $setup, $hold);"
    }
    lappend lines "        \$width (negedge $enable, [dict get $checks width]);"
    lappend lines "    endspecify" "" "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq "verilog.tcl"} {
    lassign $argv name typical out
    set row [sizes::cell $name]
    set library [liberty::read $typical $name]
    set checks {}
    if {[dict exists $row latch]} {
        set checks [verilog::checks $library $row]
    }
    set text [verilog::model $row [verilog::delays $library $row] lib/[file tail $typical] $checks]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
}
