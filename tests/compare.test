# ----------------------------------------------------------------------------
# compare.test : kit comparison figures, picks, inputs and energy
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char compare.tcl]
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set work [file join $root build char tests compare]
file delete -force $work
file mkdir $work

set cells [liberty::read [file join $cases compare_cells.lib]]

proc record {cell ratio {corner tt_025C_1v80} {kind delay} {label "A to Y rise"}} {
    return [dict create cell $cell corner $corner kind $kind label $label ours $ratio kit 1.0 ratio $ratio]
}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# Cell group with the items of its output pin in reverse order.
proc reversed {group output} {
    set items {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "g" && [lindex $item 1] eq "pin" && [liberty::name $item] eq $output} {
            lset item 3 [lreverse [lindex $item 3]]
        }
        lappend items $item
    }
    lset group 3 $items
    return $group
}

# ---------------------------------------------------------------------------
# Ratios and picks
# ---------------------------------------------------------------------------

test ratio-both-ways "ratio of ours to the kit's, in either order" -body {
    list [compare::ratio 1.5 3.0] [compare::ratio 3.0 1.5]
} -result {0.5 2.0}

test ratio-zero "a kit figure of zero fails" -body {
    compare::ratio 1.0 0
} -returnCodes error -result "ratio of 1.0 to 0: the kit's figure is not positive"

test ratio-negative "a negative kit figure fails" -body {
    compare::ratio -1.0 -2.0
} -returnCodes error -result "ratio of -1.0 to -2.0: the kit's figure is not positive"

test ratio-garbled "a figure that is no number fails" -body {
    compare::ratio 1.0 {}
} -returnCodes error -result "ratio of '1.0' to '': '' is no number"

test mark-past "a ratio of 1.0201 is past the 2% mark, 1.0199 and 1.02 are not" -body {
    list [compare::worse 1.0201] [compare::worse 1.0199] [compare::worse 1.02]
} -result {1 0 0}

test worst-last "the worst ratio wins when it comes last" -body {
    dict get [compare::worst [list [record c1 1.10] [record c2 1.30]]] cell
} -result c2

test worst-first "the worst ratio wins when it comes first" -body {
    dict get [compare::worst [list [record c2 1.30] [record c1 1.10]]] cell
} -result c2

test worst-equal "of equal ratios the first is named" -body {
    dict get [compare::worst [list [record c1 1.10] [record c2 1.10]]] cell
} -result c1

test worst-none "no figures to pick from fails" -body {
    compare::worst {}
} -returnCodes error -result "no figures to pick the worst from"

test past-mark "only the figure just past the mark is listed" -body {
    lmap entry [compare::pastMark [list [record c1 1.0199] [record c2 1.0201]]] {dict get $entry cell}
} -result c2

test past-merged "a figure past the mark at two corners is listed once with its worst ratio, in either order" -body {
    set records [list [record c1 1.05 tt_025C_1v80] [record c1 1.08 ss_100C_1v60]]
    lmap order [list $records [lreverse $records]] {
        set entries [compare::pastMark $order]
        list [llength $entries] [dict get [lindex $entries 0] ratio] [dict get [lindex $entries 0] corners]
    }
} -result {{1 1.08 {tt_025C_1v80 ss_100C_1v60}} {1 1.08 {ss_100C_1v60 tt_025C_1v80}}}

test exceeds-mark "a setup or hold is worse just past 2% of the kit's magnitude, for either sign of the kit's" -body {
    list [compare::exceeds 0.10201 0.1] [compare::exceeds 0.10199 0.1] \
        [compare::exceeds -0.09799 -0.1] [compare::exceeds -0.09801 -0.1] \
        [compare::exceeds 0.0001 0.0] [compare::exceeds 0.0 0.0]
} -result {1 0 1 0 1 0}

test exceeds-garbled "a setup or hold that is no number fails" -body {
    compare::exceeds 0.1 -0.1x
} -returnCodes error -result "comparison of '0.1' with '-0.1x': '-0.1x' is no number"

