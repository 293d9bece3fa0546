# ----------------------------------------------------------------------------
# liberty.test : Liberty reader, writer and table look-ups
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liberty.tcl]
set cases [file join $root tests cases]
set work [file join $root build char tests liberty]
file delete -force $work
file mkdir $work

proc kitPath {} {
    global env
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

proc close_to {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Timing group from RELATED with one 2 x 2 cell_rise table and a when.
proc timingGroup {related when rows} {
    set values [lmap row $rows {liberty::quote [join $row ", "]}]
    return [list g timing {} [list \
        [list g cell_rise [list [liberty::quote del_1_2_2]] [list \
            [list c index_1 [list [liberty::quote "0.01, 1.5"]]] \
            [list c index_2 [list [liberty::quote "0.0005, 0.16"]]] \
            [list c values $values]]] \
        [list a related_pin [liberty::quote $related]] \
        [list a when [liberty::quote $when]]]]
}

# ---------------------------------------------------------------------------
# Kit Liberty
# ---------------------------------------------------------------------------

set kit [liberty::read [kitPath] sky130_fd_sc_hd__nand2_1]
set nand2 [liberty::cell $kit sky130_fd_sc_hd__nand2_1]
set output [liberty::pin $nand2 Y]

test kit-header "header attributes of the kit's tt Liberty" -body {
    list [liberty::attribute $kit time_unit] [liberty::complex $kit capacitive_load_unit] \
        [liberty::attribute $kit nom_voltage]
} -result {1ns {1.0000000000 pf} 1.8000000000}

test kit-cell "area, leakage and pin capacitance of sky130_fd_sc_hd__nand2_1" -body {
    list [liberty::area $nand2] [liberty::leakage $nand2] \
        [liberty::capacitance [liberty::pin $nand2 A]] \
        [liberty::capacitance [liberty::pin $nand2 B] rise_capacitance]
} -result {3.7536000000 0.0021179600 0.0023150000 0.0024280000}

test kit-table "corner and centre entries of the A to Y cell_fall table" -body {
    set table [liberty::table [lindex [liberty::timings $output A] 0] cell_fall]
    list [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
        [lindex [dict get $table values] 0 0] [lindex [dict get $table values] 6 6] \
        [liberty::centre $table] [liberty::at $table 0.01 0.0005]
} -result {7 7 0.0206305000 1.3854335000 0.1038626 0.0206305}

test kit-rise "B to Y cell_rise differs from its cell_fall" -body {
    set timing [lindex [liberty::timings $output B] 0]
    list [lindex [dict get [liberty::table $timing cell_rise] values] 0 0] \
        [lindex [dict get [liberty::table $timing cell_fall] values] 0 0]
} -result {0.0314335000 0.0249171000}

test kit-missing-cell "a cell that the file lacks fails" -body {
    liberty::read [kitPath] nokit_nand2_1
} -returnCodes error -match glob -result "*has no cell nokit_nand2_1"

test kit-missing-file "a missing file fails with its name" -body {
    liberty::read [file join $cases liberty_absent.lib]
} -returnCodes error -match glob -result "*liberty_absent.lib is missing*"

# ---------------------------------------------------------------------------
# Corrupt files
# ---------------------------------------------------------------------------

test corrupt-braces "an unclosed group fails" -body {
    liberty::read [file join $cases liberty_corrupt.lib]
} -returnCodes error -match glob -result "*liberty_corrupt.lib line *unbalanced braces*"

test corrupt-value "an attribute with no value fails" -body {
    liberty::read [file join $cases liberty_novalue.lib]
} -returnCodes error -match glob -result "*liberty_novalue.lib line 5: attribute area has no value"

test corrupt-short-table "a table short of values fails" -body {
    set timing [lindex [liberty::timings [liberty::pin [liberty::cell \
        [liberty::read [file join $cases liberty_short.lib]] broken] Y]] 0]
    liberty::table $timing cell_rise
} -returnCodes error -match glob -result "*holds 3 values for a 2 x 2 index"

test corrupt-number "a table entry that is no number fails" -body {
    set timing [lindex [liberty::timings [liberty::pin [liberty::cell \
        [liberty::read [file join $cases liberty_short.lib]] broken] Y]] 0]
    liberty::table $timing cell_fall
} -returnCodes error -match glob -result "*'x1.2', which is no number"

test corrupt-stray "a stray closing brace fails" -body {
    liberty::parse "library (x) \{ a : 1; \} \}"
} -returnCodes error -match glob -result "*closes no group"

test corrupt-empty-argument "an empty value in a list fails" -body {
    liberty::parse "library (x) \{ index_1 (\"1\", ); \}"
} -returnCodes error -match glob -result "*empty value in index_1*"

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

set square [dict create index_1 {1.0 3.0} index_2 {10.0 20.0} values {{1.0 2.0} {3.0 8.0}}]

test at-grid "grid points are returned as they stand" -body {
    list [liberty::at $square 1.0 10.0] [liberty::at $square 3.0 20.0] [liberty::at $square 3.0 10.0]
} -result {1.0 8.0 3.0}

test at-between "the middle is the mean of the four corners" -body {
    liberty::at $square 2.0 15.0
} -result 3.5

test at-one-axis "halfway along the slew only" -body {
    liberty::at $square 2.0 20.0
} -result 5.0

test at-beyond "points past the last index extrapolate linearly" -body {
    list [liberty::at $square 5.0 10.0] [liberty::at $square 1.0 30.0]
} -result {5.0 3.0}

test centre-even "the centre of an even index lies between its middle entries" -body {
    liberty::centre $square
} -result 3.5

test at-one-dimension "power_inputs tables have index_1 only" -body {
    set group [liberty::parse "pin (A) \{ rise_power (p) \{ index_1 (\"0.01, 0.03\"); values (\"1.0, 3.0\"); \} \}"]
    close_to [liberty::at [liberty::table $group rise_power] 0.02] 2.0
} -result 1

# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

set slow {{0.02 0.90} {0.30 1.50}}
set fast {{0.01 0.80} {0.20 1.20}}

test slowest-second "the slower side state wins when it comes second" -body {
    set pin [list g pin [list [liberty::quote Y]] [list [timingGroup A1 !B1 $fast] [timingGroup A1 B1 $slow]]]
    set found [liberty::slowest $pin A1 cell_rise]
    list [dict get $found when] [close_to [dict get $found delay] 0.68]
} -result {B1 1}

test slowest-first "the slower side state wins when it comes first" -body {
    set pin [list g pin [list [liberty::quote Y]] [list [timingGroup A1 B1 $slow] [timingGroup A1 !B1 $fast]]]
    set found [liberty::slowest $pin A1 cell_rise]
    list [dict get $found when] [close_to [dict get $found delay] 0.68]
} -result {B1 1}

test slowest-point "at a given point the order can change" -body {
    set crossed {{0.05 0.70} {0.30 1.10}}
    set pin [list g pin [list [liberty::quote Y]] [list [timingGroup A1 B1 $slow] [timingGroup A1 !B1 $crossed]]]
    list [dict get [liberty::slowest $pin A1 cell_rise 0.01 0.0005] when] \
        [dict get [liberty::slowest $pin A1 cell_rise 1.5 0.16] when]
} -result {!B1 B1}

test slowest-none "a pin with no such table fails" -body {
    set pin [list g pin [list [liberty::quote Y]] [list [timingGroup A1 B1 $slow]]]
    liberty::slowest $pin A2 cell_rise
} -returnCodes error -match glob -result "*no cell_rise table related to A2"

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

test round-trip-kit "the kit cell written and read again is unchanged" -body {
    set path [liberty::write [file join $work kit_nand2.lib] $kit "kit_nand2.lib : copy for the test"]
    expr {[liberty::read $path] eq $kit}
} -result 1

test round-trip-text "a written file reads back to the same text" -body {
    set group [list g library [list [liberty::quote test]] [list \
        [list a time_unit [liberty::quote 1ns]] \
        [list c capacitive_load_unit [list [liberty::number 1] [liberty::quote pf]]] \
        [list g cell [list [liberty::quote c1]] [list \
            [list a area [liberty::number 3.7536]] \
            [list g pin [list [liberty::quote Y]] [list [timingGroup A B {{0.1 0.2} {0.3 0.4}}]]]]]]]
    set first [liberty::write [file join $work first.lib] $group "first.lib : written by the test"]
    set again [liberty::read $first]
    set second [liberty::write [file join $work second.lib] $again "first.lib : written by the test"]
    set handle [open $first]
    set a [read $handle]
    close $handle
    set handle [open $second]
    set b [read $handle]
    close $handle
    list [expr {$again eq $group}] [expr {$a eq $b}] [string range $a 0 36] \
        [liberty::at [liberty::table [lindex [liberty::timings [liberty::pin [liberty::cell $again c1] Y] A] 0] cell_rise] 0.01 0.0005]
} -result {1 1 {/* first.lib : written by the test */} 0.1}

test number-format "numbers take the kit's fixed form, tiny ones an exponent" -body {
    list [liberty::number 0.0023] [liberty::number 3e-8] [liberty::number 0]
} -result {0.0023000000 3.000000e-08 0.0000000000}

# ---------------------------------------------------------------------------
# Comparison with the first release's characteriser
# ---------------------------------------------------------------------------

# Cell with one cell_rise and one rise_power table of two entries each.
proc twoTables {delays energies} {
    set rise [list g cell_rise [list [liberty::quote del_1_1_2]] \
        [list [list c values [list [liberty::quote [join $delays ", "]]]]]]
    set power [list g rise_power [list [liberty::quote pow_1_1_2]] \
        [list [list c values [list [liberty::quote [join $energies ", "]]]]]]
    set pin [list g pin [list [liberty::quote Y]] [list [list g timing {} [list $rise $power]]]]
    return [list g cell [list [liberty::quote t_1]] [list [list a area 3.75] $pin]]
}

test differences-same "a cell against itself has no difference" -body {
    liberty::differences [twoTables {0.2000 0.0500} {0.0100 0.0200}] [twoTables {0.2000 0.0500} {0.0100 0.0200}]
} -result {}

test differences-time-past "a delay 1.05% and 2.1 ps away fails, in either order" -body {
    list [liberty::differences [twoTables {0.2000 0.05} {0.01 0.02}] [twoTables {0.2021 0.05} {0.01 0.02}]] \
        [liberty::differences [twoTables {0.2021 0.05} {0.01 0.02}] [twoTables {0.2000 0.05} {0.01 0.02}]]
} -result {{{cell(t_1)/pin(Y)/timing()/cell_rise(del_1_1_2)/values: 0.2000 against 0.2021}} {{cell(t_1)/pin(Y)/timing()/cell_rise(del_1_1_2)/values: 0.2021 against 0.2000}}}

test differences-time-within "a delay 0.95% away, or 1.8% but 0.9 ps away, passes" -body {
    list [liberty::differences [twoTables {0.2000 0.05} {0.01 0.02}] [twoTables {0.2019 0.05} {0.01 0.02}]] \
        [liberty::differences [twoTables {0.2000 0.0500} {0.01 0.02}] [twoTables {0.2000 0.0509} {0.01 0.02}]]
} -result {{} {}}

test differences-energy "an energy 1.05% away fails and 0.95% passes, with no floor" -body {
    list [liberty::differences [twoTables {0.2 0.05} {0.01 0.02000}] [twoTables {0.2 0.05} {0.01 0.02021}]] \
        [liberty::differences [twoTables {0.2 0.05} {0.01 0.02021}] [twoTables {0.2 0.05} {0.01 0.02000}]] \
        [liberty::differences [twoTables {0.2 0.05} {0.01 0.02000}] [twoTables {0.2 0.05} {0.01 0.02019}]]
} -result {{{cell(t_1)/pin(Y)/timing()/rise_power(pow_1_1_2)/values: 0.02000 against 0.02021}} {{cell(t_1)/pin(Y)/timing()/rise_power(pow_1_1_2)/values: 0.02021 against 0.02000}} {}}

test differences-shape "a table with an entry fewer fails" -body {
    liberty::differences [twoTables {0.2 0.05} {0.01 0.02}] [twoTables {0.2} {0.01 0.02}]
} -returnCodes error -match glob -result "*cell_rise*2 values against 1*"

test differences-garbled "a value that is no number fails" -body {
    liberty::differences [twoTables {0.2 0.05} {0.01 0.02}] [twoTables {0.2 fast} {0.01 0.02}]
} -returnCodes error -match glob -result "*'0.05' against 'fast'*"

# The cut characteriser's tables of nand2_1 and a21oi_1 at every corner,
# from the characterisation stage, against those of the first release.
test first-release-tables "nand2_1 and a21oi_1 move by no more than 1%, or 1 ps in the time tables" -body {
    set found {}
    foreach corner {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
        set names {opshift_hd__nand2_1 opshift_hd__a21oi_1}
        set before [liberty::read [file join $root tests fixtures liberty_first opshift_hd__$corner.lib] {*}$names]
        set after [liberty::read [file join $root build views lib opshift_hd__$corner.lib] {*}$names]
        foreach name $names {
            lappend found {*}[liberty::differences [liberty::cell $before $name] [liberty::cell $after $name]]
        }
    }
    set found
} -result {}

cleanupTests

# ---------------------------------------------------------------------------
# Committed Liberty of the polymorphic cells
# ---------------------------------------------------------------------------

set typical [file join $root lib opshift_hd__tt_025C_1v80.lib]

test polymorphic-dont-use "nornand2 is dont_use and dont_touch on a footprint of its own, and nor2 is neither" -body {
    set library [liberty::read $typical opshift_hd__nornand2_1 opshift_hd__nornand2_2 opshift_hd__nor2_1]
    set found {}
    foreach name {opshift_hd__nornand2_1 opshift_hd__nornand2_2 opshift_hd__nor2_1} {
        set cell [liberty::cell $library $name]
        lappend found [liberty::attribute $cell dont_use false] [liberty::attribute $cell dont_touch false] \
            [liberty::bare [liberty::attribute $cell cell_footprint]]
    }
    set found
} -result {true true opshift_hd__nornand2 true true opshift_hd__nornand2 false false opshift_hd__nor2}

test polymorphic-fight-leakage "the states with A and B apart carry the fight current, over 20 uW and five times the others" -body {
    set library [liberty::read $typical opshift_hd__nornand2_1 opshift_hd__nornand2_2]
    set found {}
    foreach name {opshift_hd__nornand2_1 opshift_hd__nornand2_2} {
        set states {}
        foreach group [liberty::groups [liberty::cell $library $name] leakage_power] {
            dict set states [liberty::bare [liberty::attribute $group when]] [liberty::attribute $group value]
        }
        set apart [expr {min([dict get $states A&!B], [dict get $states !A&B])}]
        set alike [expr {max([dict get $states A&B], [dict get $states !A&!B])}]
        lappend found [expr {$apart > 20000.0 && $apart > 5.0 * $alike}]
    }
    set found
} -result {1 1}
