# ----------------------------------------------------------------------------
# char.test : characteriser decks, parsing, checks and cross-checks
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
set cases [file join $root tests cases]
set work [file join $root build char tests]
file delete -force $work
file mkdir $work

proc within {value expected share {floor 0}} {
    return [expr {abs($value - $expected) <= max($share * abs($expected), $floor)}]
}

proc caseText {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

set nand2 [dict create name opshift_hd__nand2_1 family nand2 inputs {A B} output Y \
    function "(!A) | (!B)" drive 1 sites 3 kit sky130_fd_sc_hd__nand2_1 \
    ports {A B VGND VNB VPB VPWR Y} netlist unused]
set typical [deck::corner tt_025C_1v80]

# ---------------------------------------------------------------------------
# Corners and netlists
# ---------------------------------------------------------------------------

test corner-tt "tt_025C_1v80" -body {
    deck::corner tt_025C_1v80
} -result {name tt_025C_1v80 process tt temp 25 vdd 1.8}

test corner-ss "ss_100C_1v60" -body {
    deck::corner ss_100C_1v60
} -result {name ss_100C_1v60 process ss temp 100 vdd 1.6}

test corner-ff "ff_n40C_1v95" -body {
    deck::corner ff_n40C_1v95
} -result {name ff_n40C_1v95 process ff temp -40 vdd 1.95}

test corner-bad "names that do not parse fail" -body {
    lmap name {nokit_025C_1v80 tt_025_1v80 tt_025C_180 typical tt_n40C_1v80x} {
        catch {deck::corner $name} message
        string match "corner $name does not parse*" $message
    }
} -result {1 1 1 1 1}

test models-section "the model lines of one section, includes made absolute, comments dropped" -body {
    deck::models tt [file join $cases models_good.lib.spice]
} -result [list {.param MC_MM_SWITCH=0} ".include \"[file join $cases continuous models_fet.spice]\"" {.include "/abs/corners/tt.spice"}]

test models-kit "the kit's tt section gives its parameters and thirteen existing model files" -body {
    set lines [deck::models tt]
    set includes [lmap line $lines {
        if {![regexp {^\.include "([^"]+)"$} $line -> path]} continue
        set path
    }]
    list [lindex $lines 0] [llength $includes] [lsort -unique [lmap path $includes {file readable $path}]]
} -result {{.param MC_MM_SWITCH=0} 13 1}

test models-no-section "a process the library has no section for fails" -body {
    deck::models nokit
} -returnCodes error -match glob -result "*has no section nokit*"

test models-garbled "a section line that is no .param or .include fails" -body {
    deck::models tt [file join $cases models_garbled.lib.spice]
} -returnCodes error -match glob -result "*no .param or .include: .option scale=1e-6*"

test models-open "a section without .endl fails" -body {
    deck::models tt [file join $cases models_open.lib.spice]
} -returnCodes error -match glob -result "*section tt has no .endl*"

test models-missing "a missing library fails" -body {
    deck::models tt [file join $cases models_absent.lib.spice]
} -returnCodes error -match glob -result "*models_absent.lib.spice is missing*"

# Plans of cells whose netlists hold DEVICES X lines and RUNS runs each.
proc costPlans {specs} {
    global work
    set plans {}
    foreach {name devices runs} $specs {
        set path [file join $work order_$name.spice]
        set handle [open $path w]
        puts $handle ".subckt $name A Y\n[string repeat "X1 Y A 0 0 nfet\n" $devices].ends"
        close $handle
        lappend plans [dict create folder $name cell [dict create netlist $path] runs [lrepeat $runs {}]]
    }
    return $plans
}

test order-costliest "the costliest plan goes first, whichever order the plans come in" -body {
    list [char::order [costPlans {small 4 224 big 24 532 middle 6 532}]] \
        [char::order [costPlans {big 24 532 middle 6 532 small 4 224}]]
} -result {{big middle small} {big middle small}}

test order-ties "plans of equal cost keep their order" -body {
    char::order [costPlans {first 4 224 second 8 112 third 4 224}]
} -result {first second third}

test order-missing "a plan whose netlist is missing fails" -body {
    char::order [list [dict create folder lost cell [dict create netlist [file join $work absent.spice]] runs {{}}]]
} -returnCodes error -match glob -result "*absent.spice is missing*"

test netlist-missing "a missing extracted netlist fails with its path" -setup {
    set saved $deck::root
    set deck::root [file join $work empty]
} -body {
    char::describe opshift_hd__nand2_1
} -cleanup {
    set deck::root $saved
} -returnCodes error -match glob -result "extracted netlist build/extracted/opshift_hd__nand2_1.spice of opshift_hd__nand2_1 is missing*"

test netlist-ports "ports come from the .subckt line" -body {
    deck::ports opshift_hd__nand2_1
} -result {A B VGND VNB VPB VPWR Y}

test command-bad-corner "the command fails on a corner that does not parse" -body {
    set status [catch {exec [info nameofexecutable] [file join $root char characterise.tcl] \
        --jobs 1 --corners "tt_025C_1v80 nokit_025C_1v80" --out [file join $work lib] \
        opshift_hd__nand2_1 2>@1} output]
    list $status [string match "*corner nokit_025C_1v80 does not parse*" $output] \
        [file exists [file join $work lib]]
} -result {1 1 0}

test command-no-cells "the command fails with no cell named" -body {
    exec [info nameofexecutable] [file join $root char characterise.tcl] --corners tt_025C_1v80 --out x
} -returnCodes error -match glob -result "*usage: characterise.tcl*"

# ---------------------------------------------------------------------------
# Logic and plans
# ---------------------------------------------------------------------------

test sides-nand2 "each nand2 input has one side state, negative unate" -body {
    lmap side [deck::sides {A B} "(!A) | (!B)"] {
        if {![dict get $side follows]} continue
        list [dict get $side pin] [deck::when [dict get $side side]] [dict get $side sense]
    }
} -result {{A B negative_unate} {B A negative_unate}}

test sides-nor2 "each nor2 input has one side state, negative unate" -body {
    lmap side [deck::sides {A B} "(!A&!B)"] {
        if {![dict get $side follows]} continue
        list [dict get $side pin] [deck::when [dict get $side side]] [dict get $side sense]
    }
} -result {{A !B negative_unate} {B !A negative_unate}}

test sides-a21oi "B1 of an a21oi has three side states" -body {
    lmap side [deck::sides {A1 A2 B1} "(!A1&!B1) | (!A2&!B1)"] {
        if {![dict get $side follows] || [dict get $side pin] ne "B1"} continue
        list [deck::when [dict get $side side]] [deck::sdf [dict get $side side]]
    }
} -result {{!A1&!A2 {A1 == 1'b0 && A2 == 1'b0}} {!A1&A2 {A1 == 1'b0 && A2 == 1'b1}} {A1&!A2 {A1 == 1'b1 && A2 == 1'b0}}}

test function-forms "postfix not, juxtaposition and xor" -body {
    lmap state [deck::states {A B}] {
        list [deck::evaluate "A' B" $state] [deck::evaluate "A ^ B" $state] [deck::evaluate "(A+B)'" $state]
    }
} -result {{0 0 1} {1 1 0} {0 1 0} {0 0 0}}

test function-bad "an unknown operator fails" -body {
    deck::evaluate "A % B" {A 1 B 0}
} -returnCodes error -match glob -result "*'%', which is no Liberty operator"

test plan-counts "arc and idle runs of a nand2 on a 2 x 3 grid" -body {
    set runs [deck::plan {A B} "(!A) | (!B)" {0.01 1.5} {0.0005 0.01 0.16}]
    list [llength [lsearch -all -index 1 [lmap run $runs {list x [dict get $run kind]}] arc]] \
        [llength [lsearch -all -index 1 [lmap run $runs {list x [dict get $run kind]}] idle]]
} -result {24 8}

test grid-limit "grid index 6 is the last, 7 and -1 fail" -body {
    set grid [dict create slews {1 2 3 4 5 6 7} loads {1 2 3 4 5 6 7}]
    list [char::reduce $grid {0 6}] [catch {char::reduce $grid {0 7}}] [catch {char::reduce $grid {-1 6}}]
} -result {{slews {1 7} loads {1 7}} 1 1}

test kit-ramp "the kit header defines the ramp driver waveform, a bare header does not" -body {
    list [char::kitRamp [liberty::read [char::kitLiberty tt_025C_1v80] sky130_fd_sc_hd__nand2_1]] \
        [char::kitRamp [liberty::parse "library (x) \{ time_unit : \"1ns\"; \}"]]
} -result {1 0}

test jobs-zero "--jobs 0 fails" -body {
    char::pool {} 0
} -returnCodes error -result "--jobs takes a whole number of at least 1, not '0'"

# ---------------------------------------------------------------------------
# Parsing ngspice output
# ---------------------------------------------------------------------------

set good "@@ spiceinit\nNote: Compatibility modes selected: hs a\n@@ start\n@@ run 0\ndelay = 2.2e-11\n@@ result 0 delay 2.20197E-11 slew 1.6669E-11 final 7.81381E-05\n@@ state 0\n@@ leakage 0 power 2.1169E-14\n@@ done\n"

test parse-good "tagged lines become numbers" -body {
    measure::parse $good
} -result {runs {0 {delay 2.20197E-11 slew 1.6669E-11 final 7.81381E-05}} leakage {0 2.1169E-14}}

test parse-missing "a run with no result fails naming its point" -body {
    set text [string map {"@@ result 0 delay 2.20197E-11 slew 1.6669E-11 final 7.81381E-05\n" ""} $good]
    set runs [deck::plan {A B} "(!A) | (!B)" {0.01} {0.0005} arcs]
    measure::complete [measure::parse $text] 1 {{delay slew final}} 1 [list char::Point "opshift_hd__nand2_1 at tt_025C_1v80" $runs]
} -returnCodes error -result "no measurement came back for opshift_hd__nand2_1 at tt_025C_1v80, run 0 (A rise with B, slew 0.01 ns, load 0.0005 pF)"

test parse-missing-key "a result without its slew fails" -body {
    set text [string map {" slew 1.6669E-11" ""} $good]
    measure::complete [measure::parse $text] 1 {{delay slew final}} 1 {format "run %d"}
} -returnCodes error -result "no slew came back for run 0"

test parse-failed "a failed measurement fails naming its run" -body {
    measure::parse [string map {"delay = 2.2e-11" " meas tran delay trig at=2.8e-11 targ v(y) val=0.9 fall=1 failed!"} $good]
} -returnCodes error -match glob -result "run 0: ngspice says: meas tran delay*failed!"

test parse-garbled "a result that is no number fails" -body {
    measure::parse [string map {"slew 1.6669E-11" "slew 1.66x9E-11"} $good]
} -returnCodes error -match glob -result "run 0: slew is no number in: @@ result 0*"

test parse-garbled-tag "an unknown tagged line fails" -body {
    measure::parse [string map {"@@ state 0" "@@ stat 0"} $good]
} -returnCodes error -match glob -result "run 0: garbled result line 7: @@ stat 0"

test parse-no-init "output without the .spiceinit tag fails" -body {
    measure::parse [string map {"@@ spiceinit\n" ""} $good]
} -returnCodes error -match glob -result "ngspice did not read the .spiceinit*"

test parse-stopped "output that stops early fails" -body {
    measure::parse [string map {"@@ done\n" ""} $good]
} -returnCodes error -result "ngspice stopped before the end of the deck, at leakage state 0"

test settled-rise "a rising output at 79% of vdd fails, at 81% passes" -body {
    list [measure::settled [expr {0.79 * 1.8}] 1.8 1] [measure::settled [expr {0.81 * 1.8}] 1.8 1]
} -result {0 1}

test settled-fall "a falling output at 21% of vdd fails, at 19% passes" -body {
    list [measure::settled [expr {0.21 * 1.8}] 1.8 0] [measure::settled [expr {0.19 * 1.8}] 1.8 0]
} -result {0 1}

# Results of a one-point plan with every output at FINAL volts.
proc syntheticResults {runs final} {
    set results [dict create leakage {0 1e-14 1 2e-14 2 3e-14 3 6e-14}]
    foreach run $runs id [deck::Count $runs] {
        set pin [string tolower [dict get $run pin]]
        dict set results runs $id [dict create delay 3e-11 slew 2e-11 final [lindex $final $id] \
            qvpwr -1e-15 ivpwr 0 qvpb 0 ivpb 0 q$pin -4e-15 i$pin 0]
    }
    return $results
}

test collect-short "a run whose output ends at 79% of its swing fails" -body {
    set runs [deck::plan {A B} "(!A) | (!B)" {0.01} {0.0005} arcs]
    set finals {0.1 0.1 0.1 0.1}
    lset finals 1 [expr {0.79 * 1.8}]
    char::collect $nand2 $typical $runs [syntheticResults $runs $finals]
} -returnCodes error -match glob -result "opshift_hd__nand2_1 at tt_025C_1v80, run 1 (A fall with B, slew 0.01 ns, load 0.0005 pF): the output ends at 1.422 V*"

test collect-enough "the same run at 81% passes" -body {
    set runs [deck::plan {A B} "(!A) | (!B)" {0.01} {0.0005} arcs]
    set finals [list 0.1 [expr {0.81 * 1.8}] 0.1 [expr {0.81 * 1.8}]]
    set measured [char::collect $nand2 $typical $runs [syntheticResults $runs $finals]]
    list [llength [dict get $measured arcs]] [dict get $measured capacitance A]
} -result {2 {rise 0.0022222222222222222 fall 0.0022222222222222222}}

# B1 of an a21oi has three side states, each with its own input charge.
proc sideCharges {charges} {
    global nand2 typical
    set runs [deck::plan {A1 A2 B1} "(!A1&!B1) | (!A2&!B1)" {0.01} {0.0005} arcs]
    set results [syntheticResults $runs [lrepeat [llength $runs] 0.1]]
    foreach id {0 1 2 3 4 5 6 7} {
        dict set results leakage $id 1e-14
    }
    set states {}
    foreach run $runs id [deck::Count $runs] {
        if {[dict get $run pin] ne "B1"} {
            continue
        }
        set side [dict get $run side]
        if {$side ni $states} {
            lappend states $side
        }
        set coulombs [expr {-[lindex $charges [lsearch -exact $states $side]]}]
        dict set results runs $id qb1 $coulombs
        dict set results runs $id final [expr {[dict get $run edge] ? 0.1 : 1.7}]
    }
    foreach run $runs id [deck::Count $runs] {
        if {[dict get $run pin] ne "B1"} {
            set high [deck::evaluate "(!A1&!B1) | (!A2&!B1)" [dict merge [dict get $run side] [list [dict get $run pin] [dict get $run edge]]]]
            dict set results runs $id final [expr {$high ? 1.7 : 0.1}]
        }
    }
    set cell [dict merge $nand2 [dict create inputs {A1 A2 B1} function "(!A1&!B1) | (!A2&!B1)"]]
    return [dict get [char::collect $cell $typical $runs $results] capacitance B1 rise]
}

test collect-largest-side "a pin's capacitance is its largest side state's, whichever comes first" -body {
    list [format %.4f [sideCharges {2e-15 3e-15 9e-15}]] [format %.4f [sideCharges {9e-15 3e-15 2e-15}]]
} -result {0.0050 0.0050}

# ---------------------------------------------------------------------------
# Cell groups from set figures
# ---------------------------------------------------------------------------

set grid [dict create slews {0.01 1.5} loads {0.0005 0.16}]

# Measured figures with a 2 x 2 table of VALUE everywhere, one arc per side.
proc measuredFigures {sides capacitance leakage} {
    set table {0 {0 0.1 1 0.2} 1 {0 0.3 1 0.4}}
    set arcs {}
    foreach {pin side} $sides {
        set tables {}
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set tables $kind $table
        }
        lappend arcs [dict create pin $pin side $side sense negative_unate tables $tables]
    }
    return [dict create arcs $arcs capacitance $capacitance idle {} leakage $leakage]
}

test group-capacitance "capacitance is the mean of rise and fall, each kept in its place" -body {
    set measured [measuredFigures {A {B 1} B {A 1}} \
        {A {rise 0.002 fall 0.003} B {rise 0.005 fall 0.004}} {!A&!B 1 !A&B 2 A&!B 3 A&B 6}]
    set cell [char::cellGroup $nand2 $measured $grid]
    lmap pin {A B} {
        set group [liberty::pin $cell $pin]
        lmap key {capacitance rise_capacitance fall_capacitance} {liberty::attribute $group $key}
    }
} -result {{0.0025000000 0.0020000000 0.0030000000} {0.0045000000 0.0050000000 0.0040000000}}

test group-leakage "cell leakage is the mean of the states, each with its when" -body {
    set measured [measuredFigures {A {B 1} B {A 1}} \
        {A {rise 0.002 fall 0.003} B {rise 0.005 fall 0.004}} {!A&!B 1 !A&B 2 A&!B 3 A&B 6}]
    set cell [char::cellGroup $nand2 $measured $grid]
    list [liberty::leakage $cell] [lmap group [liberty::groups $cell leakage_power] {
        list [liberty::attribute $group when] [liberty::attribute $group value]
    }]
} -result {3.0000000000 {{!A&!B 1.0000000000} {!A&B 2.0000000000} {A&!B 3.0000000000} {A&B 6.0000000000}}}

test group-one-side "a pin with one side state has one timing group without when" -body {
    set measured [measuredFigures {A {B 1} B {A 1}} \
        {A {rise 0.002 fall 0.003} B {rise 0.005 fall 0.004}} {!A&!B 1 !A&B 2 A&!B 3 A&B 6}]
    set output [liberty::pin [char::cellGroup $nand2 $measured $grid] Y]
    lmap timing [liberty::timings $output] {
        list [liberty::attribute $timing related_pin] [liberty::attribute $timing when none]
    }
} -result {{A none} {B none}}

test group-dont-use "a family marked dont_use is written dont_use and dont_touch, others are not" -body {
    set measured [measuredFigures {A {B 1} B {A 1}} \
        {A {rise 0.002 fall 0.003} B {rise 0.005 fall 0.004}} {!A&!B 1 !A&B 2 A&!B 3 A&B 6}]
    lmap flag {1 0} {
        set group [char::cellGroup [dict merge $nand2 [list dont_use $flag]] $measured $grid]
        list [liberty::attribute $group dont_use false] [liberty::attribute $group dont_touch false]
    }
} -result {{true true} {false false}}

test group-no-ramp "without the kit's ramp waveform the cell names none" -body {
    set measured [measuredFigures {A {B 1} B {A 1}} \
        {A {rise 0.002 fall 0.003} B {rise 0.005 fall 0.004}} {!A&!B 1 !A&B 2 A&!B 3 A&B 6}]
    liberty::attribute [char::cellGroup $nand2 $measured $grid] driver_waveform_rise none
} -result none

test group-several-sides "a pin with several side states gets a timing group per state" -body {
    set cell [dict merge $nand2 [dict create inputs {A1 A2 B1} function "(!A1&!B1) | (!A2&!B1)"]]
    set measured [measuredFigures {B1 {A1 0 A2 0} B1 {A1 0 A2 1} B1 {A1 1 A2 0}} \
        {A1 {rise 1 fall 1} A2 {rise 1 fall 1} B1 {rise 1 fall 1}} {1 1}]
    set output [liberty::pin [char::cellGroup $cell $measured $grid] Y]
    lmap timing [liberty::timings $output B1] {
        list [liberty::attribute $timing when] [liberty::attribute $timing sdf_cond]
    }
} -result {{!A1&!A2 {A1 == 1'b0 && A2 == 1'b0}} {!A1&A2 {A1 == 1'b0 && A2 == 1'b1}} {A1&!A2 {A1 == 1'b1 && A2 == 1'b0}}}

# ---------------------------------------------------------------------------
# ngspice runs that fail
# ---------------------------------------------------------------------------

test ngspice-no-measurement "a deck that runs but measures nothing fails" -body {
    set output [char::simulate [file join $work nomeasure] [caseText char_nomeasure.sp]]
    set runs [deck::plan {A B} "(!A) | (!B)" {0.01} {0.0005} arcs]
    measure::complete [measure::parse $output] 1 {{delay slew final}} 0 [list char::Point "char_nomeasure.sp" $runs]
} -returnCodes error -match glob -result "no measurement came back for char_nomeasure.sp, run 0 (A rise*"

test ngspice-missing "a machine without ngspice fails" -setup {
    set saved $env(PATH)
    set env(PATH) [file join $work empty]
    array unset ::auto_execs
} -body {
    char::pool [list [file join $work absent]] 1
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result "ngspice is not on the PATH"

test ngspice-failed "a measurement that finds no crossing fails" -body {
    measure::parse [char::simulate [file join $work failed] [caseText char_failed.sp]]
} -returnCodes error -match glob -result "run 0: ngspice says: *measure*delay*"

# ---------------------------------------------------------------------------
# Characterisation with second routes
# ---------------------------------------------------------------------------

# Both cells at tt on the grid indices 0, 3 and 6, nand2 again with four
# times the steps, and the cross-check deck, in one pool of two.
set indices {0 3 6}
set crossFolder [file join $work crosscheck]
set failed [catch {
    set cells [list [char::describe opshift_hd__nand2_1] [char::describe opshift_hd__nor2_1]]
    set plans [char::plans $cells tt_025C_1v80 -indices $indices -work [file join $work main]]
    set fine [char::plans [lrange $cells 0 0] tt_025C_1v80 -indices $indices -parts arcs \
        -steps [expr {4 * $deck::steps}] -work [file join $work fine]]
    char::prepare $crossFolder [string map [list \
        @MODELS@ [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @NAND2@ [file join $root build extracted opshift_hd__nand2_1.spice] \
        @NOR2@ [file join $root build extracted opshift_hd__nor2_1.spice]] [caseText char_crosscheck.sp]]
    set folders [concat [lmap plan [concat $plans $fine] {dict get $plan folder}] [list $crossFolder]]
    set outputs [char::pool $folders 2]
    set found [char::gather $plans $outputs]
    set refined [char::gather $fine $outputs]
    set second {}
    foreach line [split [dict get $outputs $crossFolder] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value]} {
            dict set second $key $value
        } elseif {[regexp -nocase {failed|error} $line]} {
            error "cross-check deck: $line"
        }
    }
} problem]

proc figures {cell} {
    global found failed problem
    if {$failed} {
        error "the characterisation did not run: $problem"
    }
    return [dict get $found tt_025C_1v80 $cell measured]
}

# Table entry of the arc from A at the middle grid point.
proc middle {cell kind} {
    set arc [lindex [dict get [figures $cell] arcs] 0]
    if {[dict get $arc pin] ne "A"} {
        error "first arc of $cell is from [dict get $arc pin]"
    }
    return [dict get $arc tables $kind 1 1]
}

foreach cell {opshift_hd__nand2_1 opshift_hd__nor2_1} {
    set short [lindex [split $cell _] end-1]

    test cross-delay-$short "$cell A to Y delays against a .meas deck" -body {
        list [within [middle $cell cell_fall] [expr {[dict get $second ${short}_fall_delay] * 1e9}] 0.02 0.001] \
             [within [middle $cell cell_rise] [expr {[dict get $second ${short}_rise_delay] * 1e9}] 0.02 0.001]
    } -result {1 1}

    test cross-slew-$short "$cell output slews against a .meas deck" -body {
        list [within [middle $cell fall_transition] [expr {[dict get $second ${short}_fall_slew] * 1e9}] 0.02 0.001] \
             [within [middle $cell rise_transition] [expr {[dict get $second ${short}_rise_slew] * 1e9}] 0.02 0.001]
    } -result {1 1}

    test cross-capacitance-$short "$cell A capacitance against integrated input charge" -body {
        set capacitance [dict get [figures $cell] capacitance A]
        list [within [dict get $capacitance rise] [expr {-[dict get $second ${short}_charge_rise] / 1.8 * 1e12}] 0.03] \
             [within [dict get $capacitance fall] [expr {[dict get $second ${short}_charge_fall] / 1.8 * 1e12}] 0.03]
    } -result {1 1}
}

test cross-leakage-nand2 "nand2 leakage with both inputs high against a transient deck" -body {
    set watts [expr {-1.8 * ([dict get $second nand2_leak_supply] + [dict get $second nand2_leak_a] \
        + [dict get $second nand2_leak_b]) * 1e9}]
    within [dict get [figures opshift_hd__nand2_1] leakage A&B] $watts 0.05
} -result 1

test cross-leakage-nor2 "nor2 leakage with both inputs low against a transient deck" -body {
    set watts [expr {-1.8 * [dict get $second nor2_leak_supply] * 1e9}]
    within [dict get [figures opshift_hd__nor2_1] leakage !A&!B] $watts 0.05
} -result 1

test converged "delays and slews move under 0.5% or 0.5 ps with four times the steps" -body {
    figures opshift_hd__nand2_1
    set moved {}
    foreach coarse [dict get [figures opshift_hd__nand2_1] arcs] \
            fine [dict get $refined tt_025C_1v80 opshift_hd__nand2_1 measured arcs] {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            foreach row {0 1 2} {
                foreach column {0 1 2} {
                    set a [dict get $coarse tables $kind $row $column]
                    set b [dict get $fine tables $kind $row $column]
                    if {![within $a $b 0.005 0.0005]} {
                        lappend moved "[dict get $coarse pin] $kind $row $column: $a against $b"
                    }
                }
            }
        }
    }
    set moved
} -result {}

