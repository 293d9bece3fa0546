# ----------------------------------------------------------------------------
# study.test : judgement and decks of the nornand2 sizing study
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study.tcl]

# Results of candidates 1 and 2 at every binding point, all within limits
# unless CHANGES (point -> index -> figure -> value) say otherwise.
proc results {changes} {
    set good {vb_ab 1.35 vb_ba 1.36 nor_errors 0 nand_errors 0 t_nand 8.0 t_nor 7.0
        idd_fight 20.0 idd_bias 2.0 nand_margin 0.3}
    set found {}
    foreach corner {tt ss ff} {
        foreach temp {-40 25 100} {
            foreach index {1 2} {
                dict set found [list $corner $temp] $index $good
            }
        }
    }
    dict for {point indices} $changes {
        dict for {index figures} $indices {
            dict for {figure value} $figures {
                dict set found $point $index $figure $value
            }
        }
    }
    return $found
}

proc verdict {changes {index 1}} {
    set judgement [study::judge [results $changes] $index]
    return [list [dict get $judgement held] [dict get $judgement misses]]
}

# Short mismatch figures with the given sigmas and mode yield.
proc spread {ab ba {kept 1.0}} {
    return [dict create vb_ab [dict create mean 1.35 sigma $ab] vb_ba [dict create mean 1.36 sigma $ba] \
        both_kept [dict create mean $kept sigma 0.0]]
}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

test judge-good {a candidate inside every limit holds} -body {
    verdict {}
} -result {1 {switch 0.0 nor_truth 0 nand_truth 0 response 0.0 recovery 0.0}}

test judge-window-edge {a switch voltage of 1.499 V holds and 1.501 V misses} -body {
    list [lindex [verdict {{ss -40} {1 {vb_ab 1.499}}}] 0] [lindex [verdict {{ss -40} {1 {vb_ab 1.501}}}] 0]
} -result {1 0}

test judge-window-past {a switch voltage 10 mV below the window misses by 10 mV} -body {
    lassign [verdict {{ff 100} {1 {vb_ba 1.19}}}] accepted misses
    list $accepted [format %.3f [dict get $misses switch]]
} -result {0 0.010}

test judge-no-switch {a switch voltage that failed misses without bound} -body {
    dict get [lindex [verdict {{tt 25} {1 {vb_ab failed}}}] 1] switch
} -result Inf

test judge-time-share {99 ns is held and 101 ns meets the row but is not held} -body {
    list [lindex [verdict {{ss -40} {1 {t_nand 99.0}}}] 0] [verdict {{ss -40} {1 {t_nand 101.0}}}]
} -result {1 {0 {switch 0.0 nor_truth 0 nand_truth 0 response 0.0 recovery 0.0}}}

test judge-time-past {a recovery of 201 ns misses its row by 1 ns} -body {
    dict get [lindex [verdict {{tt -40} {1 {t_nor 201.0}}}] 1] recovery
} -result 1.0

test judge-errors {one NAND error at one point misses the row} -body {
    verdict {{ff -40} {1 {nand_errors 1}}}
} -result {0 {switch 0.0 nor_truth 0 nand_truth 1 response 0.0 recovery 0.0}}

test judge-nand-margin {a NAND margin of zero is not held} -body {
    lindex [verdict {{tt 25} {1 {nand_margin 0.0}}}] 0
} -result 0

test judge-missing {a missing figure fails} -body {
    study::judge [dict remove [results {}] {tt 25}] 1
} -returnCodes error -match glob -result "*key*not known*"

# ---------------------------------------------------------------------------
# Picks
# ---------------------------------------------------------------------------

test margin-least {the margin is the least distance to either end, whichever point holds it} -body {
    list [format %.3f [study::margin [results {{tt 25} {1 {vb_ab 1.25}} {ff 100} {1 {vb_ba 1.46}}}] 1]] \
         [format %.3f [study::margin [results {{tt 25} {1 {vb_ab 1.46}} {ff 100} {1 {vb_ba 1.25}}}] 1]]
} -result {0.040 0.040}

