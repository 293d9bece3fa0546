# ----------------------------------------------------------------------------
# char_latch.test : latch characterisation, searches and Liberty group
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
set cases [file join $root tests cases]
set work [file join $root build char tests latch]
file delete -force $work
file mkdir $work

set typical [deck::corner tt_025C_1v80]
set gating [deck::gating {enable !GATE_N data D}]
set latch [dict create name opshift_hd__sdlxtn_1 family sdlxtn inputs {D GATE_N} output Q \
    function IQ drive 1 sites 148 kit sky130_fd_sc_hd__dlxtn_1 dont_use 1 gating $gating \
    ports {D GATE_N VGND VPWR Q} netlist unused]

proc kitLatch {} {
    return [liberty::cell [liberty::read [char::kitLiberty tt_025C_1v80] sky130_fd_sc_hd__dlxtn_1] \
        sky130_fd_sc_hd__dlxtn_1]
}

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Gating, plan and brackets
# ---------------------------------------------------------------------------

test gating-negative "!GATE_N opens the latch at 0" -body {
    deck::gating {enable !GATE_N data D}
} -result {data D gate GATE_N open 0}

test gating-positive "a bare enable opens it at 1" -body {
    deck::gating {enable GATE data D}
} -result {data D gate GATE open 1}

test gating-bad "an enable that is no single pin fails" -body {
    deck::gating {enable "!(A&B)" data D}
} -returnCodes error -result "latch enable '!(A&B)' is no single pin"

test constraint-grid "the kit's dlxtn_1 gives its 3 x 3 setup grid and its pulse slews" -body {
    dict map {axis values} [char::constraintGrid [kitLatch] $gating] {
        lmap value $values {expr {double($value)}}
    }
} -result {related {0.01 0.5 1.5} constrained {0.01 0.5 1.5} pulse {0.01 0.5 1.5}}

test plan-counts "7 x 7 arcs of each input, 14 quiet runs, 18 capture and 3 pulse searches" -body {
    set grid [char::grid [kitLatch] Q]
    set runs [deck::latchPlan $gating [dict get $grid slews] [dict get $grid loads] \
        [char::constraintGrid [kitLatch] $gating]]
    set counts {}
    foreach run $runs {
        dict incr counts [dict get $run kind]
    }
    list $counts [tcl::mathop::+ {*}[lmap run $runs {deck::transients $run}]]
} -result {{follow 49 open 49 quiet 14 capture 18 pulse 3} 322}

test states-kit "the six leakage states are the kit's six" -body {
    set ours [lsort [lmap state [deck::latchStates $gating Q] {deck::when $state}]]
    set kits [lsort [lmap group [liberty::groups [kitLatch] leakage_power] {liberty::attribute $group when}]]
    list [expr {$ours eq $kits}] [llength $ours]
} -result {1 6}

# The capture bracket takes 30% of each full edge and 0.5 ns beside, and
# nine bisections leave the centre point (slews 0.5 ns) at 3.9 ps, 2% of
# the 0.20 ns setup of D rising that the extracted latch gives there at
# tt.
test bracket-capture "bracket and resolution at the first and the centre point" -body {
    lmap slew {0.01 0.5} {
        lassign [deck::captureBracket [dict create related $slew slew $slew]] low high resolution
        format "%.4f %.4f %.2f" [expr {$low * 1e9}] [expr {$high * 1e9}] [expr {$resolution * 1e12}]
    }
} -result {{-0.5100 0.5100 1.99} {-1.0000 1.0000 3.91}}

test bracket-pulse "a pulse bracket starts at the full edge" -body {
    lassign [deck::pulseBracket [dict create slew 0.5]] low high resolution
    format "%.4f %.4f %.2f" [expr {$low * 1e9}] [expr {$high * 1e9}] [expr {$resolution * 1e12}]
} -result {0.8333 1.8333 1.95}

