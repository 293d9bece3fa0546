# ----------------------------------------------------------------------------
# benches.test : nornand2 bench decks, post scripts and second routes
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches modes.tcl]
source [file join $root benches response.tcl]
source [file join $root benches glitch.tcl]
set cases [file join $root tests cases]
set work [file join $root build benches tests]
file delete -force $work
file mkdir $work

proc wave {name} {
    global cases
    return [waveform::load [file join $cases $name]]
}

proc fixed {value} {
    if {$value eq ""} {
        return none
    }
    return [format %.4f $value]
}

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc writeText {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run folder holding the normal sweeps, with the vectors given replaced by
# case files.
proc modesFolder {name args} {
    global cases work
    set folder [file join $work $name]
    file mkdir $folder
    foreach path [glob [file join $cases bench_modes modes_*.txt]] {
        file copy -force $path $folder
    }
    foreach {vector source} $args {
        file copy -force [file join $cases $source] [file join $folder modes_$vector.txt]
    }
    return $folder
}

proc responseFolder {name source} {
    global cases work
    set folder [file join $work $name]
    file mkdir $folder
    file copy -force [file join $cases $source] [file join $folder response.txt]
    return $folder
}

proc glitchFolder {name source} {
    global cases work
    set folder [file join $work glitch_$name]
    file mkdir $folder
    file copy -force [file join $cases $source] [file join $folder glitch.txt]
    return $folder
}

# Runs a post script on a folder as sign-off does, from the project root.
# Gives the exit code, the printed lines and the lines on stderr.
proc post {script folder} {
    global root work env
    set messages [file join $work stderr.txt]
    set saved [pwd]
    cd $root
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join benches $script] 2> $messages} output options]
    unset env(SIGNOFF_DIR)
    cd $saved
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code [split [string trim $output] \n] [split [string trim [readText $messages]] \n]]
}

proc voiding {lines} {
    return [llength [lsearch -all -regexp $lines {^(Error|ERROR|error:)}]]
}

# ---------------------------------------------------------------------------
# Reading waveforms
# ---------------------------------------------------------------------------

test wave-header "names and scale come from the header line" -body {
    set found [wave bench_cross.txt]
    list [dict get $found names] [dict get $found scale] [dict get $found rows]
} -result {{time y ref} time 7}

test wave-missing "a missing data file fails with its name" -body {
    wave bench_absent.txt
} -returnCodes error -match glob -result "data file bench_absent.txt is missing from *"

test wave-no-header "a file without vector names fails" -body {
    wave bench_noheader.txt
} -returnCodes error -result "bench_noheader.txt has no header of vector names (set wr_vecnames before wrdata)"

test wave-short-row "a row with a value missing fails" -body {
    wave bench_short_row.txt
} -returnCodes error -result "bench_short_row.txt line 3 has 2 values where the header names 3"

test wave-nan "a nan fails as no number" -body {
    wave bench_nan.txt
} -returnCodes error -result "bench_nan.txt line 3: y value 'nan' is not a number"

test wave-turns "a scale that turns back fails" -body {
    wave bench_turns.txt
} -returnCodes error -result "bench_turns.txt line 4: the scale time turns back at 0.5"

test wave-no-column "a missing column fails with the columns there are" -body {
    waveform::column [wave bench_cross.txt] v(y3)
} -returnCodes error -result "bench_cross.txt has no column v(y3) (it has time, y, ref)"

# ---------------------------------------------------------------------------
# Crossings and values
# ---------------------------------------------------------------------------

test cross-first "the first crossing in row order, in both orders" -body {
    list [fixed [waveform::cross [wave bench_cross.txt] y 1.0]] \
         [fixed [waveform::cross [wave bench_cross_reversed.txt] y 1.0]]
} -result {1.5000 5.2000}

test cross-edge "rise and fall pick their own edges, in both orders" -body {
    lmap name {bench_cross.txt bench_cross_reversed.txt} {
        list [fixed [waveform::cross [wave $name] y 1.0 -edge rise]] \
             [fixed [waveform::cross [wave $name] y 1.0 -edge fall]]
    }
} -result {{1.5000 3.5000} {3.5000 5.2000}}

test cross-from "only crossings strictly after the start point count" -body {
    set found [wave bench_cross.txt]
    list [fixed [waveform::cross $found y 1.0 -from 1.4]] [fixed [waveform::cross $found y 1.0 -from 1.5]] \
         [fixed [waveform::cross [wave bench_cross_reversed.txt] y 1.0 -from 5.2]]
} -result {1.5000 3.5000 3.5000}

test cross-to "a crossing past the end point is none" -body {
    set found [wave bench_cross.txt]
    list [fixed [waveform::cross $found y 1.0 -from 2 -to 3.4]] [fixed [waveform::cross $found y 1.0 -from 2 -to 3.5]]
} -result {none 3.5000}

test cross-fraction "a level given as a fraction of another column" -body {
    list [fixed [waveform::cross [wave bench_cross.txt] y 0.5 -of ref -from 4]] \
         [fixed [waveform::cross [wave bench_cross_reversed.txt] y 0.5 -of ref]]
} -result {5.6000 5.6000}

