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

cleanupTests