test order-searches "a latch plan costs its bisections, not its run count" -body {
    set path [file join $work order_latch.spice]
    set handle [open $path w]
    puts $handle ".subckt latch D Q\n[string repeat "X1 Q D 0 0 nfet\n" 4].ends"
    close $handle
    set searches [lrepeat 10 [dict create kind capture]]
    set plans [list [dict create folder arcs cell [dict create netlist $path] runs [lrepeat 30 {}]] \
        [dict create folder searches cell [dict create netlist $path] runs $searches]]
    char::order $plans
} -result {searches arcs}

# ---------------------------------------------------------------------------
# Criteria
# ---------------------------------------------------------------------------

test ends-limits "ending 30% from a rail: 69.9% and 70.1% of vdd, 30.1% and 29.9%" -body {
    list [measure::ends [expr {0.699 * 1.8}] 1.8 1] [measure::ends [expr {0.701 * 1.8}] 1.8 1] \
        [measure::ends [expr {0.301 * 1.8}] 1.8 0] [measure::ends [expr {0.299 * 1.8}] 1.8 0]
} -result {0 1 0 1}

test stays-limits "a held 0 that peaks at 50.1% is disturbed, at 49.9% it stays" -body {
    list [measure::stays 0.0 [expr {0.501 * 1.8}] 1.8 0] [measure::stays 0.0 [expr {0.499 * 1.8}] 1.8 0] \
        [measure::stays 1.8 [expr {0.499 * 1.8}] 1.8 1] [measure::stays 1.8 [expr {0.501 * 1.8}] 1.8 1]
} -result {0 1 0 1}

# ---------------------------------------------------------------------------
# Capture searches
# ---------------------------------------------------------------------------

# Output of a capture run at GAP for a latch holding OLD that captures from
# gap CAPTURE on and keeps up to gap KEEP. Between them the output comes 90%
# of the way and falls back. A KEEP of "" makes the output end mid-rail
# wherever it does not capture.
proc outcome {gap capture keep old} {
    set new [expr {1 - $old}]
    if {$gap >= $capture} {
        return [dict create gap [format %.6g $gap] final [expr {$new * 1.8}] peak [expr {$new * 1.8}]]
    }
    if {$keep eq ""} {
        return [dict create gap [format %.6g $gap] final 0.9 peak 0.9]
    }
    set peak [expr {$gap <= $keep ? $old * 1.8 : abs($old - 0.9) * 1.8}]
    return [dict create gap [format %.6g $gap] final [expr {$old * 1.8}] peak $peak]
}

# Runs of a capture search as the deck's control block makes them, with
# gaps printed to six digits as ngspice does.
proc captureRuns {bracket count capture keep {old 0}} {
    lassign $bracket low high resolution
    set kept $low
    set lose $high
    set runs {}
    for {set turn 0} {$turn < $count} {incr turn} {
        set gap [expr {($low + $high) / 2.0}]
        lappend runs [outcome $gap $capture $keep $old]
        if {$gap >= $capture} {
            set high $gap
            set lose [expr {min($lose, $gap)}]
        } else {
            set low $gap
            if {$keep ne "" && $gap <= $keep} {
                set kept [expr {max($kept, $gap)}]
            } else {
                set lose [expr {min($lose, $gap)}]
            }
        }
    }
    for {set turn 0} {$turn < $count && $lose - $kept > $resolution * 1.001} {incr turn} {
        set gap [expr {($kept + $lose) / 2.0}]
        lappend runs [outcome $gap $capture $keep $old]
        if {$keep ne "" && $gap <= $keep} {
            set kept $gap
        } else {
            set lose $gap
        }
    }
    return $runs
}

set first [deck::captureBracket [dict create related 0.01 slew 0.01]]
lassign $first low high resolution

proc picoseconds {found} {
    list [format %.2f [expr {[dict get $found setup] * 1e12}]] [format %.2f [expr {[dict get $found hold] * 1e12}]] \
        [dict get $found runs]
}

test capture-converges "setup and hold of a boundary inside the bracket, each within the resolution" -body {
    set found [measure::capture [captureRuns $first 9 -115.8e-12 -118.1e-12] $first 9 1.8 0 point]
    list [expr {[dict get $found setup] >= -115.8e-12 && [dict get $found setup] - $resolution < -115.8e-12}] \
        [expr {-[dict get $found hold] <= -118.1e-12 && -[dict get $found hold] + $resolution > -118.1e-12}] \
        [expr {[dict get $found setup] + [dict get $found hold] > 0}]
} -result {1 1 1}

