# ----------------------------------------------------------------------------
# glitch.test : run parsing, multiples and probes of make glitch
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches glitch_study.tcl]
set cases [file join $root tests cases]
set work [file join $root build glitch_tests]
file delete -force $work
file mkdir $work

# Run folder named NAME holding a case file as its post.log
proc runFolder {parent name source} {
    global cases
    file mkdir [file join $parent $name]
    file copy -force [file join $cases $source] [file join $parent $name post.log]
}

# Figures of one run with the gate and inverter times given
proc run {rail1 rail_ba1 rail2 rail_ba2 inverter} {
    return [dict create t_rail_1 $rail1 t_rail_ba_1 $rail_ba1 t_rail_2 $rail2 t_rail_ba_2 $rail_ba2 \
        t_kit_inv $inverter t_kit_d_q 300 t_kit_gate_q 400]
}

# ---------------------------------------------------------------------------
# Run folders and post logs
# ---------------------------------------------------------------------------

test key-nominal "corner, drop, level and temperature of a nominal run folder" -body {
    glitchstudy::key tt_drop_1u_level_0.9_temp_25.0
} -result {tt 1u 0.90 25 0}

test key-sample "a sample run folder gives its sample" -body {
    glitchstudy::key ss_drop_1n_level_0.8_temp_-40.0_sample_12
} -result {ss 1n 0.80 -40 12}

test key-garbled "a folder name without a drop fails" -body {
    glitchstudy::key ss_level_0.8_temp_-40.0
} -returnCodes error -result "run folder ss_level_0.8_temp_-40.0 names no corner, drop, level and temperature"

test figures-normal "figures of a post log, its notes left out and failed kept" -body {
    runFolder $work normal glitch_post_normal.txt
    set found [glitchstudy::figures [file join $work normal post.log]]
    list [dict size $found] [dict get $found t_rail_2] [dict get $found t_kit_d_q]
} -result {11 262.551 failed}

test figures-missing "a post log without the inverter's time fails" -body {
    runFolder $work missing glitch_post_missing.txt
    glitchstudy::figures [file join $work missing post.log]
} -returnCodes error -result "missing: no t_kit_inv in post.log"

test figures-garbled "a garbled value fails" -body {
    runFolder $work garbled glitch_post_garbled.txt
    glitchstudy::figures [file join $work garbled post.log]
} -returnCodes error -result "garbled: unreadable line 't_rail_2 = 262,551' in post.log"

test figures-nan "a value of nan fails" -body {
    runFolder $work nan glitch_post_nan.txt
    glitchstudy::figures [file join $work nan post.log]
} -returnCodes error -result "nan: unreadable line 't_rail_ba_1 = nan' in post.log"

test figures-no-log "a run folder without post.log fails" -body {
    file mkdir [file join $work nolog]
    glitchstudy::figures [file join $work nolog post.log]
} -returnCodes error -result "nolog has no post.log"

test collect-empty "a run without glitch folders fails" -body {
    glitchstudy::collect [file join $work empty]
} -returnCodes error -match glob -result "no glitch runs under *"

test collect-runs "every run folder of a glitch run, keyed" -body {
    set folder [file join $work collect spec glitch]
    runFolder $folder ss_drop_1n_level_0.9_temp_-40.0_sample_1 glitch_post_normal.txt
    runFolder $folder ss_drop_1n_level_0.9_temp_-40.0_sample_2 glitch_post_normal.txt
    lsort [dict keys [glitchstudy::collect [file join $work collect]]]
} -result {{ss 1n 0.90 -40 1} {ss 1n 0.90 -40 2}}

# ---------------------------------------------------------------------------
# Multiples
# ---------------------------------------------------------------------------

test after-level "the time after the level, never below zero, and failed kept" -body {
    list [glitchstudy::after 338.323 1n] [glitchstudy::after 483.0 1u] [glitchstudy::after failed 10n]
} -result {337.323 0.0 failed}

# Worked out from the case: (338.323 - 1) / 186.212 = 1.8115
test multiple-worked "the worst gate time after the level over the inverter's, against the worked figure" -body {
    runFolder $work hand glitch_post_normal.txt
    lassign [glitchstudy::multiple [glitchstudy::figures [file join $work hand post.log]] 1n] ratio gate
    list [format %.4f $ratio] $gate
} -result {1.8115 t_rail_1}

test multiple-orders "the slowest gate case is found in either order" -body {
    list [glitchstudy::multiple [run 10 20 30 400 100] 1n] [glitchstudy::multiple [run 400 30 20 10 100] 1n]
} -result {{3.99 t_rail_ba_2} {3.99 t_rail_1}}

test multiple-failed "a gate case or an inverter that did not settle gives failed" -body {
    list [lindex [glitchstudy::multiple [run 10 failed 30 40 100] 1n] 0] \
        [lindex [glitchstudy::multiple [run 10 20 30 40 failed] 1n] 0]
} -result {failed failed}