test signed-ratio "a setup or hold has a ratio only where both figures are positive" -body {
    lmap pair {{0.2 0.1} {-0.2 0.1} {0.2 -0.1} {-0.2 -0.1}} {
        set entry [compare::signedRecord c1 tt_025C_1v80 hold "D rise" {*}$pair]
        list [dict get $entry ratio] [format %.2f [dict get $entry excess]] [compare::past $entry]
    }
} -result {{2.0 0.10 1} {{} -0.30 0} {{} 0.30 1} {{} -0.10 0}}

test signed-garbled "a missing setup or hold fails" -body {
    compare::signedRecord c1 ss_100C_1v60 setup "D fall" "" 0.1
} -returnCodes error -result "setup D fall of c1 at ss_100C_1v60: '' is no number"

test past-signed "a hold past the mark at two corners is listed once with its greatest excess, in either order" -body {
    set records [list [compare::signedRecord c1 tt_025C_1v80 hold "D rise" 0.20 -0.10] \
        [compare::signedRecord c1 ss_100C_1v60 hold "D rise" 0.30 -0.20] \
        [compare::signedRecord c1 ff_n40C_1v95 hold "D rise" -0.15 -0.10]]
    lmap order [list $records [lreverse $records]] {
        set entries [compare::pastMark $order]
        list [llength $entries] [format %.2f [dict get [lindex $entries 0] excess]] \
            [lsort [dict get [lindex $entries 0] corners]] [compare::Worst [lindex $entries 0]]
    }
} -result {{1 0.50 {ss_100C_1v60 tt_025C_1v80} {+500.0 ps}} {1 0.50 {ss_100C_1v60 tt_025C_1v80} {+500.0 ps}}}

test shown-formats "ratios past a thousand and leakage in nW keep three figures without padding" -body {
    list [compare::Ratio 1.0204] [compare::Ratio 43312345.6] [compare::Ratio ""] \
        [compare::Shown standing 352123.4] [compare::Shown standing 0.0081245] [compare::Shown standing 12.34]
} -result {1.020 4.33e7 -- 352123 0.00812 12.3}

# ---------------------------------------------------------------------------
# Figures at the comparison point
# ---------------------------------------------------------------------------

# The tables of case_nand2 hold round figures around slew 0.05 ns and load
# 0.01 pF, four times the mean of 2 fF and 3 fF, so every value read is the
# mean of its four corners.
test figures-hand "load, delays, slews, cycle energy and leakage against a hand calculation" -body {
    set found [compare::figures [liberty::cell $cells case_nand2] {A B} Y 1.8 case_nand2]
    set energy [lmap input {A B} {format %.4f [dict get $found energy $input energy]}]
    list [format %.4f [dict get $found load]] [dict get $found leakage] \
        [lmap key {delay slew} {format %.3f [dict get $found arcs A rise $key]}] \
        [lmap key {delay slew} {format %.3f [dict get $found arcs A fall $key]}] \
        $energy
} -result {0.0100 2.5 {0.250 0.100} {0.080 0.050} {0.0624 0.0724}}

test figures-side-state "a pin with two side states gives its slowest delay and largest energy, in either order" -body {
    lmap group [list [liberty::cell $cells case_nand2] [reversed [liberty::cell $cells case_nand2] Y]] {
        set found [compare::figures $group {A B} Y 1.8 case_nand2]
        list [format %.3f [dict get $found arcs B rise delay]] [dict get $found arcs B rise when] \
            [format %.3f [dict get $found arcs B rise slew]] [format %.4f [dict get $found energy B energy]] \
            [dict get $found energy B when]
    }
} -result {{0.300 A 0.100 0.0724 A} {0.300 A 0.100 0.0724 A}}

test figures-outside "a comparison point outside a table fails" -body {
    compare::figures [liberty::cell $cells case_narrow] {A} Y 1.8 case_narrow
} -returnCodes error -result "case_narrow, A to Y: cell_rise is read at 0.05, outside its index_1 0.06 to 0.09"

test figures-missing "a pin without its capacitance fails" -body {
    set group [liberty::cell $cells case_nand2]
    set pin [liberty::pin $group B]
    set stripped [lsearch -all -inline -not -index 1 [lindex $pin 3] capacitance]
    set items [lmap item [lindex $group 3] {
        if {$item eq $pin} {
            set item [lreplace $pin 3 3 $stripped]
        }
        set item
    }]
    compare::figures [lreplace $group 3 3 $items] {A B} Y 1.8 case_nand2
} -returnCodes error -result "Liberty pin B has no attribute capacitance"