test capture-fall "a falling data edge over a held 1 reads the same way" -body {
    set found [measure::capture [captureRuns $first 9 60e-12 52e-12 1] $first 9 1.8 1 point]
    list [expr {abs([dict get $found setup] - 60e-12) <= $resolution}] \
        [expr {abs(-[dict get $found hold] - 52e-12) <= $resolution}]
} -result {1 1}

test capture-band "a disturbed band wider than the resolution takes keeping runs beyond the nine" -body {
    set found [measure::capture [captureRuns $first 9 -246e-12 -296e-12] $first 9 1.8 0 point]
    list [expr {[dict get $found runs] > 9}] \
        [expr {abs(-[dict get $found hold] + 296e-12) <= $resolution}]
} -result {1 1}

test capture-top-inside "a boundary one resolution inside the top is found there" -body {
    set capture [expr {$high - 1.001 * $resolution}]
    set found [measure::capture [captureRuns $first 9 $capture [expr {$capture - 1e-12}]] $first 9 1.8 0 point]
    expr {abs([dict get $found setup] - ($high - $resolution)) < 1e-16}
} -result 1

test capture-top-past "a boundary just past that, untested at the top, fails" -body {
    set capture [expr {$high - 0.999 * $resolution}]
    measure::capture [captureRuns $first 9 $capture [expr {$capture - 1e-12}]] $first 9 1.8 0 point
} -returnCodes error -result "point: no run captured the new level, so the bracket holds no setup"

test capture-bottom-inside "a boundary just over one resolution above the bottom is found" -body {
    set capture [expr {$low + 1.001 * $resolution}]
    set found [measure::capture [captureRuns $first 9 $capture [expr {$low + 1.0005 * $resolution}]] $first 9 1.8 0 point]
    expr {abs([dict get $found setup] - ($low + 2 * $resolution)) < 1e-16}
} -result 1

test capture-bottom-past "a boundary at one resolution above the bottom leaves it untested and fails" -body {
    set capture [expr {$low + 0.999 * $resolution}]
    measure::capture [captureRuns $first 9 $capture $low] $first 9 1.8 0 point
} -returnCodes error -result "point: every run captured the new level, so the bracket holds no setup"

test capture-never "an output that never settles fails the search" -body {
    measure::capture [captureRuns $first 9 1.0 ""] $first 9 1.8 0 point
} -returnCodes error -result "point: no run captured the new level, so the bracket holds no setup"

test capture-no-keep "a latch that never keeps cleanly gives no hold" -body {
    measure::capture [captureRuns $first 9 -115.8e-12 -1.0] $first 9 1.8 0 point
} -returnCodes error -result "point: no run kept the old level, so the bracket holds no hold"

test capture-short "a search that stops a run early fails" -body {
    measure::capture [lrange [captureRuns $first 9 -115.8e-12 -118.1e-12] 0 end-1] $first 9 1.8 0 point
} -returnCodes error -result "point: the search stopped after 8 runs"

test capture-long "a search with a run too many fails" -body {
    set runs [captureRuns $first 9 -115.8e-12 -118.1e-12]
    measure::capture [concat $runs [lrange $runs end end]] $first 9 1.8 0 point
} -returnCodes error -result "point: the search printed 10 runs, more than the 9 it takes"

test capture-misplaced "a run at another gap than the bisection's fails" -body {
    set runs [captureRuns $first 9 -115.8e-12 -118.1e-12]
    lset runs 3 [dict replace [lindex $runs 3] gap 1e-10]
    measure::capture $runs $first 9 1.8 0 point
} -returnCodes error -match glob -result "point: run 4 of the search is at 1e-10, not at *"

test capture-missing-key "a run without its peak fails" -body {
    set runs [captureRuns $first 9 -115.8e-12 -118.1e-12]
    lset runs 2 [dict remove [lindex $runs 2] peak]
    measure::capture $runs $first 9 1.8 0 point
} -returnCodes error -result "point: run 3 of the search has no peak"