test cross-none "a level never reached gives none" -body {
    fixed [waveform::cross [wave bench_cross.txt] y 5.0]
} -result none

test cross-bad-option "an unknown option fails" -body {
    waveform::cross [wave bench_cross.txt] y 1.0 -after 2
} -returnCodes error -result "waveform::cross has no option -after"

test at-both-orders "values between rows, on rising and falling scales" -body {
    lmap name {bench_cross.txt bench_cross_reversed.txt} {
        list [fixed [waveform::at [wave $name] y 0.5]] [fixed [waveform::at [wave $name] y 5.5]]
    }
} -result {{0.2500 1.7500} {0.2500 1.7500}}

test at-outside "a point outside the scale fails" -body {
    waveform::at [wave bench_cross_reversed.txt] y 7
} -returnCodes error -result "bench_cross_reversed.txt runs from 6.0 to 0.0 in time, not through 7"

# ---------------------------------------------------------------------------
# Modes figures
# ---------------------------------------------------------------------------

test modes-normal "normal curves of both cells" -body {
    modes::figures [modesFolder normal]
} -result {vb_ab_1 1.35000 vb_ba_1 1.25000 nor_errors_1 0 nand_errors_1 0 nand_floor_1 0.70000 both_kept_1 1 idd_fight_1 29.5 idd_bias_1 1.25 vb_ab_2 1.45000 vb_ba_2 1.35000 nor_errors_2 0 nand_errors_2 0 nand_floor_2 0.70000 both_kept_2 1 idd_fight_2 31 idd_bias_2 2.5}

test modes-currents "supply currents in uA from each cell's own source at 1.80 V" -body {
    set figures [modes::figures [modesFolder currents]]
    lmap key {idd_fight_1 idd_fight_2 idd_bias_1 idd_bias_2} {dict get $figures $key}
} -result {29.5 31 1.25 2.5}

test modes-first-crossing "Y crossing three times gives the first switch from 1.80 V" -body {
    dict get [modes::figures [modesFolder double 10 bench_modes_10_double.txt]] vb_ab_1
} -result 1.45000

test modes-bottom "a switch just inside the low end is measured, one just outside fails" -body {
    set figures [modes::figures [modesFolder bottom 10 bench_modes_10_bottom.txt] notes]
    list [dict get $figures vb_ab_1] [dict get $figures vb_ab_2] $notes
} -result {0.70500 failed {{vb_ab_2: Y never crosses half the supply with A = 1, B = 0 between 1.8 V and 0.7 V} {nand_floor_2: no floor without both switch voltages}}}

test modes-top "a switch just inside the high end is measured, Y high from the start fails" -body {
    set figures [modes::figures [modesFolder top 01 bench_modes_01_top.txt]]
    list [dict get $figures vb_ba_1] [dict get $figures vb_ba_2]
} -result {1.75000 failed}

set margins [dict create \
    nor-high  {00 bench_modes_00_nor.txt} \
    nor-low   {11 bench_modes_11_nor.txt} \
    nand-high {01 bench_modes_01_nand.txt} \
    nand-low  {11 bench_modes_11_nand.txt}]

test modes-nor-high "NOR: a 1 at 89% of 1.62 V is a miss, at 91% it is not" -body {
    set figures [modes::figures [modesFolder nor_high {*}[dict get $margins nor-high]]]
    lmap key {nor_errors_1 nor_errors_2 nand_errors_1 nand_errors_2} {dict get $figures $key}
} -result {1 0 0 0}

test modes-nor-low "NOR: a 0 at 9% of 1.80 V is kept, at 11% it is a miss" -body {
    set figures [modes::figures [modesFolder nor_low {*}[dict get $margins nor-low]]]
    lmap key {nor_errors_1 nor_errors_2 nand_errors_1 nand_errors_2} {dict get $figures $key}
} -result {0 1 0 0}

test modes-nand-high "NAND: a 1 at 89% of 0.90 V is a miss, at 91% it is not" -body {
    set figures [modes::figures [modesFolder nand_high {*}[dict get $margins nand-high]]]
    lmap key {nor_errors_1 nor_errors_2 nand_errors_1 nand_errors_2} {dict get $figures $key}
} -result {0 0 1 0}

test modes-nand-low "NAND: a 0 at 9% of 1.10 V is kept, at 11% it is a miss" -body {
    set figures [modes::figures [modesFolder nand_low {*}[dict get $margins nand-low]]]
    lmap key {nor_errors_1 nor_errors_2 nand_errors_1 nand_errors_2} {dict get $figures $key}
} -result {0 0 0 1}

test modes-kept "both_kept is 0 for a NOR miss and for a NAND miss, in both orders" -body {
    set first [modes::figures [modesFolder kept_first {*}[dict get $margins nor-high] {*}[dict get $margins nand-low]]]
    set second [modes::figures [modesFolder kept_second {*}[dict get $margins nand-high] {*}[dict get $margins nor-low]]]
    lmap figures [list $first $second] {
        lmap key {nor_errors_1 nand_errors_1 both_kept_1 nor_errors_2 nand_errors_2 both_kept_2} {
            dict get $figures $key
        }
    }
} -result {{1 0 0 0 1 0} {0 1 0 1 0 0}}

