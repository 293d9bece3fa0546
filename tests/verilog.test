# ----------------------------------------------------------------------------
# verilog.test : Verilog model writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl verilog.tcl]

set case [file join $root tests cases verilog_cell.lib]
set row {name t_nand2_1 inputs {A B} output Y primitive nand}

test verilog-delays {centre-point delays, slowest side state of B for each edge} -body {
    verilog::delays [liberty::read $case t_nand2_1] $row
} -result {A 0.046 0.032 B 0.050 0.035}

test verilog-slowest-order {the slowest state wins whichever timing group comes first} -body {
    set text [read [set handle [open $case]]]
    close $handle
    # exchange the two when conditions, so the slower group of each edge moves
    set swapped [string map {{when : "A";} {when : "X";}} $text]
    set swapped [string map {{when : "!A";} {when : "A";}} $swapped]
    set swapped [string map {{when : "X";} {when : "!A";}} $swapped]
    set first [string first {when : "!A";} $swapped]
    set second [string first {when : "A";} $swapped]
    set path [makeFile $swapped swapped.lib]
    list [expr {$first < $second}] [verilog::delays [liberty::read $path t_nand2_1] $row]
} -result {1 {A 0.046 0.032 B 0.050 0.035}}

test verilog-missing-table {an arc without its cell_rise table fails} -body {
    verilog::delays [liberty::read $case t_broken_1] {name t_broken_1 inputs A output Y primitive not}
} -returnCodes error -match glob -result "*no cell_rise*"

test verilog-missing-cell {a cell missing from the Liberty fails} -body {
    liberty::read $case t_nokit_1
} -returnCodes error -match glob -result "*no cell t_nokit_1*"

test verilog-missing-file {a missing Liberty file fails} -body {
    liberty::read [file join $root tests cases no_such.lib] t_nand2_1
} -returnCodes error -match glob -result "*missing*"

test verilog-compiles {the written model compiles in Icarus with and without power pins} -body {
    set text [verilog::model $row {A 0.046 0.032 B 0.050 0.035} tests/cases/verilog_cell.lib]
    set path [makeFile $text t_nand2_1.v]
    set results {}
    foreach defines {{} {-DUSE_POWER_PINS}} {
        lappend results [catch {exec iverilog -g2012 -gspecify {*}$defines -o [file rootname $path].vvp $path 2>@1} message]
    }
    file delete [file rootname $path].vvp
    set results
} -result {0 0}

test verilog-gates {a family of two gates declares its inner wire and drives Y from the last} -body {
    set row {name t_a21oi_1 inputs {A1 A2 B1} output Y primitive {{and and0 A1 A2} {nor Y and0 B1}}}
    set text [verilog::model $row {A1 0.1 0.1 A2 0.1 0.1 B1 0.1 0.1} test.lib]
    regexp -all -inline {    (wire|and|nor) [^\n]*} $text
} -result {{    wire and0;} wire {    and (and0, A1, A2);} and {    nor (Y, and0, B1);} nor}

# ---------------------------------------------------------------------------
# Latch
# ---------------------------------------------------------------------------

set latch_case [file join $root tests cases latch_cell.lib]
set latch_row [dict replace [sizes::cell opshift_hd__sdlxtn_1] name t_sdlxtn_1 supplies {VGND VPWR}]

# The case text with every occurrence of OLD replaced, as a library of t_sdlxtn_1.
proc latch_variant {old new} {
    set handle [open $::latch_case]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "the latch case holds no $old"
    }
    return [liberty::read [makeFile [string map [list $old $new] $text] variant.lib] t_sdlxtn_1]
}

# The library with the timing groups of every pin in reverse order.
proc reversed {library} {
    lassign $library tag type arguments items
    set turned {}
    foreach item $items {
        if {[lindex $item 0] eq "g" && [lindex $item 1] in {cell pin}} {
            set item [reversed $item]
        }
        lappend turned $item
    }
    if {$type eq "pin"} {
        set timings [lsearch -all -inline -index 1 $turned timing]
        set others [lsearch -all -inline -not -index 1 $turned timing]
        set turned [concat $others [lreverse $timings]]
    }
    return [list $tag $type $arguments $turned]
}

proc latch_model {library row} {
    verilog::model $row [verilog::delays $library $row] tests/cases/latch_cell.lib [verilog::checks $library $row]
}

# Compiles MODEL with the testbench and returns its last report line.
proc latch_bench {model delays} {
    lassign $delays -> d_rise d_fall -> g_rise g_fall
    set path [makeFile $model t_sdlxtn_1.v]
    set bench [file join $::root tests cases verilog_latch_tb.v]
    set binary [file rootname $path].vvp
    exec iverilog -g2012 -gspecify -DD_RISE=$d_rise -DD_FALL=$d_fall -DG_RISE=$g_rise -DG_FALL=$g_fall \
        -o $binary $path $bench 2>@1
    set output [exec vvp -n $binary]
    file delete $binary
    return [lindex [regexp -inline -line {^checks \d+ errors \d+$} $output] 0]
}

test verilog-latch-delays {D and GATE_N arcs of Q at the table centre} -body {
    verilog::delays [liberty::read $latch_case t_sdlxtn_1] $latch_row
} -result {D 0.412 0.356 GATE_N 0.447 0.389}

test verilog-latch-checks {setup, hold and low pulse at the table centre} -body {
    verilog::checks [liberty::read $latch_case t_sdlxtn_1] $latch_row
} -result {setup_rise 0.164 hold_rise -0.092 setup_fall 0.241 hold_fall -0.153 width 0.612}