# ---------------------------------------------------------------------------
# Pulse searches
# ---------------------------------------------------------------------------

# Runs of a pulse search for a latch that loads 1 from width RISE on and 0
# from width FALL on.
proc pulseRuns {bracket count rise fall} {
    lassign $bracket low high
    set runs {}
    set width $low
    for {set turn 0} {$turn <= $count} {incr turn} {
        set loaded [expr {$width >= $rise ? 1.8 : 0.0}]
        set cleared [expr {$width >= $fall ? 0.0 : 1.8}]
        lappend runs [dict create width [format %.6g $width] loaded $loaded cleared $cleared]
        if {$width >= $rise && $width >= $fall} {
            if {$turn == 0} {
                break
            }
            set high $width
        } else {
            set low $width
        }
        set width [expr {($low + $high) / 2.0}]
    }
    return $runs
}

set narrow [deck::pulseBracket [dict create slew 0.01]]
set pulseResolution [lindex $narrow 2]

test pulse-greater "the width serves both levels, the greater need in either order" -body {
    lmap pair {{30e-12 40e-12} {40e-12 30e-12}} {
        set found [measure::pulse [pulseRuns $narrow 9 {*}$pair] $narrow 9 1.8 point]
        expr {[dict get $found width] >= 40e-12 && [dict get $found width] - $pulseResolution < 40e-12}
    }
} -result {1 1}

test pulse-edge "a latch loaded by a pulse as long as its edge takes one run" -body {
    set wide [deck::pulseBracket [dict create slew 0.5]]
    set found [measure::pulse [pulseRuns $wide 9 0.3e-9 0.4e-9] $wide 9 1.8 point]
    list [format %.4f [expr {[dict get $found width] * 1e9}]] [dict get $found runs]
} -result {0.8333 1}

test pulse-top-past "a need just past the last tested width fails" -body {
    lassign $narrow low high
    set need [expr {$high - 0.999 * $pulseResolution}]
    measure::pulse [pulseRuns $narrow 9 $need $need] $narrow 9 1.8 point
} -returnCodes error -result "point: no pulse width loaded both levels, so the bracket holds no least width"

test pulse-top-inside "a need at the last tested width is found there" -body {
    lassign $narrow low high
    set need [expr {$high - 1.001 * $pulseResolution}]
    set found [measure::pulse [pulseRuns $narrow 9 $need $need] $narrow 9 1.8 point]
    expr {abs([dict get $found width] - ($high - $pulseResolution)) < 1e-16}
} -result 1

test pulse-never "a latch that never loads fails the search" -body {
    measure::pulse [pulseRuns $narrow 9 1.0 1.0] $narrow 9 1.8 point
} -returnCodes error -result "point: no pulse width loaded both levels, so the bracket holds no least width"

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

set searchLog "@@ spiceinit\n@@ start\n@@ run 0\n@@ step 0 gap 0 final 1.8 peak 1.80961\n@@ step 0 gap -2.55E-10 final 4.00488E-08 peak 0.000579645\n@@ result 0 setup 0 hold -2.55E-10\n@@ done\n"

test parse-steps "step lines gather under their run" -body {
    dict get [measure::parse $searchLog] steps
} -result {0 {{gap 0 final 1.8 peak 1.80961} {gap -2.55E-10 final 4.00488E-08 peak 0.000579645}}}

test parse-step-garbled "a step value that is no number fails" -body {
    measure::parse [string map {"final 4.00488E-08" "final 4.0x488E-08"} $searchLog]
} -returnCodes error -match glob -result "run 0: final is no number in: @@ step 0 gap -2.55E-10*"

test parse-step-misplaced "a step line under another run fails" -body {
    measure::parse [string map {"@@ step 0 gap -2.55E-10" "@@ step 1 gap -2.55E-10"} $searchLog]
} -returnCodes error -match glob -result "run 0: step line of run 1 out of place*"

test parse-step-empty "a step line with no values fails" -body {
    measure::parse [string map {"@@ step 0 gap -2.55E-10 final 4.00488E-08 peak 0.000579645" "@@ step 0"} $searchLog]
} -returnCodes error -match glob -result "run 0: garbled result line 5: @@ step 0"