test screened-modes {the modes rows alone decide the screen} -body {
    list [study::screened [results {{tt 25} {1 {t_nand failed}}}] 1] \
        [study::screened [results {{ff 100} {1 {vb_ba 1.19}}}] 1] \
        [study::screened [results {{ss 25} {1 {nor_errors 1}}}] 1] \
        [study::screened [results {{tt -40} {1 {nand_margin -0.01}}}] 1]
} -result {1 0 0 0}

# The window margin is 140 mV (vb_ba 1.36 V against 1.50 V); sigmas of
# 69.5 mV hold it and of 70.5 mV do not, whichever voltage has the sigma.
test accepted-margin {two sigmas just inside and just past the margin, either voltage} -body {
    set results [results {}]
    list [study::accepted $results 1 [spread 0.0695 0.010]] [study::accepted $results 1 [spread 0.0705 0.010]] \
        [study::accepted $results 1 [spread 0.010 0.0695]] [study::accepted $results 1 [spread 0.010 0.0705]]
} -result {1 0 1 0}

test accepted-yield {a mode yield of 0.99 is accepted and 0.98 is not} -body {
    set results [results {}]
    list [study::accepted $results 1 [spread 0.01 0.01 0.99]] [study::accepted $results 1 [spread 0.01 0.01 0.98]]
} -result {1 0}

test accepted-failed {a mismatch run with a copy that never switches is not accepted} -body {
    study::accepted [results {}] 1 {failed "a copy has no vb_ab"}
} -result 0

test accepted-not-held {a candidate that misses a row is not accepted, however tight its spread} -body {
    study::accepted [results {{ss -40} {1 {t_nor 120.0}}}] 1 [spread 0.001 0.001]
} -result 0

test worst-order {the greatest current over the points, in either order} -body {
    list [study::worst [results {{tt 25} {1 {idd_fight 30.0}} {ss -40} {1 {idd_fight 25.0}}}] 1 idd_fight] \
         [study::worst [results {{tt 25} {1 {idd_fight 25.0}} {ss -40} {1 {idd_fight 30.0}}}] 1 idd_fight]
} -result {30.0 30.0}

test current-sum {the static current adds the greatest fight and bias currents} -body {
    study::current [results {{tt 25} {1 {idd_fight 30.0}} {ff 100} {1 {idd_bias 5.0}}}] 1
} -result 35.0

test worst-failed {a time that failed is the worst} -body {
    study::worst [results {{tt 25} {1 {t_nor failed}}}] 1 {t_nand t_nor}
} -result Inf

# ---------------------------------------------------------------------------
# Pick
# ---------------------------------------------------------------------------

test pick-width {the narrower wins by two sites, in either order} -body {
    list [study::pick {1 {sites 14 current 50.0} 2 {sites 16 current 10.0}}] \
         [study::pick {1 {sites 16 current 10.0} 2 {sites 14 current 50.0}}]
} -result {1 2}

test pick-current {within one site the lower current wins, in either order} -body {
    list [study::pick {1 {sites 14 current 50.0} 2 {sites 15 current 10.0}}] \
         [study::pick {1 {sites 15 current 10.0} 2 {sites 14 current 50.0}}]
} -result {2 1}

test pick-tie {equal width and current go to the lower index} -body {
    study::pick {4 {sites 14 current 20.0} 3 {sites 14 current 20.0}}
} -result 3

test pick-garbled {a candidate row without a numeric current fails} -body {
    study::pick {1 {sites 14 current 50.0} 2 {sites 14 current high}}
} -returnCodes error -match glob -result "*candidate 2*numeric current*"

test pick-garbled-sites {a candidate row with fractional sites fails} -body {
    study::pick {1 {sites 14.5 current 50.0}}
} -returnCodes error -match glob -result "*candidate 1*whole sites*"

test pick-empty {no candidate fails} -body {
    study::pick {}
} -returnCodes error -match glob -result "*no candidate*"

# ---------------------------------------------------------------------------
# Front and draw
# ---------------------------------------------------------------------------

test front-dominated {a candidate beaten in every measure leaves the front} -body {
    study::front {1 {14 30.0 3.0 10.0} 2 {15 31.0 3.0 11.0} 3 {16 10.0 1.0 50.0}}
} -result {1 3}