set latches [liberty::read [file join $cases compare_latch.lib]]
set gating [deck::gating {enable !GATE_N data D}]
set centre {related 0.5 constrained 0.5 load 0.005 quick 0.01}

test classify-latch "a latch is sorted apart from the plain and polymorphic cells" -body {
    lmap part [compare::classify {opshift_hd__sdlxtn_1 opshift_hd__nand2_1 opshift_hd__nornand2_1}] {
        lmap row $part {dict get $row name}
    }
} -result {opshift_hd__nand2_1 opshift_hd__nornand2_1 opshift_hd__sdlxtn_1}

test latch-point "the constraint point is our setup table's centre, the lightest load and the first slew" -body {
    compare::latchPoint [liberty::cell $latches case_latch] $gating Q case_latch
} -result {related 0.5 constrained 0.5 load 0.005 quick 0.01}

# Each centre value of case_latch stands alone in its table, so that a
# swapped edge or check reads another value.
test constraints-hand "setup and hold of each D edge at the centre and between grid points" -body {
    set group [liberty::cell $latches case_latch]
    set between [compare::constraints $group $gating {related 1.0 constrained 1.0} case_latch]
    list [dict map {check edges} [compare::constraints $group $gating $centre case_latch] {
            dict map {edge value} $edges {format %.3f $value}
        }] [format %.4f [dict get $between setup rise]] [format %.4f [dict get $between hold fall]]
} -result {{setup {rise -0.200 fall 0.150} hold {rise 0.250 fall -0.050}} 0.1750 0.2125}

test constraints-missing "a latch without its hold group fails" -body {
    compare::constraints [liberty::cell $latches case_latch_nohold] $gating $centre case_latch_nohold
} -returnCodes error -result "case_latch_nohold has no hold_rising group on D"

test constraints-outside "a constraint point outside the tables fails" -body {
    compare::constraints [liberty::cell $latches case_latch] $gating {related 2.0 constrained 0.5} case_latch
} -returnCodes error -result "case_latch, setup_rising of D: rise_constraint is read at 2, outside its index_1 0.01 to 1.5"

test describe-latch-garbled "a kit latch group without its data pin fails" -body {
    compare::describeLatch case_latch_nodata [liberty::cell $latches case_latch_nodata]
} -returnCodes error -result "kit latch case_latch_nodata has no data_in in its latch group"

test latch-records "delays of both inputs, setup and hold of each D edge and leakage, in that order" -body {
    set group [liberty::cell $latches case_latch]
    set ours [compare::figures $group {D GATE_N} Q 1.8 case_latch]
    dict set ours constraints [compare::constraints $group $gating $centre case_latch]
    set kit $ours
    dict set kit constraints setup rise 0.1
    dict set kit leakage 0.01
    lmap record [compare::latchRecords case_latch tt_025C_1v80 {D GATE_N} Q D $ours $kit] {
        list [compare::Name $record] [compare::Ratio [dict get $record ratio]] [compare::past $record]
    }
} -result {{{D to Q rise delay} 1.000 0} {{D to Q fall delay} 1.000 0} {{GATE_N to Q rise delay} 1.000 0}\
 {{GATE_N to Q fall delay} 1.000 0} {{D rise setup} -- 0} {{D fall setup} 1.000 0} {{D rise hold} 1.000 0}\
 {{D fall hold} -- 0} {{Mean leakage} 3.00e7 1}}

test records-width "width compares sites" -body {
    set entry [compare::widthRecord [sizes::cell opshift_hd__o21ai_1] 4]
    list [dict get $entry ours] [dict get $entry kit] [dict get $entry ratio]
} -result {5 4 1.25}

# ---------------------------------------------------------------------------
# Static currents and causes
# ---------------------------------------------------------------------------

test currents-corner "fight and bias currents are read at the corner's process and temperature" -body {
    set records [datasheet::values [file join $fixtures compare_values.csv]]
    list [compare::currents $records 1 ss_100C_1v60] [compare::currents $records 2 ff_n40C_1v95]
} -result {{fight_current 35.5882 bias_current 3.45393} {fight_current 52.1826 bias_current 5.37579}}