test swing-sense "rises are slower than falls at the heaviest load, as the pull-up is weaker" -body {
    lmap cell {opshift_hd__nand2_1 opshift_hd__nor2_1} {
        set tables [dict get [lindex [dict get [figures $cell] arcs] 0] tables]
        expr {[dict get $tables cell_rise 0 2] > [dict get $tables cell_fall 0 2]}
    }
} -result {1 1}

test written-library "the written Liberty reads back, and OpenSTA reads it without a warning" -body {
    figures opshift_hd__nand2_1
    set path [lindex [char::write $found [file join $work views]] 0]
    set handle [open $path]
    set first [gets $handle]
    close $handle
    set library [liberty::read $path]
    set cell [liberty::cell $library opshift_hd__nand2_1]
    set script [file join $work views sta.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $path\nreport_lib_cell opshift_hd__nor2_1\nexit"
    close $handle
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    list $first [liberty::area $cell] [liberty::attribute [liberty::pin $cell Y] max_capacitance] \
        [liberty::attribute $cell driver_waveform_rise] \
        [llength [liberty::groups $library cell]] [regexp -nocase {warning|error} $report] \
        [string match "*Cell opshift_hd__nor2_1*" $report]
} -result {{/* opshift_hd__tt_025C_1v80.lib : written by char/characterise.tcl */} 3.7536000000 0.1666360000 ramp 2 0 1}

cleanupTests
