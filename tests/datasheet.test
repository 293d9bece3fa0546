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

# ---------------------------------------------------------------------------
# Latch page
# ---------------------------------------------------------------------------

set latch_case tests/cases/latch_cell.lib
set latch_row [dict replace [sizes::cell opshift_hd__sdlxtn_1] name t_sdlxtn_1 sites 144 supplies {VGND VPWR}]
set latch_library [liberty::read $latch_case t_sdlxtn_1]
set latch_libraries [dict create tt_025C_1v80 $latch_library ss_100C_1v60 $latch_library ff_n40C_1v95 $latch_library]
set latch_report [dict create figures {t_sdlxtn_1.area_um2 180.1} checks {}]
foreach check $datasheet::checks {
    dict set latch_report checks $check {status pass items {}}
}
set latch_calibration {corner tt_025C_1v80 points 72 median_error_pct 11.15}

proc latch_page {{values tests/cases/datasheet_latch_values.csv} {libraries {}} {report {}}} {
    if {$libraries eq ""} {
        set libraries $::latch_libraries
    }
    if {$report eq ""} {
        set report $::latch_report
    }
    datasheet::page $::latch_row $libraries $report $::latch_calibration [datasheet::latch_values $values]
}

# Rows of the rst list table that follows the line holding HEADING.
proc table_rows {text heading} {
    set start [string first $heading $text]
    set block [string range $text $start end]
    regexp {\.\. list-table::.*?\n\n(.*?)(?:\n\n|$)} $block -> body
    set rows {}
    foreach chunk [lrange [split [string map [list "\n   * - " \x01] "\n$body"] \x01] 1 end] {
        lappend rows [lmap entry [split [string map [list "\n     - " \x02] $chunk] \x02] {string trim $entry}]
    }
    return [lrange $rows 1 end]
}

test latch-values-schematic {a run on the schematic gives its rows and the sampled rows that name no netlist} -body {
    lassign [datasheet::latch_values tests/cases/datasheet_latch_values.csv] netlist records
    list $netlist [llength $records] [lsort -unique [lmap record $records {dict get $record row}]]
} -result {schematic 23 {destroy destroy_yield_ff_cold destroy_yield_ss_cold destroy_yield_tt drop_070 drop_080 leakage_static_0 leakage_static_1 response skew_destroy_sf store store_yield}}

test latch-values-layout {the extracted netlist's rows win, and the schematic's are left out} -body {
    lassign [datasheet::latch_values tests/cases/datasheet_latch_values_layout.csv] netlist records
    list $netlist [datasheet::span $records destroy] [datasheet::span $records response] \
        [datasheet::span $records {leakage_static_0 leakage_static_1}] [datasheet::span $records store_yield]
} -result {layout {0.0 {tt temp=25} 0.0 {tt temp=25}} {8.64 {tt temp=25} 9.07 {ss temp=-40}}\
    {183.5 {tt temp=25} 184.1 {tt temp=25}} {1.0 {ss temp=-40 vdd=1.62, mean of 100 samples} 1.0 {ss temp=-40 vdd=1.62, mean of 100 samples}}}

test latch-values-missing {a missing values file names the latch's run} -body {
    datasheet::latch_values tests/cases/no_such_latch_values.csv
} -returnCodes error -match glob -result "latch values *missing; run signoff run signoff/sdlatch.toml first"

test latch-values-garbled {a value that is no number fails} -body {
    datasheet::latch_values tests/cases/datasheet_latch_values_garbled.csv
} -returnCodes error -match glob -result "*line 3 has no number: 6.l2"

test latch-values-netlist {a netlist that is neither layout nor schematic fails} -body {
    datasheet::latch_values tests/cases/datasheet_latch_values_netlist.csv
} -returnCodes error -match glob -result "*names netlist extracted, neither layout nor schematic"

test latch-values-empty {a file with only its header fails} -body {
    datasheet::latch_values [makeFile "row,where,value,unit,netlist" latch_empty.csv]
} -returnCodes error -match glob -result "*holds no value of a layout or schematic netlist"