test worse-orders "the greater multiple in either order, and failed above any number" -body {
    list [glitchstudy::worse {1.5 a} {2.5 b}] [glitchstudy::worse {2.5 b} {1.5 a}] \
        [glitchstudy::worse {9.0 a} {failed b}] [glitchstudy::worse {failed b} {9.0 a}] \
        [glitchstudy::worse {} {1.0 c}]
} -result {{2.5 b} {2.5 b} {failed b} {failed b} {1.0 c}}

# Two samples of every case at one point, sample 2 of the 1 ns drop to
# 0.90 V with X2, B = 1 and the GATE_N path of the kit latch unsettled.
proc mismatchRuns {count} {
    set runs [dict create]
    foreach level {0.90 0.80} {
        foreach drop {1n 10n 100n 1u} {
            for {set sample 1} {$sample <= $count} {incr sample} {
                dict set runs [list ss $drop $level -40 $sample] [run [expr {100.0 * $sample}] 50 60 70 100]
            }
        }
    }
    dict set runs {ss 1n 0.90 -40 2} t_rail_ba_2 failed
    dict set runs {ss 1n 0.90 -40 2} t_kit_gate_q failed
    return $runs
}

test mismatch-table "failures, greatest times, kit failures and the worst multiple of the settled samples" -body {
    set glitchstudy::samples 2
    set text [glitchstudy::mismatchTable [mismatchRuns 2] ss -40]
    set glitchstudy::samples 300
    set lines [split $text \n]
    set first [lsearch -exact $lines "   * - 0.90"]
    lmap line [lrange $lines $first+2 $first+9] {string range $line 7 end}
} -result {{0, 200.0} {0, 50.0} {0, 60.0} {1, 70.0} {100.0 to 100.0} {0, 0, 1} 0.99 1}

test mismatch-count "a point short of its samples fails" -body {
    set glitchstudy::samples 3
    catch {glitchstudy::mismatchTable [mismatchRuns 2] ss -40} message
    set glitchstudy::samples 300
    set message
} -result "ss, -40 C, 1n to 0.9 V holds 2 samples, not 3"

# ---------------------------------------------------------------------------
# Probes
# ---------------------------------------------------------------------------

set netlist [join {
    "X1 z g VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.18"
    "X2 g VPWR g VNB sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.2 ps=2 w=1.36 l=2.5"
    "X3 x B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.58 l=0.15"
    "X4 xb x VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.57 l=0.15"
} \n]

test edit-model "only the devices of the given model and size change model" -body {
    split [glitchstudy::edit $netlist {nfet_01v8_lvt 0.42 0.18} {model nfet_01v8}] \n
} -result {{X1 z g VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.18} {X2 g VPWR g VNB sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.2 ps=2 w=1.36 l=2.5} {X3 x B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.58 l=0.15} {X4 xb x VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.57 l=0.15}}

test edit-width "a width change touches w alone" -body {
    lindex [split [glitchstudy::edit $netlist {nfet_01v8_lvt 1.36 2.5} {w 2.72}] \n] 1
} -result {X2 g VPWR g VNB sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.2 ps=2 w=2.72 l=2.5}

test edit-none "a probe that finds no device fails" -body {
    glitchstudy::edit $netlist {pfet_01v8_hvt 1 0.15} {model pfet_01v8}
} -returnCodes error -result "no device pfet_01v8_hvt 1 0.15 in the extracted netlists"

# ---------------------------------------------------------------------------
# Pull-up operating points
# ---------------------------------------------------------------------------

proc caseText {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test pullup-figures "threshold and current at each supply" -body {
    set found [glitchstudy::pullupFigures [caseText glitch_pullup.txt] ss]
    list [dict get $found 0.9] [lindex [dict get $found 0.8] 1]
} -result {{1.0322829122e+00 1.9611393005e-08} 2.5684327875e-09}

test pullup-table "currents in nA, the greatest in whole nA" -body {
    set text [glitchstudy::pullupTable [dict create ss [glitchstudy::pullupFigures [caseText glitch_pullup.txt] ss]]]
    lrange [split [string trim $text] \n] end-4 end
} -result {{   * - ss, -40 C} {     - 1.032} {     - 42321} {     - 19.6} {     - 2.57}}

test pullup-short "a run that stops before the last supply fails" -body {
    glitchstudy::pullupFigures [caseText glitch_pullup_short.txt] ss
} -returnCodes error -result "the pull-up run at ss printed 2 of 3 supplies"

test pullup-nan "a current that is no number fails" -body {
    glitchstudy::pullupFigures [caseText glitch_pullup_nan.txt] ss
} -returnCodes error -result "the pull-up run at ss printed '1.0322829122e+00' and 'nan' at 0.9 V"

cleanupTests
