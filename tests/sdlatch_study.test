# ----------------------------------------------------------------------------
# sdlatch_study.test : candidates, summaries and choice of the latch study
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sdlatch_study.tcl]
set work [file join $root build sdlatch_study_tests]
file delete -force $work
file mkdir $work

proc writeText {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc devices {text pattern} {
    regexp -all -inline -line "^X$pattern .*\$" $text
}

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

test netlist-separate "the size row's netlist is left as it is" -body {
    expr {[latchstudy::netlist {}] eq [cdl::netlist opshift_hd__sdlxtn_1]}
} -result 1

test netlist-shared "the gating gates lose NM3, CG and PM4 and take G from the always-off gate" -body {
    set text [latchstudy::netlist shared]
    list [llength [devices $text {(?:GS|GR)_(?:NM3|CG|PM4)}]] [llength [devices $text {AO_(?:NM3|CG|PM4)}]] \
        [lmap line [devices $text {(?:GS|GR)_NM2}] {lindex $line 2}]
} -result {0 3 {AO_G AO_G}}

test netlist-svt "only the buffer pull-ups of the three gates change flavour" -body {
    set text [latchstudy::netlist svt]
    list [llength [regexp -all -inline -line {sky130_fd_pr__pfet_01v8 } $text]] \
        [lsort -unique [lmap line [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__pfet_01v8 .*$} $text] {
            regsub {^X([A-Z]+)_(MP[56]) .*$} $line {\2}
        }]]
} -result {6 {MP5 MP6}}

test sites-shared "a shared generator takes fewer sites, a flavour none" -body {
    set separate [latchstudy::sites {}]
    list [expr {[latchstudy::sites shared] < $separate}] [expr {[latchstudy::sites svt] == $separate}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Summaries and the choice
# ---------------------------------------------------------------------------

test summary-orders "count, failures, ones and the greatest in either order" -body {
    list [latchstudy::summary {a {t 3.0} b {t failed} c {t 7.5} d {t 1}} t] \
        [latchstudy::summary {d {t 1} c {t 7.5} b {t failed} a {t 3.0}} t]
} -result {{count 4 failed 1 greatest 7.5 ones 1} {count 4 failed 1 greatest 7.5 ones 1}}

test summary-missing "a run without the figure fails" -body {
    latchstudy::summary {a {t 3.0} b {u 1}} t
} -returnCodes error -result "b has no t"

# Results of one candidate with the given sites, static current and
# destroyed samples at the three points
proc result {sites current destroyed} {
    set found [dict create sites $sites]
    dict set found nominal destroy {count 9 failed 0 greatest 0 ones 9}
    dict set found nominal store {count 18 failed 0 greatest 0 ones 18}
    dict set found nominal response {count 9 failed 0 greatest 7.0 ones 0}
    dict set found nominal current [list count 9 failed 0 greatest $current ones 0]
    foreach point $latchstudy::destroyPoints {
        dict set found yield $point [list count 300 failed 0 greatest 1 ones $destroyed]
    }
    dict set found store {count 300 failed 0 greatest 1 ones 300}
    return $found
}

test accepted-orders "the fewest sites win, then the least current, in either order" -body {
    list [latchstudy::accepted [dict create a [result 100 150 300] b [result 90 160 300] c [result 90 120 300]]] \
        [latchstudy::accepted [dict create c [result 90 120 300] b [result 90 160 300] a [result 100 150 300]]]
} -result {c c}

test accepted-yield "297 of 300 destroyed is kept, 296 is not" -body {
    list [latchstudy::accepted [dict create a [result 100 150 300] b [result 90 150 297]]] \
        [latchstudy::accepted [dict create a [result 100 150 300] b [result 90 150 296]]]
} -result {b a}

test accepted-none "no candidate that meets every row fails" -body {
    latchstudy::accepted [dict create a [result 100 150 200]]
} -returnCodes error -result "no candidate met every row"

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

test collect-sampled "samples and nominal runs are read apart" -body {
    writeText [file join $work runs spec destroy tt_temp_25.0 post.log] "destroyed = 1\nt_destroy = 6.1\n"
    writeText [file join $work runs spec destroy tt_temp_25.0_sample_1 post.log] "destroyed = 0\nt_destroy = failed\n"
    list [dict keys [latchstudy::collect [file join $work runs] destroy]] \
        [dict keys [latchstudy::collect [file join $work runs] destroy 1]]
} -result {tt_temp_25.0 tt_temp_25.0_sample_1}

test collect-notes "the post script's notes are skipped" -body {
    writeText [file join $work notes spec store tt_temp_25.0 post.log] \
        "sdlatch.tcl: x1 (holding 1): v(q1) is 0.1 V\nstore_errors = 1\n"
    latchstudy::collect [file join $work notes] store
} -result {tt_temp_25.0 {store_errors 1}}

test collect-garbled "a line that is no figure fails" -body {
    writeText [file join $work garbled spec store tt_temp_25.0 post.log] "store_errors = 1,0\n"
    latchstudy::collect [file join $work garbled] store
} -returnCodes error -result "tt_temp_25.0: unreadable line 'store_errors = 1,0' in post.log"

test collect-no-log "a run folder without post.log fails" -body {
    file mkdir [file join $work nolog spec store tt_temp_25.0]
    latchstudy::collect [file join $work nolog] store
} -returnCodes error -result "tt_temp_25.0 has no post.log"

test collect-none "a run without folders fails" -body {
    latchstudy::collect [file join $work none] store
} -returnCodes error -match glob -result "no store runs under *"

cleanupTests