# ---------------------------------------------------------------------------
# Collected figures
# ---------------------------------------------------------------------------

# Results of a one-point latch plan: every window's output ends on its
# rail, each input draws CHARGES (coulombs by kind and pin) and the delays
# at the lightest load are DELAY seconds.
proc latchResults {runs charges {delay 2e-10}} {
    set results [dict create leakage {0 1e-4 1 2e-4 2 2e-4 3 1e-4 4 2e-4 5 2e-4}]
    foreach run $runs id [deck::Count $runs] {
        set kind [dict get $run kind]
        set pin [string tolower [dict get $run pin]]
        set values {}
        foreach index {0 1} {
            set high [expr {$kind ne "quiet" && $index == 0}]
            if {$kind ne "quiet"} {
                dict set values delay$index $delay
                dict set values slew$index 3e-11
            }
            dict set values final$index [expr {$high ? 1.8 : 0.0}]
            dict set values qvpwr$index -1e-13
            dict set values ivpwr$index -1e-4
            dict set values qvpb$index 0
            dict set values ivpb$index 0
            dict set values q$pin$index [expr {($index ? 1 : -1) * [dict get $charges $kind [dict get $run pin]]}]
            dict set values i$pin$index 0
        }
        dict set results runs $id $values
    }
    return $results
}

set onePoint [deck::latchPlan $gating {0.01} {0.0005} {} {arcs idle}]

test collect-capacitance "a pin's capacitance is its largest run's, whichever kind gives it" -body {
    lmap charges {{follow {D 4e-15} open {GATE_N 3e-15} quiet {D 5e-15 GATE_N 2e-15}}
                  {follow {D 5e-15} open {GATE_N 3e-15} quiet {D 4e-15 GATE_N 2e-15}}} {
        set measured [char::collectLatch $latch $typical $onePoint [latchResults $onePoint $charges] 0.01]
        format %.5f [dict get $measured capacitance D rise]
    }
} -result {0.00278 0.00278}

test collect-short "a window whose output ends short of its swing fails" -body {
    set results [latchResults $onePoint {follow {D 4e-15} open {GATE_N 3e-15} quiet {D 5e-15 GATE_N 2e-15}}]
    dict set results runs 1 final1 [expr {0.21 * 1.8}]
    char::collectLatch $latch $typical $onePoint $results 0.01
} -returnCodes error -match glob -result "*run 1 (GATE_N opening onto a new value*): the output ends at 0.378 V in window 1*"

# Searches read the output 3 ns after their last edge, so a response at
# the first slew may take up to 1.5083 ns.
test collect-response "a response just past half the searches' settling time fails, just inside passes" -body {
    set charges {follow {D 4e-15} open {GATE_N 3e-15} quiet {D 5e-15 GATE_N 2e-15}}
    set inside [catch {char::collectLatch $latch $typical $onePoint [latchResults $onePoint $charges 1.5073e-9] 0.01}]
    set past [catch {char::collectLatch $latch $typical $onePoint [latchResults $onePoint $charges 1.5093e-9] 0.01} message]
    list $inside $past [string match "*the output takes 1.51 ns at a slew of 0.01 ns*" $message]
} -result {0 1 1}

test collect-missing-result "a search whose result line is missing fails, naming it" -body {
    set runs [deck::latchPlan $gating {0.01} {0.0005} {related {0.5} constrained {0.5} pulse {0.5}} constraints]
    set results [dict create leakage {0 0 1 0 2 0 3 0 4 0 5 0} \
        runs {0 {setup -1e-10 hold -1.1e-10} 2 {width 8.33333E-10}}]
    char::collectLatch $latch $typical $runs $results 0.01
} -returnCodes error -match glob -result "no measurement came back for * run 1 (capture search of D fall against a gate slew of 0.5 ns*"