test latch-static-both-orders {the static current spans both stored values, whatever the order} -body {
    lassign [datasheet::latch_values tests/cases/datasheet_latch_values.csv] netlist records
    list [datasheet::span $records {leakage_static_0 leakage_static_1}] \
        [datasheet::span [lreverse $records] {leakage_static_0 leakage_static_1}]
} -result {{110.7 {ss temp=-40} 238.9 {ff temp=100}} {110.7 {ss temp=-40} 238.9 {ff temp=100}}}

test latch-figures {setup, hold and low pulse at the table centre, in ns} -body {
    datasheet::latch_figures $latch_library $latch_row
} -result {setup_rise 0.164 hold_rise -0.092 setup_fall 0.241 hold_fall -0.153 width 0.612}

test latch-figures-enable {a Liberty latch enabled by GATE_N high fails} -body {
    set text [string map {{enable : "!GATE_N";} {enable : "GATE_N";}} [datasheet::slurp $latch_case values]]
    datasheet::latch_figures [liberty::read [makeFile $text latch_enable.lib] t_sdlxtn_1] $latch_row
} -returnCodes error -match glob -result "*the Liberty latch (IQ, data_in D, enable GATE_N, function IQ) is not the size row's"

test latch-kit-width {the kit's dlxtn_1 is 12 sites} -body {
    datasheet::kit_sites sky130_fd_sc_hd__dlxtn_1
} -result 12

test latch-page-size {the size names the sites, the kit's 12 and the picture} -body {
    set text [latch_page]
    list [regexp {144 sites wide \(66.24 um by 2.72 um\), against 12 sites for its kit counterpart sky130_fd_sc_hd__dlxtn_1} $text] \
        [regexp {Its area is 12.0 times that of sky130_fd_sc_hd__dlxtn_1 \(12 sites\)} $text] \
        [regexp {drawn area is 180.1 um2} $text] [regexp {\n\.\. image:: t_sdlxtn_1\.png\n} $text]
} -result {1 1 1 1}

test latch-page-pins {the pins table gives the rails only, and says why} -body {
    set text [latch_page]
    list [table_rows $text "2 Pins"] \
        [regexp {no VPB or VNB pin, because its own taps tie the wells to the rails} $text]
} -result {{{D input 1.90} {GATE_N input 2.10} {Q output --} {VPWR power --} {VGND ground --}} 1}

test latch-page-timing {the timing table gives both arcs, the checks and the pulse at each corner} -body {
    set rows [table_rows [latch_page] "4 Timing and power"]
    list [llength $rows] [lrange $rows 0 8]
} -result {27 {{tt_025C_1v80 {D to Q rise} 412.0 91.0} {tt_025C_1v80 {D to Q fall} 356.0 57.0}\
    {tt_025C_1v80 {GATE_N to Q rise} 447.0 92.0} {tt_025C_1v80 {GATE_N to Q fall} 389.0 58.0}\
    {tt_025C_1v80 {setup, D rise} 164.0 --} {tt_025C_1v80 {setup, D fall} 241.0 --}\
    {tt_025C_1v80 {hold, D rise} -92.0 --} {tt_025C_1v80 {hold, D fall} -153.0 --}\
    {tt_025C_1v80 {GATE_N low pulse} 612.0 --}}}

test latch-page-leakage {the leakage table gives each corner in uW} -body {
    table_rows [latch_page] "The leakage at each corner"
} -result {{tt_025C_1v80 312.0} {ss_100C_1v60 312.0} {ff_n40C_1v95 312.0}}

test latch-page-destruction {the destruction rows with their least and greatest points} -body {
    set text [latch_page]
    list [regexp {sdlatch.toml`` on the schematic, since} $text] [table_rows $text "7 Destruction"]
} -result {1 {{{Misses, every stored value and GATE_N level} -- 0 {tt temp=25} 1 {ss temp=-40}}\
    {{Misses, opaque, 0.80 V held for 2 us} -- 0 {tt drop=0.8 temp=25} 0 {tt drop=0.8 temp=25}}\
    {{Misses, opaque, 0.70 V held for 2 us} -- 0 {tt drop=0.7 temp=25} 3 {ss drop=0.7 temp=-40}}\
    {{Response, 1.80 V to 0.90 V} ns 5.31 {ff temp=-40} 7.48 {ss temp=-40}}\
    {{Share of samples destroyed at tt 25 C} -- 1 {tt temp=25, mean of 100 samples} 1 {tt temp=25, mean of 100 samples}}\
    {{Share of samples destroyed at ss -40 C} -- 0.98 {ss temp=-40, mean of 100 samples} 0.98 {ss temp=-40, mean of 100 samples}}\
    {{Share of samples destroyed at ff -40 C} -- 1 {ff temp=-40, mean of 100 samples} 1 {ff temp=-40, mean of 100 samples}}\
    {{Share of samples storing at ss -40 C, 1.62 V} -- 0.99 {ss temp=-40 vdd=1.62, mean of 100 samples} 0.99 {ss temp=-40 vdd=1.62, mean of 100 samples}}}}

