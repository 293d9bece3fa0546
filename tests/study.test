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
    return [list [dict get $judgement accepted] [dict get $judgement misses]]
}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

test judge-good {a candidate inside every limit is accepted} -body {
    verdict {}
} -result {1 {switch 0.0 nor_truth 0 nand_truth 0 response 0.0 recovery 0.0}}

test judge-margin-inside {a switch voltage 31 mV inside the window is accepted} -body {
    lindex [verdict {{ss -40} {1 {vb_ab 1.469}}}] 0
} -result 1

test judge-margin-past {a switch voltage 29 mV inside the window holds the row but is not accepted} -body {
    verdict {{ss -40} {1 {vb_ab 1.471}}}
} -result {0 {switch 0.0 nor_truth 0 nand_truth 0 response 0.0 recovery 0.0}}

test judge-window-past {a switch voltage 10 mV below the window misses by 10 mV} -body {
    lassign [verdict {{ff 100} {1 {vb_ba 1.19}}}] accepted misses
    list $accepted [format %.3f [dict get $misses switch]]
} -result {0 0.010}

test judge-no-switch {a switch voltage that failed misses without bound} -body {
    dict get [lindex [verdict {{tt 25} {1 {vb_ab failed}}}] 1] switch
} -result Inf

test judge-time-share {99 ns is accepted and 101 ns holds the row but is not} -body {
    list [lindex [verdict {{ss -40} {1 {t_nand 99.0}}}] 0] [verdict {{ss -40} {1 {t_nand 101.0}}}]
} -result {1 {0 {switch 0.0 nor_truth 0 nand_truth 0 response 0.0 recovery 0.0}}}

test judge-time-past {a recovery of 201 ns misses its row by 1 ns} -body {
    dict get [lindex [verdict {{tt -40} {1 {t_nor 201.0}}}] 1] recovery
} -result 1.0

test judge-errors {one NAND error at one point misses the row} -body {
    verdict {{ff -40} {1 {nand_errors 1}}}
} -result {0 {switch 0.0 nor_truth 0 nand_truth 1 response 0.0 recovery 0.0}}

test judge-nand-margin {a NAND margin of zero is not accepted} -body {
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

set narrow {devices {NM0 {2.00 0.15 1} PM0 {0.42 0.15 1}}}
set wide {devices {NM0 {8.00 0.15 1} PM0 {0.42 0.15 1}}}

test ranked-order {the accepted candidate ranks first, in either order} -body {
    set changes {{ss -40} {1 {vb_ab 1.49}}}
    set results [results $changes]
    set judgements [dict create 1 [study::judge $results 1] 2 [study::judge $results 2]]
    set swapped [results {{ss -40} {2 {vb_ab 1.49}}}]
    set reversed [dict create 1 [study::judge $swapped 1] 2 [study::judge $swapped 2]]
    list [study::ranked $results $judgements [list $narrow $narrow]] [study::ranked $swapped $reversed [list $narrow $narrow]]
} -result {{2 1} {1 2}}

test ranked-margin {of two accepted candidates of one width the wider margin ranks first} -body {
    set results [results {{tt 25} {1 {vb_ab 1.45} 2 {vb_ab 1.40}}}]
    set judgements [dict create 1 [study::judge $results 1] 2 [study::judge $results 2]]
    study::ranked $results $judgements [list $narrow $narrow]
} -result {2 1}

test ranked-width {of two accepted candidates the narrower ranks first, in either order} -body {
    set results [results {{tt 25} {1 {vb_ab 1.45} 2 {vb_ab 1.40}}}]
    set judgements [dict create 1 [study::judge $results 1] 2 [study::judge $results 2]]
    list [study::ranked $results $judgements [list $narrow $wide]] [study::ranked $results $judgements [list $wide $narrow]]
} -result {{1 2} {2 1}}

test span-order {the span is least to greatest in either order, failed left out} -body {
    set points {{tt 25} {ss -40}}
    list [study::span [results {{tt 25} {1 {t_nand 3.0}} {ss -40} {1 {t_nand 9.0}}}] 1 t_nand $points] \
         [study::span [results {{tt 25} {1 {t_nand 9.0}} {ss -40} {1 {t_nand 3.0}}}] 1 t_nand $points] \
         [study::span [results {{tt 25} {1 {t_nand failed}} {ss -40} {1 {t_nand failed}}}] 1 t_nand $points]
} -result {{3.0 9.0} {3.0 9.0} {}}

# ---------------------------------------------------------------------------
# Width estimate
# ---------------------------------------------------------------------------

test sites-estimate {fingers on the contacted pitch, five breaks, 0.3 um of ends} -body {
    # n: 2.00 um at 0.65 per finger is 4 fingers, 4 * 0.42 = 1.68 um, plus
    # 2.75 um of breaks and 0.3 um is 4.73 um, 11 sites
    study::sites {devices {NM0 {2.00 0.15 1} PM0 {0.42 0.15 1}}}
} -result 11

test sites-long {a long device widens its strip by its extra length} -body {
    # p: 0.9 um lvtn region plus 0.27 + 4.00 um, 8.22 um with breaks and ends, 18 sites
    study::sites {devices {PM4 {0.42 4.00 1}}}
} -result 18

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

cleanupTests