test currents-missing "a corner the sign-off did not run fails" -body {
    set records [datasheet::values [file join $fixtures compare_values.csv]]
    compare::currents [lsearch -all -inline -not $records "*where {tt temp=25}*"] 1 tt_025C_1v80
} -returnCodes error -result "the polymorphic sign-off has 0 values of fight_current_1 at tt temp=25, where one is read"

test cause-latch "every latch figure that can pass the mark has a cause" -body {
    lmap {kind label} {width "" delay "D to Q rise" delay "GATE_N to Q fall" setup "D fall" hold "D rise" standing ""} {
        expr {[compare::cause [record opshift_hd__sdlxtn_1 2.0 tt_025C_1v80 $kind $label]] ne ""}
    }
} -result {1 1 1 1 1 1}

test cause-found "figures past the mark take their cause, widths the family's reason" -body {
    list [string range [compare::cause [record opshift_hd__nor2_2 1.08 tt_025C_1v80 delay "B to Y rise"]] 0 33] \
        [string range [compare::cause [record opshift_hd__a21oi_1 1.25 all width ""]] 0 37] \
        [compare::cause [record opshift_hd__nand2_1 1.08 tt_025C_1v80 delay "A to Y rise"]]
} -result {{B drives the pull-up at VPWR and A} {The recipe gives B1 a diffusion run of} {}}

# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

# Measured figures of case_kit_a21oi: the kit's own delays on a 2 x 2 grid,
# scaled for each arc by 1 + SHARE.
proc calibrationFigures {shares} {
    global cells
    set pin [liberty::pin [liberty::cell $cells case_kit_a21oi] Y]
    set arcs {}
    foreach side [deck::sides {A1 A2 B1} "(!A1&!B1) | (!A2&!B1)"] {
        if {![dict get $side follows]} continue
        set timing [lindex [liberty::timings $pin [dict get $side pin]] 0]
        set shares [lassign $shares share]
        set tables {}
        foreach kind {cell_rise cell_fall} {
            set values [dict get [liberty::table $timing $kind] values]
            foreach row {0 1} {
                foreach column {0 1} {
                    dict set tables $kind $row $column [expr {(1 + $share) * [lindex $values $row $column]}]
                }
            }
        }
        lappend arcs [dict create pin [dict get $side pin] side [dict get $side side] \
            sense [dict get $side sense] tables $tables]
    }
    return [dict create arcs $arcs]
}

test calibrate-states "a kit group without when meets each side state of ours of the same sense" -body {
    lassign [compare::calibrate case_kit_a21oi [calibrationFigures {0.1 -0.1 0.2 -0.05 0.0}] \
        [liberty::cell $cells case_kit_a21oi] Y {0 1}] points uncompared
    set summary [compare::calibrationSummary $points]
    list [llength $points] [format %.2f [dict get $summary median]] [format %.2f [dict get $summary worst]] \
        [lmap pair [dict get $summary ranges B1] {list [lindex $pair 0] [format %.1f [lindex $pair 1]]}] \
        $uncompared
} -result {40 10.00 10.00 {{!A1&!A2 20.0} {!A1&A2 -5.0} {A1&!A2 0.0}} {{kit timing group from B1 (positive_unate): no arc of ours matches}}}

test calibrate-single-only "the median leaves out pins with several side states" -body {
    lassign [compare::calibrate case_kit_a21oi [calibrationFigures {0.02 0.04 0.5 0.5 0.5}] \
        [liberty::cell $cells case_kit_a21oi] Y {0 1}] points
    format %.2f [dict get [compare::calibrationSummary $points] median]
} -result 3.00

test calibrate-missing "a grid point missing from the measured tables fails" -body {
    set measured [calibrationFigures {0 0 0 0 0}]
    set arcs [dict get $measured arcs]
    set arc [lindex $arcs 0]
    dict unset arc tables cell_fall 1 0
    dict set measured arcs [lreplace $arcs 0 0 $arc]
    compare::calibrate case_kit_a21oi $measured [liberty::cell $cells case_kit_a21oi] Y {0 1}
} -returnCodes error -result "case_kit_a21oi: no cell_fall from A1 with A2&!B1 was measured at grid point 1,0"

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