test collect-no-steps "a search that printed no runs fails" -body {
    set runs [deck::latchPlan $gating {0.01} {0.0005} {related {0.5} constrained {0.5} pulse {0.5}} constraints]
    set results [dict create leakage {0 0 1 0 2 0 3 0 4 0 5 0} \
        runs {0 {setup -1e-10 hold -1.1e-10} 1 {setup -1e-10 hold -1.1e-10} 2 {width 8.33333E-10}}]
    char::collectLatch $latch $typical $runs $results 0.01
} -returnCodes error -match glob -result "*run 0 (capture search of D rise*): the search printed no runs"

test deck-tolerance "searches run at the coarse trtol, and the leakage at the deck's own options" -body {
    set runs [deck::latchPlan $gating {0.01} {0.0005} {related {0.5} constrained {0.5} pulse {0.5}}]
    set text [deck::latchText [dict replace $latch netlist /unused.spice] $typical $runs 0.01]
    set coarse [string first "\noption trtol=0.5\n" $text]
    set restored [string last "\noption $deck::options\n" $text]
    list [expr {[string first "echo @@ result 3" $text] < $coarse}] [expr {$coarse < [string first "let low" $text]}] \
        [expr {[string last "echo @@ result 6" $text] < $restored}] \
        [expr {$restored < [string first "option gmin=" $text]}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Liberty group
# ---------------------------------------------------------------------------

# Figures of a latch on a 2 x 2 grid with a 1 x 1 constraint grid.
proc latchFigures {} {
    set table {0 {0 0.1 1 0.2} 1 {0 0.3 1 0.4}}
    set tables {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set tables $kind $table
    }
    set leakage {}
    foreach state [deck::latchStates [deck::gating {enable !GATE_N data D}] Q] value {1 2 3 4 5 6} {
        lappend leakage [deck::when $state] $value
    }
    return [dict create \
        arcs [list [dict create pin D kind follow tables $tables] [dict create pin GATE_N kind open tables $tables]] \
        capacitance {D {rise 0.002 fall 0.003} GATE_N {rise 0.004 fall 0.005}} \
        idle {D {rise_power {0 0.01 1 0.02} fall_power {0 0.03 1 0.04}} GATE_N {rise_power {0 0.05 1 0.06} fall_power {0 0.07 1 0.08}}} \
        leakage $leakage \
        constraints {setup {rise {0 {0 -0.12}} fall {0 {0 0.07}}} hold {rise {0 {0 0.13}} fall {0 {0 -0.06}}} width {0 {0 0.04}}}]
}

set grid [dict create slews {0.01 1.5} loads {0.0005 0.16} ramp 1]
set constraints {related {0.5} constrained {0.5} pulse {0.01}}

test group-latch "the latch group, function and pins follow the kit's dlxtn" -body {
    set cell [char::latchGroup $latch [latchFigures] $grid $constraints]
    set state [liberty::group $cell latch]
    set gate [liberty::pin $cell GATE_N]
    list [liberty::name $cell] [lindex $state 2] [liberty::attribute $state data_in] [liberty::attribute $state enable] \
        [liberty::attribute [liberty::pin $cell Q] function] [liberty::attribute $cell cell_footprint] \
        [liberty::attribute $cell dont_use] [liberty::attribute $cell dont_touch] \
        [liberty::attribute [liberty::pin $cell D] clock] [liberty::attribute $gate clock] \
        [liberty::leakage $cell]
} -result {opshift_hd__sdlxtn_1 {{"IQ"} {"IQ_N"}} D !GATE_N IQ opshift_hd__sdlxtn true true false true 3.5000000000}

test group-supplies "a cell without bias pins has its two rails and no bias, one with them has four" -body {
    lmap ports {{D GATE_N VGND VPWR Q} {D GATE_N VGND VNB VPB VPWR Q}} {
        set cell [char::latchGroup [dict replace $latch ports $ports] [latchFigures] $grid $constraints]
        lmap group [liberty::groups $cell pg_pin] {
            list [liberty::name $group] [liberty::attribute $group related_bias_pin none]
        }
    }
} -result {{{VGND none} {VPWR none}} {{VGND VNB} {VNB none} {VPB none} {VPWR VPB}}}

test group-arcs "Q times from D as combinational and from GATE_N on its falling edge" -body {
    set output [liberty::pin [char::latchGroup $latch [latchFigures] $grid $constraints] Q]
    lmap timing [liberty::timings $output] {
        lmap key {related_pin timing_sense timing_type} {liberty::bare [liberty::attribute $timing $key]}
    }
} -result {{D positive_unate combinational} {GATE_N non_unate falling_edge}}

test group-constraints "setup and hold on D against GATE_N rising, the least low pulse on GATE_N" -body {
    set cell [char::latchGroup $latch [latchFigures] $grid $constraints]
    set found {}
    foreach timing [liberty::timings [liberty::pin $cell D]] {
        lappend found [liberty::bare [liberty::attribute $timing timing_type]] \
            [lindex [dict get [liberty::table $timing rise_constraint] values] 0 0] \
            [lindex [dict get [liberty::table $timing fall_constraint] values] 0 0]
    }
    set width [lindex [liberty::timings [liberty::pin $cell GATE_N]] 0]
    lappend found [liberty::bare [liberty::attribute $width timing_type]] \
        [liberty::bare [liberty::attribute $width related_output_pin]] \
        [lindex [dict get [liberty::table $width fall_constraint] values] 0 0]
} -result {setup_rising -0.1200000000 0.0700000000 hold_rising 0.1300000000 -0.0600000000 min_pulse_width Q 0.0400000000}

test group-leakage "six leakage states with when, as the kit lists them" -body {
    set cell [char::latchGroup $latch [latchFigures] $grid $constraints]
    lmap group [liberty::groups $cell leakage_power] {liberty::bare [liberty::attribute $group when]}
} -result {!D&!GATE_N&!Q !D&GATE_N&!Q D&GATE_N&!Q D&!GATE_N&Q D&GATE_N&Q !D&GATE_N&Q}

test library-templates "a library holding a latch declares its constraint templates, one without does not" -body {
    set cell [char::latchGroup $latch [latchFigures] $grid $constraints]
    set with [char::libraryGroup $typical $grid [list $cell] $constraints]
    set without [char::libraryGroup $typical $grid {}]
    list [lmap group [liberty::groups $with lu_table_template] {liberty::name $group}] \
        [lmap group [liberty::groups $without lu_table_template] {liberty::name $group}]
} -result {{del_1_2_2 vio_1_1_1 constraint_1_0_1 driver_waveform_template} {del_1_2_2 driver_waveform_template}}

test library-sta "OpenSTA reads the library with the latch without a warning and sees its checks" -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on the PATH"
    }
    set cell [char::latchGroup $latch [latchFigures] $grid $constraints]
    set path [file join $work views latch.lib]
    file mkdir [file dirname $path]
    liberty::write $path [char::libraryGroup $typical $grid [list $cell] $constraints] "latch.lib : test"
    set script [file join $work views sta.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $path\nreport_lib_cell opshift_hd__sdlxtn_1\nexit"
    close $handle
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error} $report] [regexp {setup} $report] [regexp {hold} $report] \
        [regexp {width} $report] [regexp {IQ internal} $report]
} -result {0 1 1 1 1}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