# ---------------------------------------------------------------------------
# NAND floor
# ---------------------------------------------------------------------------

proc floorOf {name args} {
    set figures [modes::figures [modesFolder $name {*}$args]]
    lmap key {nand_floor_1 both_kept_1 nand_floor_2 both_kept_2} {dict get $figures $key}
}

test floor-back "a turn back to NOR at the second step below V_B gives the first step" -body {
    set figures [modes::figures [modesFolder floor_back 10 bench_modes_10_floor_back.txt]]
    lmap key {vb_ab_1 nand_floor_1 nand_errors_1 both_kept_1} {dict get $figures $key}
} -result {1.30100 1.30000 2 0}

test floor-switch-step "the step that first sees the switch, at 60% of its rail, is not judged" -body {
    set figures [modes::figures [modesFolder floor_switch 10 bench_modes_10_floor_switch.txt]]
    lmap key {vb_ab_1 nand_floor_1 both_kept_1} {dict get $figures $key}
} -result {1.30033 0.70000 1}

test floor-soft "a switch still at 80% of its rail one step later misses there" -body {
    floorOf floor_soft 10 bench_modes_10_floor_soft.txt
} -result {1.30000 0 0.70000 1}

test floor-072 "a miss at 0.720 V gives 0.722 V, inside the limit" -body {
    floorOf floor_072 01 bench_modes_01_floor_072.txt
} -result {0.72200 1 0.70000 1}

test floor-080 "a miss at exactly 0.800 V gives 0.802 V, which loses the mode" -body {
    floorOf floor_080 01 bench_modes_01_floor_080.txt
} -result {0.80200 0 0.70000 1}

test floor-0798 "a miss at 0.798 V gives 0.800 V, which keeps it" -body {
    floorOf floor_0798 01 bench_modes_01_floor_0798.txt
} -result {0.80000 1 0.70000 1}

test floor-never "a cell that never turns back has the end of the sweep" -body {
    floorOf floor_never
} -result {0.70000 1 0.70000 1}

test floor-highest "the highest floor of the vectors counts, in both orders" -body {
    list [floorOf floor_order_a 01 bench_modes_01_floor_072.txt 10 bench_modes_10_floor_080.txt] \
         [floorOf floor_order_b 01 bench_modes_01_floor_080.txt 10 bench_modes_10_floor_072.txt]
} -result {{0.80200 0 0.70000 1} {0.80200 0 0.70000 1}}

test floor-equal-inputs "A = B counts below the lower switch voltage (1.25 V), not between the two" -body {
    list [floorOf floor_between 11 bench_modes_11_floor_between.txt] \
         [floorOf floor_below 11 bench_modes_11_floor_below.txt]
} -result {{0.70000 1 0.70000 1} {1.26000 0 0.70000 1}}

# The fixture is modes_10.txt of mismatch sample 11 at ff -40 C from
# "signoff sim signoff/nornand.toml modes --corner ff --at temp=-40
# --samples N" on the nornand2_1 extracted at commit af6a54d, a DC sweep.
# Its raw rows, read apart from the post-processing: Y1 is 0.8228 V (93% of
# the rail) at 0.882 V and 0.0028 V at 0.880 V, the first miss below its
# switch voltage, so the floor is 0.882 V.
test floor-by-hand "a floor read from the raw rows of a mismatch sweep at ff -40 C" -setup {
    set folder [modesFolder floor_hand]
    file copy -force [file join $root tests fixtures nornand2_ff_cold_modes_10.txt] \
        [file join $folder modes_10.txt]
} -body {
    set figures [modes::figures $folder]
    lmap key {nand_floor_1 both_kept_1} {dict get $figures $key}
} -result {0.88200 0}

test floor-short "a sweep that stops above 0.70 V stops the floor" -body {
    modes::figures [modesFolder floor_end 01 bench_modes_01_floor_end.txt]
} -returnCodes error -result {modes_01.txt stops at 0.8 V, above the end of the NAND sweep at 0.70 V}

test floor-no-output "a vector without its output column stops the floor" -body {
    modes::figures [modesFolder floor_noout 11 bench_modes_11_noout.txt]
} -returnCodes error -result {modes_11.txt has no column v(y2) (it has v-sweep, v(sup), v(y1), i(vpwr1), i(vpwr2))}

# ---------------------------------------------------------------------------
# Modes post script
# ---------------------------------------------------------------------------

test modes-post-normal "the post prints every figure of both cells" -body {
    lassign [post modes.tcl [modesFolder normal]] code lines messages
    list $code [llength $lines] [lindex $lines 0] [lindex $lines end] $messages
} -result {0 16 {vb_ab_1 = 1.35000} {idd_bias_2 = 2.5} {}}

test modes-post-ramp "files whose first column is the time of the ramp give the same figures as a sweep" -body {
    lassign [post modes.tcl [modesFolder normal_sweep]] code sweep
    lassign [post modes.tcl [modesFolder ramp 00 bench_modes_ramp/modes_00.txt 01 bench_modes_ramp/modes_01.txt \
        10 bench_modes_ramp/modes_10.txt 11 bench_modes_ramp/modes_11.txt]] code2 ramp messages
    list $code $code2 [expr {$sweep eq $ramp}] [llength $ramp] $messages
} -result {0 0 1 16 {}}