test command-no-cells "the command fails with no cell named" -body {
    exec [info nameofexecutable] [file join $root char compare.tcl] --out [file join $work none.rst]
} -returnCodes error -match glob -result "*usage: compare.tcl*"

test liberty-garbled "a garbled Liberty of ours fails the command and writes nothing" -body {
    set folder [file join $work garbled]
    file mkdir $folder
    foreach corner $compare::corners {
        file copy -force [file join $cases compare_garbled.lib] [file join $folder opshift_hd__$corner.lib]
    }
    set out [file join $work garbled.rst]
    set status [catch {exec [info nameofexecutable] [file join $root char compare.tcl] --lib $folder \
        --out $out --work [file join $work runs] opshift_hd__nand2_1 2>@1} output]
    list $status [string match "*opshift_hd__tt_025C_1v80.lib line 19: *" $output] [file exists $out]
} -result {1 1 0}

test liberty-missing "a missing Liberty of ours fails" -body {
    file mkdir [file join $work empty]
    compare::ourLiberty ss_100C_1v60 [list [file join $work empty]]
} -returnCodes error -match glob -result "no Liberty of ss_100C_1v60 in *empty; run make lib"

test netlist-missing "a missing kit netlist fails before any run, naming the command that writes it" -setup {
    set saved $deck::root
    set deck::root [file join $work empty]
} -body {
    compare::main [list --lib [file join $root lib] --out [file join $work missing.rst] \
        --work [file join $work runs] opshift_hd__nand2_1]
} -cleanup {
    set deck::root $saved
} -returnCodes error -result "extracted netlist build/extracted/sky130_fd_sc_hd__nand2_1.spice of sky130_fd_sc_hd__nand2_1 is missing\
    (write it with: signoff extract signoff/opshift_hd.toml sky130_fd_sc_hd__nand2_1)"

test ngspice-stopped "ngspice output that stops early fails, naming the kit cell and corner" -body {
    set kit [liberty::read [char::kitLiberty ss_100C_1v60] sky130_fd_sc_hd__nand2_1]
    set group [liberty::cell $kit sky130_fd_sc_hd__nand2_1]
    set plan [compare::plan [char::describeKit sky130_fd_sc_hd__nand2_1 $group] ss_100C_1v60 $group \
        [file join $work runs]]
    compare::gather [list $plan] [dict create [dict get $plan folder] "@@ spiceinit\n@@ start\n@@ run 0\n"]
} -returnCodes error -match glob -result "sky130_fd_sc_hd__nand2_1 at ss_100C_1v60: ngspice stopped before the end of the deck, at run 0; see *ngspice.log"

test ngspice-stopped-latch "ngspice output of the kit latch that stops early fails, naming it and the corner" -body {
    set kit [liberty::read [char::kitLiberty ff_n40C_1v95] sky130_fd_sc_hd__dlxtn_1]
    set group [liberty::cell $kit sky130_fd_sc_hd__dlxtn_1]
    set plan [compare::latchPlan [compare::describeLatch sky130_fd_sc_hd__dlxtn_1 $group] ff_n40C_1v95 \
        $group [file join $work runs] {related 0.5 constrained 0.5 load 0.0005 quick 0.01}]
    compare::gather [list $plan] [dict create [dict get $plan folder] "@@ spiceinit\n@@ start\n@@ run 0\n"]
} -returnCodes error -match glob -result "sky130_fd_sc_hd__dlxtn_1 at ff_n40C_1v95: ngspice stopped before the end of the deck, at run 0; see *ngspice.log"

# ---------------------------------------------------------------------------
# Kit latch delay against a second simulation
# ---------------------------------------------------------------------------

