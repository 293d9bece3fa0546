# ----------------------------------------------------------------------------
# spread.test : parsing of the 300-sample mismatch runs
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches spread.tcl]

proc text {folder name} {
    global root
    set handle [open [file join $root tests $folder $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Nominal run
# ---------------------------------------------------------------------------

test nominal-points {nine binding points from a nominal run, skewed corners left out} -body {
    set found [spread::nominal [text fixtures spread_nominal.txt]]
    list [dict size $found] [dict get $found {ss -40}] [dict exists $found {fs 25}]
} -result {9 {1.463 1.463} 0}

test nominal-short {a run with eight binding points fails} -body {
    spread::nominal [text cases spread_eight.txt]
} -returnCodes error -match glob -result "*8 binding points, not 9*"

test extremes-fixture {highest and lowest switch voltage of the fixture} -body {
    spread::extremes [spread::nominal [text fixtures spread_nominal.txt]]
} -result {{tt -40} {ff 100}}

test extremes-order {the extremes do not hang on the order or the state} -body {
    list [spread::extremes {{tt 25} {1.30 1.45} {ss -40} {1.44 1.21}}] \
         [spread::extremes {{ss -40} {1.21 1.44} {tt 25} {1.45 1.30}}]
} -result {{{tt 25} {ss -40}} {{tt 25} {ss -40}}}

# ---------------------------------------------------------------------------
# Mismatch run
# ---------------------------------------------------------------------------

test mismatch-fixture {sigmas, kept samples and NAND floors of a three-sample run} -body {
    set found [spread::mismatch [text fixtures spread_mismatch_floor.txt]]
    list [dict get $found 1 vb_ab_1] [dict get $found 2 vb_ba_2] [dict get $found 1 kept] [dict get $found 2 samples] \
        [dict get $found 1 floor]
} -result {{1.1409 1.5624 0.0703} {1.1494 1.548 0.0664} 3 3 0.7}

test mismatch-floor-range {the highest floor of a spread of floors, and a single one} -body {
    set found [spread::mismatch [text cases spread_floor_range.txt]]
    list [dict get $found 1 floor] [dict get $found 2 floor]
} -result {0.836 0.802}

test mismatch-floor-garbled {a NAND floor with no value fails} -body {
    spread::mismatch [text cases spread_floor_garbled.txt]
} -returnCodes error -match glob -result "*no NAND floor of drive 2*"

test mismatch-floor-missing {a mismatch line from before the NAND floor fails} -body {
    spread::mismatch [text fixtures spread_mismatch.txt]
} -returnCodes error -match glob -result "*no NAND floor of drive 1*"

test mismatch-garbled {a switch voltage without its spread fails} -body {
    spread::mismatch [text cases spread_garbled.txt]
} -returnCodes error -match glob -result "*no spread of vb_ba_1*"

test mismatch-missing {an output without a mismatch line fails} -body {
    spread::mismatch [text fixtures spread_nominal.txt]
} -returnCodes error -match glob -result "*no mismatch line*"

test mismatch-no-yield {a mismatch line without the mode_yield row fails} -body {
    set lines [lsearch -all -inline -not [split [text fixtures spread_mismatch_floor.txt] \n] "row mode_yield_2*"]
    spread::mismatch [join $lines \n]
} -returnCodes error -match glob -result "*no mode_yield_2 row*"

test mismatch-no-spread-row {a mismatch run without the spread_ba_1 row fails} -body {
    set lines [lsearch -all -inline -not [split [text fixtures spread_mismatch_floor.txt] \n] "row spread_ba_1*"]
    spread::mismatch [join $lines \n]
} -returnCodes error -match glob -result "*no spread_ba_1 row*"

test outside-edges {mean -+ 3 sigma 1 mV past either end is named, and inside is not} -body {
    set inside {1 {vb_ab_1 {1.2000 1.5000 0.03} vb_ba_1 {1.21 1.49 0.03}}}
    list [spread::outside [list {tt 25} $inside]] \
        [spread::outside [list {tt 25} $inside {ss 100} {1 {vb_ab_1 {1.30 1.501 0.03} vb_ba_1 {1.30 1.45 0.03}}} \
            {ff -40} {1 {vb_ab_1 {1.25 1.45 0.03} vb_ba_1 {1.199 1.45 0.03}}}]]
} -result {{At every point mean -+ 3 sigma lies inside 1.20 V to 1.50 V.} {Mean -+ 3 sigma leaves 1.20 V to 1.50 V at ss, 100 C by 1 mV, and at ff, -40 C by 1 mV.}}

# ---------------------------------------------------------------------------
# Response run
# ---------------------------------------------------------------------------

# A response run folder laid out from the case files NAME/RUN.txt, each the
# post script's log of one sample run RUN. EMPTY names runs that have a
# folder and no log.
proc responseCase {name {empty {}}} {
    global root
    set folder [file join $root build spread tests $name]
    file delete -force $folder
    foreach path [glob -nocomplain [file join $root tests cases $name *.txt]] {
        set run [file join $folder [file rootname [file tail $path]]]
        file mkdir $run
        file copy $path [file join $run post.log]
    }
    foreach run $empty {
        file mkdir [file join $folder $run]
    }
    return [spread::responses $folder]
}

proc summary {found} {
    set out {}
    dict for {drive states} $found {
        dict for {state figures} $states {
            lassign $figures slow greatest count
            lappend out "$drive$state $slow [format %.3f $greatest] $count"
        }
    }
    return $out
}

test responses-counts {a time just past 200 ns and a sample that never switched are slow, one at 200 ns is not} -body {
    summary [responseCase spread_response]
} -result {{1ab 1 7.500 3} {1ba 1 200.001 3} {2ab 1 310.500 3} {2ba 0 150.250 3}}

test responses-garbled {a time that is no number fails} -body {
    responseCase spread_response_garbled
} -returnCodes error -match glob -result "*t_nand_ba_1 is '6,2', neither a time nor failed*"

test responses-missing {a post log without the swapped state's time fails} -body {
    responseCase spread_response_missing
} -returnCodes error -match glob -result "*no t_nand_ba_1 in post.log*"

test responses-no-log {a sample run without its post log fails} -body {
    responseCase spread_response ss_temp_-40.0_sample_4
} -returnCodes error -match glob -result "*ss_temp_-40.0_sample_4 has no post.log*"

test responses-empty {a folder without sample runs fails} -body {
    responseCase no_such_case
} -returnCodes error -match glob -result "no sample runs under *"

test figures-garbled {a figure without a value fails} -body {
    spread::figures "vb_ab_1=1.3, vb_ba_1"
} -returnCodes error -match glob -result "*unreadable figure 'vb_ba_1'*"

cleanupTests
