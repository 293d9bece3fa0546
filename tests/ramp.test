# ----------------------------------------------------------------------------
# ramp.test : switch voltage cross-check against the slow ramp
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ramp.tcl]

proc input {folder name} {
    global root
    return [file join $root tests $folder $name]
}

proc records {name} {
    set path [input cases $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [ramp::table $text $name]
}

proc wave {text} {
    return [waveform::parse $text ramp.txt]
}

# ---------------------------------------------------------------------------
# Spec values
# ---------------------------------------------------------------------------

test sweep-fixture {switch_ab_1 at tt, 25 C from a sign-off values.csv} -body {
    ramp::sweep [input fixtures ramp_values.csv]
} -result 1.433

test sweep-order {neither the other state, drive, corner nor temperature is picked, in either row order} -body {
    list [ramp::sweep [input cases ramp_order.csv]] [ramp::sweep [input cases ramp_reversed.csv]]
} -result {1.433 1.433}

test sweep-no-point {a file without the tt, 25 C row of switch_ab_1 fails} -body {
    ramp::sweep [input cases ramp_no_point.csv]
} -returnCodes error -result "ramp_no_point.csv has no switch_ab_1 row at tt, 25 C"

test sweep-garbled {a garbled number fails} -body {
    ramp::sweep [input cases ramp_garbled.csv]
} -returnCodes error -result "ramp_garbled.csv line 3: the value '1.4x3' of switch_ab_1 at tt, 25 C is not a number"

test sweep-missing {a missing file fails} -body {
    ramp::sweep [input cases ramp_absent.csv]
} -returnCodes error -match glob -result "*ramp_absent.csv is missing*"

test sweep-schematic {a figure of the schematic fails} -body {
    ramp::sweep [input cases ramp_schematic.csv]
} -returnCodes error -match glob -result "*from the 'schematic' netlist, not the layout"

test sweep-twice {a point given twice fails} -body {
    ramp::sweep [input cases ramp_twice.csv]
} -returnCodes error -result "ramp_twice.csv line 3: switch_ab_1 at tt, 25 C is given twice"

test table-quote {an unclosed quote fails} -body {
    ramp::table "row,where,value,unit,netlist\nswitch_ab_1,\"tt temp=25,1.433,V,layout\n" values.csv
} -returnCodes error -match glob -result "values.csv line 2 is not understood, a quoted field is not closed*"

test table-fields {a line with a field missing fails} -body {
    ramp::table "row,where,value,unit,netlist\nswitch_ab_1,tt temp=25,1.433,layout\n" values.csv
} -returnCodes error -result "values.csv line 2 has 4 fields where the header names 5"

test pick-place {a place of switch_ab_1 that is not understood fails} -body {
    ramp::pick [ramp::table "row,where,value,unit,netlist\nswitch_ab_1,tt vdd=1.8,1.433,V,layout\n" values.csv] \
        values.csv switch_ab_1 tt 25
} -returnCodes error -result "values.csv line 2: the place 'tt vdd=1.8' of switch_ab_1 is not understood"

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

test compare-inside {a difference just inside the limit passes, either way} -body {
    list [ramp::compare 1.4330 [expr {1.4330 + $ramp::limit - 1e-4}]] \
        [string match "*difference 4.9 mV*" [ramp::compare 1.4330 [expr {1.4330 - $ramp::limit + 1e-4}]]]
} -result {{ramp: V_B with A = 1, B = 0 at tt 25 C: 1.4330 V from the supply sweep, 1.4379 V from the ramp, difference 4.9 mV (limit 5 mV)} 1}

test compare-past {a difference just past the limit fails, either way} -body {
    list [catch {ramp::compare 1.4330 [expr {1.4330 + $ramp::limit + 1e-4}]} message] $message \
        [catch {ramp::compare 1.4330 [expr {1.4330 - $ramp::limit - 1e-4}]}]
} -result {1 {V_B with A = 1, B = 0 at tt 25 C is 1.4330 V from the supply sweep and 1.4381 V from the ramp, 5.1 mV apart, more than the limit of 5 mV} 1}

test compare-swapped {the figure of the other state fails} -body {
    set state [ramp::pick [records ramp_order.csv] ramp_order.csv switch_ba_1 tt 25]
    ramp::compare $state 1.4325
} -returnCodes error -match glob -result "*1.4620 V from the supply sweep*more than the limit*"

test compare-scale {a sweep figure halved or doubled fails} -body {
    lmap factor {0.5 2} {
        catch {ramp::compare [expr {1.433 * $factor}] 1.4325}
    }
} -result {1 1}

test compare-number {a switch voltage that is no number fails} -body {
    ramp::compare 1.433 nan
} -returnCodes error -result "the switch voltage 'nan' is not a number"

# ---------------------------------------------------------------------------
# Ramp run
# ---------------------------------------------------------------------------

test crossing-rise {the supply where Y rises through half the supply} -body {
    format %.4f [ramp::crossing [wave "time v(sup) v(y)\n0 1.8 0\n1 1.6 0\n2 1.44 0.01\n3 1.42 1.42\n4 0.8 0.8\n"]]
} -result 1.4300

test crossing-never {a Y that never rises fails} -body {
    ramp::crossing [wave "time v(sup) v(y)\n0 1.8 0\n1 1.3 0\n2 0.8 0.1\n"]
} -returnCodes error -result "ramp.txt: Y never rises through half the supply between 1.8 V and 0.8 V"

test crossing-high {a Y high from the start fails} -body {
    ramp::crossing [wave "time v(sup) v(y)\n0 1.8 1.8\n1 1.3 1.3\n2 0.8 0.8\n"]
} -returnCodes error -match glob -result "ramp.txt: Y starts at 1.8 V*"

test crossing-short {a run that stops above 0.8 V fails} -body {
    ramp::crossing [wave "time v(sup) v(y)\n0 1.8 0\n1 1.4 1.4\n2 1.0 1.0\n"]
} -returnCodes error -result "ramp.txt: the run stops at 1.0 V, above 0.8 V"

test deck-ports {the instance follows the port order of the netlist} -body {
    set ports [ramp::ports ".subckt opshift_hd__nornand2_1 Y VPWR VPB\n+ VNB VGND B A\nX0 a b c d e\n.ends\n" \
        opshift_hd__nornand2_1]
    regexp -line -inline {^xcell.*$} [ramp::deck cell.spice $ports models.lib]
} -result {{xcell  y sup sup 0 0 0 sup opshift_hd__nornand2_1}}

test deck-port-missing {a netlist without the Y port fails} -body {
    ramp::deck cell.spice {A B VGND VNB VPB VPWR} models.lib
} -returnCodes error -result "opshift_hd__nornand2_1 lacks the ports Y"

test log-error {an error line of ngspice fails} -body {
    ramp::log "@@ spiceinit\n@@ start\nError: no such vector v(y)\n@@ done\n"
} -returnCodes error -result "ngspice says: Error: no such vector v(y)"

test log-early {a log without its last marker fails} -body {
    ramp::log "@@ spiceinit\n@@ start\n"
} -returnCodes error -result "ngspice stopped early (no @@ done line)"

cleanupTests