# The kit's dlxtn_1 runs through the comparison's own latch deck at tt,
# and a plain transient of the open latch then times D to Q into the load
# that the comparison chose.
set latchSecond {}
set latchFailed [catch {
    set path [file join $root build extracted sky130_fd_sc_hd__dlxtn_1.spice]
    if {![file exists $path]} {
        error "build/extracted/sky130_fd_sc_hd__dlxtn_1.spice is missing; write it with make compare"
    }
    set kit [liberty::read [char::kitLiberty tt_025C_1v80] sky130_fd_sc_hd__dlxtn_1]
    set group [liberty::cell $kit sky130_fd_sc_hd__dlxtn_1]
    set cell [compare::describeLatch sky130_fd_sc_hd__dlxtn_1 $group]
    set plan [compare::latchPlan $cell tt_025C_1v80 $group [file join $work latch] \
        {related 0.5 constrained 0.5 load 0.0005 quick 0.01}]
    set measured [compare::gather [list $plan] [char::pool [list [dict get $plan folder]] 1]]
    set latchFigures [compare::figures [dict get $measured sky130_fd_sc_hd__dlxtn_1 tt_025C_1v80 group] \
        {D GATE_N} Q 1.8 sky130_fd_sc_hd__dlxtn_1]

    set nodes [lmap port [dict get $cell ports] {
        switch -- [string toupper $port] {
            D {string cat d}
            GATE_N {string cat gate_n}
            Q {string cat q}
            VGND - VNB {string cat 0}
            VPWR - VPB {string cat vdd}
            default {error "port $port of the kit latch has no place in the second deck"}
        }
    }]
    set handle [open [file join $cases compare_latch_delay.sp]]
    set deck [read $handle]
    close $handle
    set folder [file join $work latch deck]
    char::prepare $folder [string map [list \
        @MODELS@ [join [deck::models tt] \n] \
        @KIT@ $path \
        @XKIT@ "xkit $nodes sky130_fd_sc_hd__dlxtn_1" \
        @LOAD@ [format %.6gp [dict get $latchFigures load]]] $deck]
    foreach line [split [dict get [char::pool [list $folder] 1] $folder] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value]} {
            dict set latchSecond $key $value
        } elseif {[regexp -nocase {failed|error} $line]} {
            error "compare_latch_delay.sp: $line"
        }
    }
    foreach key {rise fall high low} {
        if {![dict exists $latchSecond $key]} {
            error "compare_latch_delay.sp measured no $key"
        }
    }
} latchProblem]

proc timed {key} {
    global latchSecond latchFailed latchProblem
    if {$latchFailed} {
        error "the second simulation of the kit latch did not run: $latchProblem"
    }
    return [dict get $latchSecond $key]
}

# In the run of make compare on bf56b56-dirty the kit's D to Q delays at tt
# were 384.8 ps rising and 263.7 ps falling, so 1% tells the edges apart
# as well as it catches a factor of 2.
test latch-second-switched "the open kit latch follows D in the second simulation" -body {
    list [expr {[timed high] > 0.9 * 1.8}] [expr {[timed low] < 0.1 * 1.8}]
} -result {1 1}

test latch-second-delay "kit dlxtn_1 D to Q delays within 1% of the transient's, each edge" -body {
    lmap edge {rise fall} {
        set expected [expr {[timed $edge] * 1e9}]
        set found [dict get $latchFigures arcs D $edge delay]
        list [within $found $expected 0.01] [format "%.1f ps against %.1f ps" [expr {$found * 1e3}] [expr {$expected * 1e3}]]
    }
} -match glob -result {{1 *} {1 *}}

# ---------------------------------------------------------------------------
# Cycle energy against a second simulation
# ---------------------------------------------------------------------------