test modes-post-supply-turns "a supply that rises again from one row to the next stops the post" -body {
    lassign [post modes.tcl [modesFolder turns 10 bench_modes_10_turns.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{modes.tcl: modes_10.txt: the supply does not fall from row to row (1.4 V, then 1.41 V)}}}

test modes-post-failed "a switch outside the sweep prints failed and the rest" -body {
    lassign [post modes.tcl [modesFolder bottom 10 bench_modes_10_bottom.txt]] code lines messages
    list $code [llength $lines] [lsearch -inline $lines vb_ab_2*] [voiding [concat $lines $messages]] $messages
} -result {0 16 {vb_ab_2 = failed} 0 {{modes.tcl: vb_ab_2: Y never crosses half the supply with A = 1, B = 0 between 1.8 V and 0.7 V} {modes.tcl: nand_floor_2: no floor without both switch voltages}}}

test modes-post-missing-file "a missing sweep file stops the post" -setup {
    set folder [modesFolder missing]
    file delete [file join $folder modes_11.txt]
} -body {
    lassign [post modes.tcl $folder] code lines messages
    list $code $lines [string match "modes.tcl: data file modes_11.txt is missing from *" [lindex $messages 0]]
} -result {1 {} 1}

test modes-post-missing-column "a missing current column stops the post" -body {
    lassign [post modes.tcl [modesFolder nocolumn 00 bench_modes_00_nocolumn.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{modes.tcl: modes_00.txt has no column i(vpwr2) (it has v-sweep, v(sup), v(y1), v(y2), i(vpwr1))}}}

test modes-post-garbled "a garbled number stops the post" -body {
    lassign [post modes.tcl [modesFolder garbled 10 bench_modes_10_garbled.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{modes.tcl: modes_10.txt line 6: v(y1) value '0.6x0' is not a number}}}

test modes-post-short "a sweep that stops above 0.90 V stops the post" -body {
    lassign [post modes.tcl [modesFolder short 00 bench_modes_00_short.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{modes.tcl: modes_00.txt runs from 1.8 to 1.0 in v(sup), not through 0.90}}}

test modes-post-no-folder "without SIGNOFF_DIR the post stops" -body {
    catch {exec [info nameofexecutable] [file join $root benches modes.tcl] 2>@1} output
    set output
} -match glob -result "modes.tcl: SIGNOFF_DIR is not set*"

# ---------------------------------------------------------------------------
# Response figures and post script
# ---------------------------------------------------------------------------

test response-early "a Y that crosses before the ramp ends gives that early time" -body {
    response::figures [responseFolder early bench_response_early.txt]
} -result {t_nand_1 3.0000 t_nand_ba_1 5.0000 t_nor_1 6.5000 t_nand_2 5.0000 t_nand_ba_2 7.0000 t_nor_2 5.5000}

test response-ab-slower "the A = 1, B = 0 copies slower than the swapped ones keep their own times" -body {
    set figures [response::figures [responseFolder ab_slow bench_response_ab_slow.txt]]
    lmap name {t_nand_1 t_nand_ba_1 t_nand_2 t_nand_ba_2} {dict get $figures $name}
} -result {201.0000 3.0000 302.0000 5.0000}

test response-never "a Y that never crosses prints failed, and the run stands" -body {
    lassign [post response.tcl [responseFolder never bench_response_never.txt]] code lines messages
    list $code $lines [voiding [concat $lines $messages]] [lindex $messages 0]
} -result {0 {{t_nand_1 = failed} {t_nand_ba_1 = 5.0000} {t_nor_1 = failed} {t_nand_2 = 5.0000} {t_nand_ba_2 = 5.0000} {t_nor_2 = 5.5000}} 0 {response.tcl: t_nand_1: v(y1) does not rise through 0.45 V between 0.100 us and 0.610 us}}

test response-never-ba "a swapped copy that never turns NAND prints failed for its state alone" -body {
    lassign [post response.tcl [responseFolder never_ba bench_response_never_ba.txt]] code lines messages
    list $code $lines $messages
} -result {0 {{t_nand_1 = 5.0000} {t_nand_ba_1 = failed} {t_nor_1 = 5.5000} {t_nand_2 = 5.0000} {t_nand_ba_2 = 5.0000} {t_nor_2 = 5.5000}} {{response.tcl: t_nand_ba_1: v(yba1) does not rise through 0.45 V between 0.100 us and 0.610 us}}}

test response-late "a Y that rises only after the hold has ended fails" -body {
    set figures [response::figures [responseFolder late bench_response_late.txt]]
    list [dict get $figures t_nand_1] [dict get $figures t_nand_2]
} -result {failed 5.0000}

test response-missing-file "a missing response file stops the post" -body {
    set folder [file join $work response_missing]
    file mkdir $folder
    lassign [post response.tcl $folder] code lines messages
    list $code $lines [string match "response.tcl: data file response.txt is missing from *" [lindex $messages 0]]
} -result {1 {} 1}

test response-short "a run that stops before the second hold ends stops the post" -body {
    lassign [post response.tcl [responseFolder short bench_response_short.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{response.tcl: response.txt covers 0.000 us to 0.900 us, not the whole run to 1.120 us}}}

test response-missing-column "a missing output column stops the post" -body {
    lassign [post response.tcl [responseFolder nocolumn bench_response_nocolumn.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{response.tcl: response.txt has no column v(y2) (it has time, v(sup), v(y1), v(yba1), v(yba2))}}}

test response-missing-swapped "a missing column of a swapped copy stops the post" -body {
    lassign [post response.tcl [responseFolder noswap bench_response_noswap.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{response.tcl: response.txt has no column v(yba1) (it has time, v(sup), v(y1), v(y2), v(yba2))}}}

test response-garbled "a garbled number stops the post" -body {
    lassign [post response.tcl [responseFolder garbled bench_response_garbled.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{response.tcl: response.txt line 10: v(y2) value '1,05' is not a number}}}

# ---------------------------------------------------------------------------
# Glitch figures and post script
# ---------------------------------------------------------------------------

proc glitchTimes {figures} {
    lmap name {t_rail_1 t_rail_ba_1 t_rail_2 t_rail_ba_2 t_x_1 t_x_2 t_kit_inv t_kit_d_q t_kit_gate_q} {
        dict get $figures $name
    }
}

test glitch-order "each case keeps its own time, gates from the drop and kit cells from the level" -body {
    glitchTimes [glitch::figures [glitchFolder order bench_glitch_order.txt]]
} -result {105.000 305.000 205.000 405.000 55.000 65.000 505.000 605.000 705.000}

test glitch-reversed "the same cases slower in the other order" -body {
    glitchTimes [glitch::figures [glitchFolder reversed bench_glitch_reversed.txt]]
} -result {405.000 205.000 305.000 105.000 65.000 55.000 705.000 605.000 505.000}

test glitch-level "G is read where the supply reaches its level" -body {
    set figures [glitch::figures [glitchFolder level bench_glitch_order.txt]]
    list [dict get $figures g_level_1] [dict get $figures g_level_2]
} -result {0.3300 0.3300}

test glitch-never "a gate and a kit latch that never settle print failed, and the run stands" -body {
    lassign [post glitch.tcl [glitchFolder never bench_glitch_never.txt]] code lines messages
    list $code [lrange $lines 0 3] [lindex $lines 7] [voiding [concat $lines $messages]] $messages
} -result {0 {{t_rail_1 = failed} {t_rail_ba_1 = 305.000} {t_rail_2 = 205.000} {t_rail_ba_2 = 405.000}} {t_kit_d_q = failed} 0 {{glitch.tcl: t_rail_1: v(y1) is not within 10% of its rail at the end of the hold, 2101.0 ns} {glitch.tcl: t_kit_d_q: v(kdq) is not within 10% of its rail at the end of the hold, 2101.0 ns}}}

# y1 settles 0.5 ns before the hold ends and y2 0.5 ns after it; yba1 ends
# at 90.1% of its rail and yba2 at 89.9%.
test glitch-edges "just inside the hold and the rail is a time, just outside is failed" -body {
    lrange [glitchTimes [glitch::figures [glitchFolder edge bench_glitch_edge.txt]]] 0 3
} -result {2000.500 199.877 failed failed}

test glitch-already "a kit output already at its rail when its input switches fails" -body {
    set figures [glitch::figures [glitchFolder already bench_glitch_edge.txt] notes]
    list [dict get $figures t_kit_inv] [lsearch -inline $notes t_kit_inv*]
} -result {failed {t_kit_inv: v(kinv) is already within 10% of its rail at 101.0 ns}}

test glitch-back "a Y that dips out of the rail band is timed from its last entry, one still out at the end fails" -body {
    set figures [glitch::figures [glitchFolder back bench_glitch_back.txt]]
    list [dict get $figures t_rail_1] [dict get $figures t_rail_2]
} -result {907.750 failed}

test glitch-supply "a supply that leaves its level inside the hold stops the post" -body {
    lassign [post glitch.tcl [glitchFolder supply bench_glitch_supply.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{glitch.tcl: glitch.txt: v(sup) leaves its level of 0.900 V at 1000.0 ns, inside the hold}}}

test glitch-short "a run that ends before the hold does stops the post" -body {
    lassign [post glitch.tcl [glitchFolder short bench_glitch_short.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{glitch.tcl: glitch.txt ends at 1500.0 ns, before the hold ends at 2101.0 ns}}}

test glitch-missing-column "a missing kit column stops the post" -body {
    lassign [post glitch.tcl [glitchFolder nocolumn bench_glitch_nocolumn.txt]] code lines messages
    list $code $lines [string match "glitch.tcl: glitch.txt has no column v(kdq) *" [lindex $messages 0]]
} -result {1 {} 1}

test glitch-garbled "a garbled number stops the post" -body {
    lassign [post glitch.tcl [glitchFolder garbled bench_glitch_garbled.txt]] code lines messages
    list $code $lines $messages
} -result {1 {} {{glitch.tcl: glitch.txt line 11: v(y2) value '0,90' is not a number}}}

test glitch-missing-file "a missing glitch file stops the post" -body {
    set folder [file join $work glitch_missing]
    file mkdir $folder
    lassign [post glitch.tcl $folder] code lines messages
    list $code $lines [string match "glitch.tcl: data file glitch.txt is missing from *" [lindex $messages 0]]
} -result {1 {} 1}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc spiceNumber {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+.0-9eE]+)([fpnum]?)$} [string tolower $text] -> mantissa suffix]} {
        error "$text is no SPICE number"
    }
    return [expr {$mantissa * ($suffix eq "" ? 1 : $scale($suffix))}]
}

# The grid source of response.sp: its time points every 0.25 ns or closer
# over the 20 ns after each ramp start, and the run's largest step.
test deck-response-grid "response.sp puts a time point every 0.25 ns over 20 ns after each ramp start" -body {
    set text [readText [file join $root benches response.sp]]
    if {![regexp {\nvgrid\s+grid\s+0\s+pwl\(([^)]*)\)} $text -> body]} {
        error "response.sp has no vgrid source"
    }
    set points [lmap {time level} [string map {+ " " \n " "} $body] {spiceNumber $time}]
    regexp -line {^tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$} $text -> most
    lmap start [list $response::fallStart $response::riseStart] {
        set inside [lsort -real [lmap time $points {
            expr {$time >= $start - 1e-15 && $time <= $start + 20e-9 + 1e-15 ? $time : [continue]}
        }]]
        set widest 0.0
        foreach earlier [lrange $inside 0 end-1] later [lrange $inside 1 end] {
            set widest [expr {max($widest, $later - $earlier)}]
        }
        list [expr {abs([lindex $inside 0] - $start) < 1e-15}] \
            [expr {abs([lindex $inside end] - $start - 20e-9) < 1e-15}] \
            [expr {$widest <= 0.25e-9 + 1e-15}] [expr {[spiceNumber $most] == 5e-9}]
    }
} -result {{1 1 1 1} {1 1 1 1}}

test deck-response-times "the ramps of response.sp are where response.tcl looks" -body {
    set text [readText [file join $root benches response.sp]]
    regexp -line {^vsup\s+sup\s+0\s+pwl\(([^)]*)\)} $text -> points
    regexp -line {^tran\s+\S+\s+(\S+)} $text -> stop
    set times [lmap {time level} $points {spiceNumber $time}]
    set levels [lmap {time level} $points {set level}]
    list $levels \
        [expr {abs([lindex $times 1] - $response::fallStart) < 1e-15}] \
        [expr {abs([lindex $times 2] - [lindex $times 1] - 10e-9) < 1e-15}] \
        [expr {abs([lindex $times 3] - $response::riseStart) < 1e-15}] \
        [expr {abs([lindex $times 4] - [lindex $times 3] - 10e-9) < 1e-15}] \
        [expr {abs([lindex $times 5] - $response::end) < 1e-15}] \
        [expr {abs([spiceNumber $stop] - $response::end) < 1e-15}]
} -result {{1.8 1.8 0.9 0.9 1.8 1.8} 1 1 1 1 1 1}

test deck-glitch-times "the drop, the hold and the kit inputs' switch of glitch.sp are where glitch.tcl looks" -body {
    set text [readText [file join $root benches glitch.sp]]
    regexp -line {^vsup\s+sup\s+0\s+pwl\((.*)\)\s*$} $text -> points
    regexp -line {^vstep\s+step\s+0\s+pwl\((.*)\)\s*$} $text -> step
    regexp -line {^let stop = (\S+) \+ drop\s*$} $text -> stop
    lassign $points t0 v0 t1 v1 t2 v2 t3 v3
    list [list $t0 $v0 $v1 $t2 $v2 $v3] \
        [expr {abs([spiceNumber $t1] - $glitch::start) < 1e-15}] \
        [regexp {^([0-9.]+[nu])\+drop$} $t3 -> held] \
        [expr {abs([spiceNumber $held] - [spiceNumber $t1] - $glitch::hold) < 1e-15}] \
        [expr {abs([spiceNumber $stop] - [spiceNumber $held]) < 1e-15}] \
        [lrange $step 2 3]
} -result {{0 1.8 1.8 100n+drop level level} 1 1 1 1 {100n+drop 0}}

test deck-modes-sweeps "each vector of modes.sp rides the supply ramp from 1.80 V down to 0.70 V in 2 mV steps, the fights on steps of 2 ms" -body {
    set text [readText [file join $root benches modes.sp]]
    regexp -line {^vsup\s+sup\s+0\s+pwl\(([^)]*)\)} $text -> points
    lassign [lmap value $points {spiceNumber $value}] t0 v0 t1 v1 t2 v2
    set runs [regexp -all -inline -line {^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text]
    set files [regexp -all -inline -line {^wrdata\s+(\S+)} $text]
    set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
    list [expr {$v0 == 1.8 && $v1 == 1.8 && $v2 <= 0.7}] \
        [lsort -unique [lmap {line step stop start most} $runs {
            expr {abs([spiceNumber $start] - $t1) < 1e-12 && abs([spiceNumber $stop] - $t2) < 1e-12
                && abs([spiceNumber $step] * $slope + 0.002) < 1e-9}
        }]] \
        [lmap {line step stop start most} $runs {expr {[spiceNumber $most] * 1000}}] \
        [llength [regexp -all -inline -line {^linearize\s*$} $text]] \
        [lmap {line file} $files {set file}]
} -result {1 1 {10.0 2.0 2.0 10.0} 4 {modes_00.txt modes_01.txt modes_10.txt modes_11.txt}}

# ---------------------------------------------------------------------------
# Second routes on the asymmetric cells
# ---------------------------------------------------------------------------

proc prepare {folder text} {
    file delete -force $folder
    file mkdir $folder
    writeText [file join $folder deck.sp] $text
    writeText [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
}

# The kit models at tt and 25 C go ahead of the bench deck's own body.
proc scratchDeck {folder title body {includes {}}} {
    global env cases
    set header [join [list "* $title" \
        ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt" \
        ".include \"[file join $cases bench_asym.spice]\"" \
        {*}[lmap path $includes {set path ".include \"$path\""}] \
        ".temp 25" \
        ".param vdd=1.8"] \n]
    prepare $folder "$header\n$body"
}

proc benchBody {name} {
    global root
    set lines [split [readText [file join $root benches $name]] \n]
    return [join [lrange $lines 1 end] \n]
}

# Runs ngspice in each folder, two at a time, and gives the output of each.
proc simulate {folders} {
    global running outputs
    set outputs [dict create]
    set running 0
    set queue $folders
    while {[llength $queue] || $running} {
        while {$running < 2 && [llength $queue]} {
            set queue [lassign $queue folder]
            set saved [pwd]
            cd $folder
            set pipe [open [list | ngspice -b deck.sp 2>@1] r]
            cd $saved
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list collect $pipe $folder]
            dict set outputs $folder ""
            incr running
        }
        vwait running
    }
    return $outputs
}

proc collect {pipe folder} {
    global running outputs
    dict append outputs $folder [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        writeText [file join $folder ngspice.log] [dict get $outputs $folder]
        incr running -1
    }
}

proc measured {output key} {
    if {![regexp -line "^$key\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "ngspice printed no value for $key"
    }
    return $value
}

set modesRun [file join $work sim_modes]
set responseRun [file join $work sim_response]
set rampRun [file join $work sim_ramp]
set glitchRun [file join $work sim_glitch]
set failed [catch {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    scratchDeck $modesRun "modes bench on the asymmetric cells" [benchBody modes.sp]
    scratchDeck $responseRun "response bench on the asymmetric cells" [string map [list \
        "\nwrdata response.txt" \
        "\nmeas tran t_nand_check trig at=100n targ v(y1) val=0.45 rise=1\nmeas tran t_nand_ba_check trig at=100n targ v(yba1) val=0.45 rise=1\nwrdata response.txt"] \
        [benchBody response.sp]]
    prepare $rampRun [string map [list \
        @MODELS@ [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @CELLS@ [file join $cases bench_asym.spice]] [readText [file join $cases bench_asym_ramp.sp]]]
    scratchDeck $glitchRun "glitch bench on the asymmetric cells and the kit's own" [string map [list \
        "\nwrdata glitch.txt" \
        [join [list "" \
            "meas tran t_rail_check when v(y1)=0.81 rise=last" \
            "meas tran t_x_check when v(x1.x)=0.81 rise=last" \
            "meas tran t_inv_check when v(kinv)=0.81 rise=last" \
            "meas tran t_gate_q_check when v(kgq)=0.81 rise=last" \
            "meas tran g_level_check find v(x1.g) at=101n" \
            "wrdata glitch.txt"] \n]] \
        [benchBody glitch.sp]] \
        [list [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set outputs [simulate [list $modesRun $rampRun $responseRun $glitchRun]]
    set ramp [dict create]
    foreach key {vb_ab_1 vb_ba_1 vb_ab_2 vb_ba_2} {
        dict set ramp $key [measured [dict get $outputs $rampRun] $key]
    }
    set meas [expr {[measured [dict get $outputs $responseRun] t_nand_check] * 1e9}]
    set measBa [expr {[measured [dict get $outputs $responseRun] t_nand_ba_check] * 1e9}]
    set bench [modes::figures $modesRun]
    set response [response::figures $responseRun]
    set glitchOutput [dict get $outputs $glitchRun]
    set glitchMeas [dict create]
    foreach {key origin} {t_rail_check 100e-9 t_x_check 100e-9 t_inv_check 101e-9 t_gate_q_check 101e-9} {
        dict set glitchMeas $key [expr {([measured $glitchOutput $key] - $origin) * 1e9}]
    }
    dict set glitchMeas g_level_check [measured $glitchOutput g_level_check]
    set glitches [glitch::figures $glitchRun]
} problem]

proc simulated {} {
    global failed problem
    if {$failed} {
        error "the simulations did not run: $problem"
    }
}

test sim-clean "the bench decks run without ngspice warnings or errors" -body {
    simulated
    lmap folder [list $modesRun $responseRun $glitchRun] {
        regexp -all -inline -nocase -line {^.*\m(warning|error)\M.*$} [dict get $outputs $folder]
    }
} -result {{} {} {}}

foreach drive {1 2} {
    foreach state {ab ba} {
        test sim-vb-$state-$drive "vb_${state}_$drive of the modes bench against a slow ramp, within 20 mV" -body {
            simulated
            set slow [dict get $ramp vb_${state}_$drive]
            expr {abs([dict get $bench vb_${state}_$drive] - $slow) <= 0.020 ? 1 : "bench [dict get $bench vb_${state}_$drive], ramp $slow"}
        } -result 1
    }

    test sim-states-$drive "drive $drive: the two states are told apart and not swapped" -body {
        simulated
        set rampSplit [expr {[dict get $ramp vb_ba_$drive] - [dict get $ramp vb_ab_$drive]}]
        set benchSplit [expr {[dict get $bench vb_ba_$drive] - [dict get $bench vb_ab_$drive]}]
        list [expr {$rampSplit > 0.040}] [expr {$benchSplit > 0.040}]
    } -result {1 1}
}

test sim-t-nand "t_nand_1 of the response post against an ngspice meas on the same run" -body {
    simulated
    expr {abs([dict get $response t_nand_1] - $meas) <= 0.001 ? 1 : "post [dict get $response t_nand_1], meas $meas"}
} -result 1

test sim-t-nand-ba "t_nand_ba_1 of the response post against an ngspice meas on the same run" -body {
    simulated
    expr {abs([dict get $response t_nand_ba_1] - $measBa) <= 0.001 ? 1 : "post [dict get $response t_nand_ba_1], meas $measBa"}
} -result 1

# Hand reading of t_nand_ba_1 from the raw waveform of this run
# (build/benches/tests/sim_response/response.txt, read on 2026-12-21 with
# the kit models as installed). The two rows of v(yba1) about 0.45 V after
# the drop are
#     time 108.298 ns  v(yba1) 0.372825 V
#     time 108.362 ns  v(yba1) 0.464743 V
# so the crossing lies (0.45 - 0.372825) / (0.464743 - 0.372825) = 0.8396 of
# the 0.064 ns step on, at 108.352 ns, which is 8.352 ns after the ramp starts
# at 100 ns. In the same run v(y1), the other state, crosses between 380.0 ns
# and 385.0 ns.
test sim-t-nand-ba-hand "t_nand_ba_1 of the response post against the hand reading of the raw waveform" -body {
    simulated
    expr {abs([dict get $response t_nand_ba_1] - 8.352) <= 0.005 ? 1 : "post [dict get $response t_nand_ba_1], by hand 8.352"}
} -result 1

# PM1, the pull-up with A = 1, B = 0, is the longer one in the asymmetric
# cells, so that state must be the slower of the two.
test sim-t-nand-states "the slower pull-up gives the slower state, not the swapped copy" -body {
    simulated
    list [expr {[dict get $response t_nand_1] > [dict get $response t_nand_ba_1] + 0.2}] \
        [expr {[dict get $response t_nand_2] > [dict get $response t_nand_ba_2] + 0.2}]
} -result {1 1}

foreach {figure check} {t_rail_1 t_rail_check t_x_1 t_x_check t_kit_inv t_inv_check t_kit_gate_q t_gate_q_check} {
    test sim-glitch-$figure "$figure of the glitch post against an ngspice meas on the same run" -body {
        simulated
        set post [dict get $glitches $figure]
        set meas [dict get $glitchMeas $check]
        expr {abs($post - $meas) <= 0.005 ? 1 : "post $post, meas $meas"}
    } -result 1
}

test sim-glitch-g-level "g_level_1 of the glitch post against an ngspice meas on the same run" -body {
    simulated
    set post [dict get $glitches g_level_1]
    set meas [dict get $glitchMeas g_level_check]
    expr {abs($post - $meas) <= 0.0001 ? 1 : "post $post, meas $meas"}
} -result 1

# Reading of t_rail_1 from the raw waveform of this run
# (build/benches/tests/sim_glitch/glitch.txt, read on 2026-12-21 with the kit
# models as installed). The supply is held at 0.90 V, so the rail band
# starts at 0.81 V. The two rows of v(y1) about it are
#     time 483.438580 ns  v(y1) 0.794253 V
#     time 483.796158 ns  v(y1) 0.828823 V
# and v(y1) stays above it to the end of the run. The crossing lies
# (0.81 - 0.794253) / (0.828823 - 0.794253) = 0.4555 of the 0.357578 ns step
# on, at 483.6015 ns, which is 383.601 ns after the drop starts at 100 ns.
test sim-glitch-read "t_rail_1 of the glitch post against the crossing read from the raw waveform" -body {
    simulated
    expr {abs([dict get $glitches t_rail_1] - 383.601) <= 0.005 ? 1 : "post [dict get $glitches t_rail_1], read 383.601"}
} -result 1

cleanupTests