test netlists-words "--netlist words name a stand-in for their cells only" -body {
    char::Netlists {opshift_hd__sdlxtn_1=stand_in/latch.spice} {opshift_hd__nand2_1 opshift_hd__sdlxtn_1}
} -result {opshift_hd__nand2_1 {} opshift_hd__sdlxtn_1 stand_in/latch.spice}

test netlists-bad "a word that is no CELL=PATH, or names another cell, fails" -body {
    list [catch {char::Netlists {opshift_hd__sdlxtn_1} {opshift_hd__sdlxtn_1}} one] $one \
        [catch {char::Netlists {opshift_hd__nor2_1=stand_in/latch.spice} {opshift_hd__sdlxtn_1}} two] $two
} -result {1 {--netlist takes CELL=PATH words, not 'opshift_hd__sdlxtn_1'} 1 {--netlist names opshift_hd__nor2_1, which is not among the cells}}

test netlist-stand-in-missing "a stand-in netlist that is missing fails" -body {
    char::describe opshift_hd__sdlxtn_1 [file join $work absent.spice]
} -returnCodes error -match glob -result "netlist */absent.spice of opshift_hd__sdlxtn_1 is missing"

# ---------------------------------------------------------------------------
# Setup and hold against a second simulation
# ---------------------------------------------------------------------------