# The kit's nand2_1 runs through the comparison's own decks, and our
# nornand2_1 is read from our Liberty. A plain transient of each then
# integrates the supply current over one cycle of A and takes out each
# state's static current over its own time.
set second {}
set failed [catch {
    foreach name {sky130_fd_sc_hd__nand2_1 opshift_hd__nornand2_1} {
        set path [file join $root build extracted $name.spice]
        if {![file exists $path]} {
            set target [expr {[string match sky130_* $name] ? "compare" : "extract"}]
            error "build/extracted/$name.spice is missing; write it with make $target"
        }
    }
    set kit [liberty::read [char::kitLiberty tt_025C_1v80] sky130_fd_sc_hd__nand2_1]
    set group [liberty::cell $kit sky130_fd_sc_hd__nand2_1]
    set plan [compare::plan [char::describeKit sky130_fd_sc_hd__nand2_1 $group] tt_025C_1v80 $group \
        [file join $work cycle]]
    set measured [compare::gather [list $plan] [char::pool [list [dict get $plan folder]] 1]]
    set kitFigures [compare::figures [dict get $measured sky130_fd_sc_hd__nand2_1 tt_025C_1v80 group] \
        {A B} Y 1.8 sky130_fd_sc_hd__nand2_1]
    set ours [liberty::read [compare::ourLiberty tt_025C_1v80 [list [file join $root build views lib] \
        [file join $root lib]]] opshift_hd__nornand2_1]
    set ourFigures [compare::figures [liberty::cell $ours opshift_hd__nornand2_1] {A B} Y 1.8 opshift_hd__nornand2_1]

    set handle [open [file join $cases compare_cycle.sp]]
    set deck [read $handle]
    close $handle
    set folder [file join $work cycle deck]
    char::prepare $folder [string map [list \
        @MODELS@ [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @KIT@ [file join $root build extracted sky130_fd_sc_hd__nand2_1.spice] \
        @OURS@ [file join $root build extracted opshift_hd__nornand2_1.spice] \
        @KITLOAD@ [format %.6gp [dict get $kitFigures load]] \
        @OURLOAD@ [format %.6gp [dict get $ourFigures load]]] $deck]
    foreach line [split [dict get [char::pool [list $folder] 1] $folder] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value]} {
            dict set second $key $value
        } elseif {[regexp -nocase {failed|error} $line]} {
            error "compare_cycle.sp: $line"
        }
    }
} problem]

# Cycle energy in pJ of the cell WHO of compare_cycle.sp. A crosses half
# its swing at 1.042 ns and 4.125 ns, and the integral runs from 0.5 ns to
# 7.5 ns.
proc integrated {who} {
    global second failed problem
    if {$failed} {
        error "the second simulation did not run: $problem"
    }
    foreach key {q low high end} {
        if {![dict exists $second ${who}_${key}_vpwr] || ![dict exists $second ${who}_${key}_vpb]} {
            error "compare_cycle.sp measured no ${who}_${key}"
        }
        set current($key) [expr {-([dict get $second ${who}_${key}_vpwr] + [dict get $second ${who}_${key}_vpb])}]
    }
    set rise 1.0416667e-9
    set fall 4.1249967e-9
    set static [expr {$current(low) * ($rise - 0.5e-9) + $current(high) * ($fall - $rise)
        + $current(end) * (7.5e-9 - $fall)}]
    return [expr {1.8 * ($current(q) - $static) * 1e12}]
}

test cycle-switched "both cells of the second simulation switch" -body {
    integrated kit
    list [expr {[dict get $second kit_y_driven] < 0.18}] [expr {[dict get $second ours_y_driven] < 0.18}]
} -result {1 1}

test cycle-kit-nand2 "kit nand2_1 A cycle energy within 1% of the integrated supply charge" -body {
    set expected [integrated kit]
    set found [dict get $kitFigures energy A energy]
    list [within $found $expected 0.01] [format "%.2f fJ against %.2f fJ" [expr {$found * 1e3}] [expr {$expected * 1e3}]]
} -match glob -result {1 *}

test cycle-nornand2 "nornand2_1 A cycle energy with its fight current taken out within 1% of the integrated supply charge" -body {
    set expected [integrated ours]
    set found [dict get $ourFigures energy A energy]
    list [within $found $expected 0.01] [format "%.2f fJ against %.2f fJ" [expr {$found * 1e3}] [expr {$expected * 1e3}]]
} -match glob -result {1 *}

# ---------------------------------------------------------------------------
# Committed comparison
# ---------------------------------------------------------------------------

test comparison-committed {the committed comparison equals the one rebuilt by make compare} -body {
    set built [file join $root build views comparison.rst]
    if {![file exists $built]} {
        error "$built is missing; run make compare after sign-off"
    }
    datasheet::differences [datasheet::slurp [file join $root doc comparison.rst] report] \
        [datasheet::slurp $built report]
} -result {}

cleanupTests
