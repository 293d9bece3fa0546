# ----------------------------------------------------------------------------
# datasheet.test : datasheet writer and committed datasheets
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl datasheet.tcl]
cd $root

set report {checks {
    drc {status pass items {{name opshift_hd__nand2_1 status pass} {name opshift_hd__nor2_1 status fail}}}
    lvs {status fail items {{name opshift_hd__nand2_1/port_order status fail} {name opshift_hd__nand2_1 status pass}}}
    abutment {status pass items {{name rows_2.72um status pass}}}
}}

# ---------------------------------------------------------------------------
# Committed datasheets
# ---------------------------------------------------------------------------

test datasheet-committed {committed datasheets equal the ones rebuilt after sign-off} -body {
    set built [lsort [glob -nocomplain -tails -directory build/views/datasheets *.rst]]
    set committed [lsort [glob -nocomplain -tails -directory doc/datasheets *.rst]]
    if {![llength $built]} {
        error "build/views/datasheets holds no datasheet; run make datasheets after sign-off"
    }
    set found {}
    if {$built ne $committed} {
        lappend found "built $built, committed $committed"
    }
    foreach name $built {
        set old [datasheet::slurp doc/datasheets/$name report]
        set new [datasheet::slurp build/views/datasheets/$name report]
        foreach difference [datasheet::differences $old $new] {
            lappend found "$name: $difference"
        }
    }
    set found
} -result {}

test datasheet-every-cell {every drawn cell of the size table has a committed datasheet} -body {
    set found {}
    foreach name [sizes::drawn] {
        if {![file exists doc/datasheets/$name.rst]} {
            lappend found $name
        }
    }
    set found
} -result {}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

test datasheet-same-within {a figure 0.9% away passes} -body {
    datasheet::differences "delay 100.0 ps" "delay 100.9 ps"
} -result {}

test datasheet-same-past {a figure 1.2% away fails, in either order} -body {
    list [datasheet::differences "delay 100.0 ps" "delay 101.2 ps"] [datasheet::differences "delay 101.2 ps" "delay 100.0 ps"]
} -result {{{100.0 against 101.2}} {{101.2 against 100.0}}}

test datasheet-same-exponent {a figure with an exponent is one number, and a zero-led exponent no octal} -body {
    list [datasheet::differences "leakage 1.1e+08 pW" "leakage 1.1e+08 pW"] \
        [datasheet::differences "leakage 1.1e+08 pW" "leakage 1.3e+08 pW"] \
        [datasheet::differences "leakage 1.3e+08 pW" "leakage 1.1e+08 pW"] \
        [datasheet::differences "leakage 9.0e+07 pW" "leakage 1.1e+08 pW"]
} -result {{} {{1.1e+08 against 1.3e+08}} {{1.3e+08 against 1.1e+08}} {{9.0e+07 against 1.1e+08}}}

test datasheet-same-exponent-rounding {the last printed digit of a mantissa is allowed} -body {
    datasheet::differences "leakage 1.1e+08 pW" "leakage 1.14e+08 pW"
} -result {}

test datasheet-same-commit {a commit name read as a number past a double's range stands as written, in either order} -body {
    list [datasheet::differences "run of 89e8326" "run of 89e8326"] \
        [datasheet::differences "run of 89e8326" "run of 89e8327"] \
        [datasheet::differences "run of 89e8327" "run of 89e8326"] \
        [datasheet::differences "run of 89e8326" "run of 8.9"]
} -result {{} {{89e8326 against 89e8327}} {{89e8327 against 89e8326}} {{89e8326 against 8.9}}}

test datasheet-same-words {changed words fail with their line} -body {
    datasheet::differences "a\nA to Y rise 1.0" "a\nB to Y rise 1.0"
} -result {{line 2 differs in its words}}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

test datasheet-status-fail {a failing item of the cell fails its check, in either order} -body {
    list [datasheet::status $report drc opshift_hd__nor2_1] [datasheet::status $report lvs opshift_hd__nand2_1] \
        [datasheet::status $report drc opshift_hd__nand2_1]
} -result {fail fail pass}

test datasheet-status-shared {a check with no item of the cell gives its own status} -body {
    datasheet::status $report abutment opshift_hd__nand2_1
} -result pass

test datasheet-status-missing {a check missing from the report fails} -body {
    datasheet::status $report arcs opshift_hd__nand2_1
} -returnCodes error -match glob -result "*no arcs check*"

test datasheet-report-missing {a missing sign-off report fails} -body {
    datasheet::report build/no_such/report.json
} -returnCodes error -match glob -result "*missing; run signoff run*"

test datasheet-report-garbled {a report that is no JSON fails} -body {
    datasheet::report [makeFile "checks: \{" garbled.json]
} -returnCodes error -match glob -result "*no sign-off report*"

test datasheet-calibration-garbled {a calibration file with an unreadable line fails} -body {
    datasheet::calibration [makeFile "corner tt_025C_1v80\npoints\n" calibration.txt]
} -returnCodes error -match glob -result "*unreadable line*"

test datasheet-calibration-short {a calibration file without its median fails} -body {
    datasheet::calibration [makeFile "corner tt_025C_1v80\npoints 72\n" calibration.txt]
} -returnCodes error -match glob -result "*no median_error_pct*"

test datasheet-kit-width {the kit's nand2_1 is 3 sites and its nand2_4 is 9} -body {
    list [datasheet::kit_sites sky130_fd_sc_hd__nand2_1] [datasheet::kit_sites sky130_fd_sc_hd__nand2_4]
} -result {3 9}

test datasheet-kit-missing {a cell missing from the kit's LEF fails} -body {
    datasheet::kit_sites nokit__nand2_1
} -returnCodes error -match glob -result "*no size for nokit__nand2_1*"

cleanupTests

# ---------------------------------------------------------------------------
# Polymorphic sign-off figures
# ---------------------------------------------------------------------------

test values-layout-only {rows of the extracted netlists are read, the schematic's left out} -body {
    set records [datasheet::values tests/cases/datasheet_values.csv]
    list [llength $records] [dict get [lindex $records 3] where]
} -result {5 {tt, 3sigma of 100 samples}}

test values-garbled {a value that is no number fails} -body {
    datasheet::values tests/cases/datasheet_values_garbled.csv
} -returnCodes error -match glob -result "*line 2 has no number*"

test values-header {a file without the unit column fails} -body {
    datasheet::values tests/cases/datasheet_values_header.csv
} -returnCodes error -match glob -result "*does not start with the header*"

test values-missing {a missing file names the run that writes it} -body {
    datasheet::values tests/cases/no_such_values.csv
} -returnCodes error -match glob -result "*missing; run signoff run signoff/nornand.toml first"

test span-both-orders {least and greatest with their points, whatever the order} -body {
    set records [datasheet::values tests/cases/datasheet_values.csv]
    list [datasheet::span $records switch_ab_1] [datasheet::span [lreverse $records] switch_ab_1]
} -result {{1.29 {ff temp=-40} 1.45 {ss temp=100}} {1.29 {ff temp=-40} 1.45 {ss temp=100}}}

test span-absent {a row with no value gives nothing, and the page fails on it} -body {
    set records [datasheet::values tests/cases/datasheet_values.csv]
    list [datasheet::span $records response_1] \
        [catch {datasheet::modes {drive 1} $records} message] $message
} -result {{} 1 {the polymorphic sign-off has no value of switch_ba_1}}