test verilog-latch-greatest {the greatest side state of each check wins in either order} -body {
    set row [dict replace $latch_row name t_sdlxtn_sides]
    set library [liberty::read $latch_case t_sdlxtn_sides]
    list [verilog::checks $library $row] [verilog::checks [reversed $library] $row]
} -result {{setup_rise 0.170 hold_rise -0.080 setup_fall 0.270 hold_fall -0.110 width 0.640}\
    {setup_rise 0.170 hold_rise -0.080 setup_fall 0.270 hold_fall -0.110 width 0.640}}

test verilog-latch-window-open {a hold 1 ps short of closing the window passes} -body {
    dict get [verilog::checks [latch_variant -0.0920 -0.1630] $latch_row] hold_rise
} -result -0.163

test verilog-latch-window-closed {setup and hold that sum to zero fail} -body {
    verilog::checks [latch_variant -0.0920 -0.1640] $latch_row
} -returnCodes error -match glob -result "*setup 0.164 and hold -0.164 of D rise leave no window"

test verilog-latch-width-least {a low pulse of 1 ps passes} -body {
    dict get [verilog::checks [latch_variant 0.6120 0.0010] $latch_row] width
} -result 0.001

test verilog-latch-width-zero {a low pulse that rounds to zero fails} -body {
    verilog::checks [latch_variant 0.6120 0.0004] $latch_row
} -returnCodes error -match glob -result "*least GATE_N low pulse 0.000 is no positive time"

test verilog-latch-missing-hold {a latch without its hold group fails} -body {
    verilog::checks [liberty::read $latch_case t_sdlxtn_nohold] [dict replace $latch_row name t_sdlxtn_nohold]
} -returnCodes error -match glob -result "*pin D has no hold_rising rise_constraint related to GATE_N"

test verilog-latch-missing-width {a latch without its pulse width group fails} -body {
    verilog::checks [latch_variant min_pulse_width max_pulse_width] $latch_row
} -returnCodes error -match glob -result "*pin GATE_N has no min_pulse_width fall_constraint*"

test verilog-latch-garbled {a constraint entry that is no number fails} -body {
    verilog::checks [liberty::read $latch_case t_sdlxtn_garbled] [dict replace $latch_row name t_sdlxtn_garbled]
} -returnCodes error -match glob -result "*'O.1', which is no number"

test verilog-latch-enable {an enable that is no active-low pin fails} -body {
    verilog::checks [liberty::read $latch_case t_sdlxtn_1] [dict replace $latch_row latch {enable GATE data D}]
} -returnCodes error -match glob -result "*enable GATE is no active-low pin"

test verilog-latch-text {the model holds its delays and checks on the enable's edges} -body {
    set text [latch_model [liberty::read $latch_case t_sdlxtn_1] $latch_row]
    regexp -all -inline -line {^        [($].*$} $text
} -result {{        (D +=> Q) = (0.412, 0.356);}\
    {        (negedge GATE_N => (Q +: D)) = (0.447, 0.389);}\
    {        $setuphold (posedge GATE_N, posedge D, 0.164, -0.092);}\
    {        $setuphold (posedge GATE_N, negedge D, 0.241, -0.153);}\
    {        $width (negedge GATE_N, 0.612);}}

test verilog-latch-supplies {a row with its own supplies gets only those power pins} -body {
    set text [latch_model [liberty::read $latch_case t_sdlxtn_1] $latch_row]
    regexp -all -inline -line {^    inout .*$} $text
} -result {{    inout  VPWR;} {    inout  VGND;}}

test verilog-latch-compiles {the latch model compiles in Icarus with and without power pins} -body {
    set path [makeFile [latch_model [liberty::read $latch_case t_sdlxtn_1] $latch_row] t_sdlxtn_1.v]
    set results {}
    foreach defines {{} {-DUSE_POWER_PINS}} {
        lappend results [catch {exec iverilog -g2012 -gspecify {*}$defines -o [file rootname $path].vvp $path 2>@1} message]
    }
    file delete [file rootname $path].vvp
    set results
} -result {0 0}

test verilog-latch-bench {the testbench sees the latch load, follow D and hold, on the Liberty delays} -body {
    set library [liberty::read $latch_case t_sdlxtn_1]
    latch_bench [latch_model $library $latch_row] [verilog::delays $library $latch_row]
} -result {checks 16 errors 0}

test verilog-latch-bench-teeth {the testbench fails a latch open while GATE_N is high, and one with slower delays} -body {
    set library [liberty::read $latch_case t_sdlxtn_1]
    set delays [verilog::delays $library $latch_row]
    set model [latch_model $library $latch_row]
    set inverted [string map {{(GATE_N === 1'b0)} {(GATE_N === 1'b1)} {(GATE_N !== 1'b1 &&} {(GATE_N !== 1'b0 &&}} $model]
    set slow [string map {{(0.412, 0.356)} {(0.432, 0.356)}} $model]
    list [latch_bench $inverted $delays] [latch_bench $slow $delays]
} -result {{checks 16 errors 8} {checks 16 errors 1}}

test verilog-latch-command {the command line writes the model of the size row's latch} -body {
    set handle [open $latch_case]
    set text [string map {t_sdlxtn_1 opshift_hd__sdlxtn_1} [read $handle]]
    close $handle
    set typical [makeFile $text opshift_hd__tt_025C_1v80.lib]
    set out [file join [temporaryDirectory] opshift_hd__sdlxtn_1.v]
    exec [info nameofexecutable] [file join $root tcl verilog.tcl] opshift_hd__sdlxtn_1 $typical $out
    set handle [open $out]
    set lines [split [read $handle] \n]
    close $handle
    file delete $out
    list [lindex $lines 0] [lsearch -inline $lines "module *"]
} -result {{// opshift_hd__sdlxtn_1.v : written by tcl/verilog.tcl from lib/opshift_hd__tt_025C_1v80.lib}\
    {module opshift_hd__sdlxtn_1 (}}

cleanupTests