test front-order {the front is in order of width, whatever the order given} -body {
    study::front {3 {16 10.0 1.0 50.0} 1 {14 30.0 3.0 10.0}}
} -result {1 3}

test front-equal {of two equal candidates the lower index stays} -body {
    study::front {2 {14 30.0 3.0 10.0} 1 {14 30.0 3.0 10.0}}
} -result 1

test draw-repeat {a seed draws the same sizings every time, another seed others} -body {
    list [expr {[study::draw 5 7] eq [study::draw 5 7]}] [expr {[study::draw 5 7] eq [study::draw 5 8]}] \
        [expr {[llength [study::draw 5 7]] / 2}]
} -result {1 0 5}

test draw-space {every drawn sizing lies inside the study's space} -body {
    set outside {}
    foreach {label changes} [study::draw 200 7] {
        foreach {device low high} {NM0 0.42 2.00 NM2 0.42 3.00 NM3 0.42 3.00 PM4 0.42 1.50} {
            set w [lindex [dict get $changes $device] 0]
            if {$w < $low || $w > $high} {
                lappend outside "$label $device $w"
            }
        }
        foreach {device low high} {PM0 0.15 1.00 NM3 0.15 2.00 PM4 0.35 1.00} {
            set l [lindex [dict get $changes $device] 1]
            if {$l < $low || $l > $high} {
                lappend outside "$label $device L $l"
            }
        }
    }
    set outside
} -result {}

test span-order {the span is least to greatest in either order, failed left out} -body {
    set points {{tt 25} {ss -40}}
    list [study::span [results {{tt 25} {1 {t_nand 3.0}} {ss -40} {1 {t_nand 9.0}}}] 1 t_nand $points] \
         [study::span [results {{tt 25} {1 {t_nand 9.0}} {ss -40} {1 {t_nand 3.0}}}] 1 t_nand $points] \
         [study::span [results {{tt 25} {1 {t_nand failed}} {ss -40} {1 {t_nand failed}}}] 1 t_nand $points]
} -result {{3.0 9.0} {3.0 9.0} {}}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

test expand-cells {the bench's two cells become one instance per candidate} -body {
    set deck [study::expand modes {study_1 study_2 study_3}]
    list [regexp -all -line {^x\d+ .* study_\d+$} $deck] [regexp -all -line {^vpwr\d+ } $deck] \
        [regexp -line {^x3\s+a b 0 0 vpwr3 vpwr3 y3 study_3$} $deck] \
        [string match "*v(y1) v(y2) v(y3) i(vpwr1) i(vpwr2) i(vpwr3)*" $deck] \
        [regexp {opshift_hd__nornand2} $deck]
} -result {3 3 1 1 0}

test expand-inner {the A = B = 1 sweep also writes each candidate's X} -body {
    set deck [study::expand modes {study_1 study_2}]
    regexp -line {^wrdata modes_11.txt .* v\(x1.x\) v\(x2.x\)$} $deck
} -result 1

test coarse-sweep {the coarse screen runs every modes sweep at 10 mV steps} -body {
    set deck [study::coarse [study::expand modes {study_1 study_2}]]
    list [regexp -all -line {^tran 10m 1.101 1m 10m$} $deck] [regexp -all {tran 2m} $deck]
} -result {4 0}

test coarse-changed {a modes deck whose runs differ fails} -body {
    study::coarse [string map {"tran 2m 1.101 1m" "tran 1m 1.101 1m"} [study::expand modes {study_1}]]
} -returnCodes error -match glob -result "*has 0 runs*not 4*"

test stage-tag {a saved stage made with other seeds fails} -body {
    set path [makeFile {results {} swept {} screened {} held {} tag {count 600 seed 8}} draw.txt]
    study::stage draw {count 600 seed 7} {} {} {} [temporaryDirectory] 1 $path
} -returnCodes error -match glob -result "*made with count 600 seed 8, not count 600 seed 7*"

test stage-untagged {a saved stage without a tag fails} -body {
    set path [makeFile {results {} swept {} screened {} held {}} draw.txt]
    study::stage draw {count 600 seed 7} {} {} {} [temporaryDirectory] 1 $path
} -returnCodes error -match glob -result "*made with no tag*"