test latch-page-yield-short {a yield just under 0.99 is named as a weakness, one at 0.99 is not} -body {
    regexp -all -inline {Share of samples [^.]*? is [0-9.]+ \([^)]*\), under the specification's 0.99} [latch_page]
} -result {{Share of samples destroyed at ss -40 C is 0.98 (ss temp=-40, mean of 100 samples), under the specification's 0.99}}

test latch-page-layout {a run on the extracted netlist says so} -body {
    regexp {sdlatch.toml`` on the netlist extracted from the layout, at} [latch_page tests/cases/datasheet_latch_values_layout.csv]
} -result 1

test latch-page-static {the static current is stated as a known weakness} -body {
    regexp -inline {The latch draws a static current of .*? This is a known weakness of the cell\.} [latch_page]
} -result {{The latch draws a static current of 110.7 uA (ss temp=-40) to 238.9 uA (ff temp=100) at 1.80 V, opaque and holding either value, in the same run (idd_static_0 and idd_static_1, rows leakage_static_0 and leakage_static_1), against a stretch goal of 2 uA. This is a known weakness of the cell.}}

test latch-page-missing-row {a sign-off run without the store_yield row fails the page} -body {
    latch_page tests/cases/datasheet_latch_values_short.csv
} -returnCodes error -result {the latch's sign-off has no value of store_yield}

test latch-page-missing-static {a sign-off run without the static current fails the page} -body {
    set path [makeFile [join [lsearch -all -inline -not -glob [split [datasheet::slurp tests/cases/datasheet_latch_values.csv values] \n] leakage_static_*] \n] latch_nostatic.csv]
    latch_page $path
} -returnCodes error -result {the latch's sign-off has no value of leakage_static_0 or leakage_static_1}

test latch-page-missing-hold {a Liberty without the hold group fails the page} -body {
    set row [dict replace $latch_row name t_sdlxtn_nohold]
    set library [liberty::read $latch_case t_sdlxtn_nohold]
    datasheet::latch_figures $library $row
} -returnCodes error -match glob -result "*pin D has no hold_rising*"

test latch-page-missing-area {a report without the latch's area fails the page} -body {
    latch_page tests/cases/datasheet_latch_values.csv {} {figures {} checks {}}
} -returnCodes error -result {the sign-off report has no t_sdlxtn_1.area_um2}

test latch-command {the command line fails without the latch's values and names their run} -body {
    set text [string map {t_sdlxtn_1 opshift_hd__sdlxtn_1} [datasheet::slurp $latch_case values]]
    set lib [makeDirectory latch_lib]
    foreach corner $datasheet::corners {
        makeFile $text opshift_hd__$corner.lib $lib
    }
    set calibration [makeFile "corner tt_025C_1v80\npoints 72\nmedian_error_pct 11.15\n" latch_calibration.txt]
    set out [makeDirectory latch_out]
    set arguments [list --report tests/cases/datasheet_latch_report.json --calibration $calibration --lib $lib \
        --out $out --latch-values tests/cases/no_such_latch_values.csv opshift_hd__sdlxtn_1]
    set status [catch {datasheet::main $arguments} message]
    removeDirectory latch_out
    removeDirectory latch_lib
    list $status $message
} -result {1 {latch values tests/cases/no_such_latch_values.csv is missing; run signoff run signoff/sdlatch.toml first}}

test latch-page-sites {a size row without its width fails the page} -body {
    datasheet::page [dict remove $latch_row sites] $latch_libraries $latch_report $latch_calibration \
        [datasheet::latch_values tests/cases/datasheet_latch_values.csv]
} -returnCodes error -result {t_sdlxtn_1 has no sites in its size row, so it is not drawn yet}

cleanupTests