# The Liberty of make lib at tt, characterised on the extracted netlist,
# gives the setup and hold of D rising at the centre of its tables (both
# slews 0.5 ns). The second deck races D against GATE_N in latches of its
# own in one plain transient, read over 5 ns after the last edge. A
# negative setup or hold lies 30% short at 1.3 times itself, the way
# sign-off shortens it, since 70% of it would be on the safe side.
set secondFolder [file join $work second]
set failed [catch {
    set library [file join $root build views lib opshift_hd__tt_025C_1v80.lib]
    if {![file exists $library]} {
        error "$library is missing; write it with make lib"
    }
    set checks [liberty::pin [liberty::cell [liberty::read $library opshift_hd__sdlxtn_1] opshift_hd__sdlxtn_1] D]
    foreach timing [liberty::timings $checks GATE_N] {
        set type [liberty::attribute $timing timing_type]
        dict set stated $type [liberty::centre [liberty::table $timing rise_constraint]]
    }
    set setup [dict get $stated setup_rising]
    set hold [dict get $stated hold_rising]
    set cell [char::describe opshift_hd__sdlxtn_1]

    # D rises from 0 against GATE_N rising at 4 ns, both over 0.8333 ns.
    # Each latch is wired by the netlist's ports, bodies on the rails.
    set ramp 0.833333
    set fill [list @MODELS@ [join [deck::models tt] \n] @NETLIST@ [dict get $cell netlist]]
    foreach {name gap} [list store [expr {-$setup}] short [expr {-($setup - 0.3 * abs($setup))}] \
            hold $hold early [expr {$hold - 0.3 * abs($hold)}]] {
        set start [expr {4.0 + $gap - $ramp / 2}]
        lappend fill @[string toupper $name]@ [format "0 0 %.6fn 0 %.6fn 1.8" $start [expr {$start + $ramp}]]
        set nodes [lmap port [dict get $cell ports] {
            switch -- [string toupper $port] {
                D {string cat d $name}
                GATE_N {string cat gate}
                Q {string cat q $name}
                VGND - VNB {string cat 0}
                VPWR - VPB {string cat vdd}
                default {error "port $port of the latch has no place in the second deck"}
            }
        }]
        lappend fill @X[string toupper $name]@ "x$name $nodes opshift_hd__sdlxtn_1"
    }
    char::prepare $secondFolder [string map $fill [readText [file join $cases char_latch_setup.sp]]]
    set output [dict get [char::pool [list $secondFolder] 1] $secondFolder]
    set second {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value]} {
            dict set second $key $value
        } elseif {[regexp -nocase {failed|error} $line]} {
            error "second deck: $line"
        }
    }
    foreach key {store_final short_final hold_final hold_peak early_final early_peak} {
        if {![dict exists $second $key]} {
            error "second deck: no $key"
        }
    }
} problem]

proc second {key} {
    global failed problem second
    if {$failed} {
        error "the second deck did not run: $problem"
    }
    return [dict get $second $key]
}

# In the run of make lib on the extracted latch of 0c72c76, the centre
# setup of D rising was -0.2031 ns and its hold 0.2070 ns. This deck read
# Q at 1.80 V with D at the setup and at 0.00 V 30% short (-0.2641 ns).
# With D at the hold Q stayed at 0.00 V, peaking at 0.002 V, and 30% short
# (0.1449 ns) it rose to 1.80 V.
test second-setup "D at the Liberty setup time is stored, 30% short it is not" -body {
    list [expr {[second store_final] > 0.7 * 1.8}] [expr {[second short_final] < 0.3 * 1.8}]
} -result {1 1}

test second-hold "D at the Liberty hold time leaves the held 0, 30% short it disturbs it" -body {
    list [measure::stays [second hold_final] [second hold_peak] 1.8 0] \
        [measure::stays [second early_final] [second early_peak] 1.8 0]
} -result {1 0}

cleanupTests