test stage-saved {a saved stage with its own tag is read back} -body {
    set path [makeFile {results {} swept {3} screened {} held {} tag {count 600 seed 7}} draw.txt]
    dict get [study::stage draw {count 600 seed 7} {} {} {} [temporaryDirectory] 1 $path] swept
} -result 3

test expand-response {the response bench keeps its loads, one per candidate} -body {
    regexp -all -line {^cy\d+ } [study::expand response {study_1 study_2 study_3 study_4}]
} -result 4

# ---------------------------------------------------------------------------
# Mismatch statistics
# ---------------------------------------------------------------------------

test moments-hand {mean and sample sigma against a hand calculation} -body {
    # 1.30, 1.34, 1.38: mean 1.34, squares 0.0016 + 0 + 0.0016 over 2, sigma 0.04
    set found [study::moments {1.30 1.34 1.38}]
    list [format %.4f [dict get $found mean]] [format %.4f [dict get $found sigma]]
} -result {1.3400 0.0400}

test moments-one {one sample gives no spread} -body {
    study::moments {1.35}
} -returnCodes error -match glob -result "*two samples or more*"

test moments-garbled {a sample that is no number fails} -body {
    study::moments {1.35 failed 1.36}
} -returnCodes error -match glob -result "*'failed' is no number*"

test children-space {children keep their parent's flavours and the draw's space, and repeat by seed} -body {
    set parents [dict create 3 [study::row 3 {NM2 {2.90 0.15 1 nfet_01v8_lvt} NM3 {0.45 1.90 1 nfet_01v8} PM4 {1.45 0.36 1}}]]
    set kids [study::children $parents 50 8 0.2]
    set wrong {}
    foreach {label changes} $kids {
        lassign [dict get $changes NM2] w - - flavour
        lassign [dict get $changes NM3] dw dl - dropFlavour
        lassign [dict get $changes PM4] bw bl
        if {$flavour ne "nfet_01v8_lvt" || $dropFlavour ne "nfet_01v8" || $w > 3.00 || $dw < 0.42
                || $dl > 2.00 || $bw > 1.50 || $bl < 0.35} {
            lappend wrong $label
        }
    }
    list [expr {[llength $kids] / 2}] $wrong [expr {$kids eq [study::children $parents 50 8 0.2]}] \
        [lindex $kids 0]
} -result {50 {} 1 {child 1 of 3}}

test clamp-edges {sizes just past the space are held at its ends} -body {
    list [study::clamp 3.004 0.42 3.00] [study::clamp 0.419 0.42 3.00] [study::clamp 1.234 0.42 3.00]
} -result {3.00 0.42 1.23}

test shortfall-hand {a 140 mV margin against sigmas of 80 mV and 60 mV} -body {
    # two sigmas of 80 mV are 160 mV, 20 mV more than the margin; of 60 mV,
    # 120 mV, 20 mV less
    list [format %.3f [study::shortfall [results {}] 1 [spread 0.010 0.080]]] \
        [format %.3f [study::shortfall [results {}] 1 [spread 0.060 0.010]]] \
        [study::shortfall [results {}] 1 {failed "a copy has no vb_ab"}]
} -result {0.020 -0.020 Inf}

test attempt-order {the least shortfall is the best attempt, in either order} -body {
    set results [results {}]
    list [study::attempt $results [dict create 1 [spread 0.080 0.010] 2 [spread 0.090 0.010]]] \
         [study::attempt $results [dict create 1 [spread 0.090 0.010] 2 [spread 0.080 0.010]]]
} -result {1 2}

# ---------------------------------------------------------------------------
# Front plot
# ---------------------------------------------------------------------------

proc plot {front} {
    global root
    set out [file join [temporaryDirectory] front.png]
    catch {exec python3 [file join $root benches plot_study.py] --front [file join $root tests cases $front] \
        --front-out $out --data [file join [temporaryDirectory] none] --out [file join [temporaryDirectory] t.png] 2>@1} output
    return $output
}

test plot-garbled {a front row with a value that is no number fails} -body {
    plot front_garbled.txt
} -match glob -result "*holds a value that is no number*"

test plot-header {a front file without the time column fails} -body {
    plot front_header.txt
} -match glob -result "*does not start with the header*"

cleanupTests
