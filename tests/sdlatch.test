# ----------------------------------------------------------------------------
# sdlatch.test : store and destroy figures of the self-destroying latch
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sdlatch.tcl]
source [file join $root tcl cdl.tcl]
set cases [file join $root tests cases]
set work [file join $root build sdlatch_tests]
file delete -force $work
file mkdir $work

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

# Run folder holding a case file as the bench's data file
proc caseFolder {bench name} {
    global cases work
    set folder [file join $work ${bench}_$name]
    file mkdir $folder
    file copy -force [file join $cases sdlatch_${bench}_$name.txt] [file join $folder $bench.txt]
    return $folder
}

# Runs the post script on a folder as signoff does; gives the exit code,
# the printed lines and the lines on stderr.
proc post {bench folder} {
    global root work env
    set messages [file join $work stderr.txt]
    set saved [pwd]
    cd $root
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] benches/sdlatch.tcl $bench 2> $messages} output options]
    unset env(SIGNOFF_DIR)
    cd $saved
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code [split [string trim $output] \n] [split [string trim [readText $messages]] \n]]
}

# ---------------------------------------------------------------------------
# Destroy
# ---------------------------------------------------------------------------

# Each latch's storage node falls 9 ns after the row where it starts, so
# the four enter the band 19, 29, 39 and 49 ns after the ramp's start.
test destroy-order "the slowest latch sets the time, the last in the file" -body {
    sdlatch::destroy [caseFolder destroy order]
} -result {destroy_misses 0 destroyed 1 t_destroy 49.000 idd_static_0 108.5 idd_static_1 120}

test destroy-reversed "the slowest latch sets the time, the first in the file" -body {
    dict get [sdlatch::destroy [caseFolder destroy reversed]] t_destroy
} -result 49.000

test destroy-edge "199 ns after the ramp's start is in time, 209 ns is a miss" -body {
    set figures [sdlatch::destroy [caseFolder destroy edge] notes]
    list [dict get $figures destroy_misses] [dict get $figures destroyed] [dict get $figures t_destroy] $notes
} -result {1 0 209.000 {{x1l (holding 1): destroyed 209.0 ns after the ramp's start}}}

test destroy-never "a latch whose node stays high is a miss and the time fails" -body {
    lassign [post destroy [caseFolder destroy never]] code lines messages
    list $code [lrange $lines 0 2] $messages
} -result {0 {{destroy_misses = 1} {destroyed = 0} {t_destroy = failed}} {{sdlatch.tcl: x1h (holding 1): the storage nodes are not both within 10% of ground at the end of the run}}}

test destroy-back "a node that leaves the band again is timed from its last entry" -body {
    dict get [sdlatch::destroy [caseFolder destroy back]] t_destroy
} -result 141.000

test destroy-unloaded "a latch that does not hold its value before the ramp is a miss" -body {
    set figures [sdlatch::destroy [caseFolder destroy unloaded] notes]
    list [dict get $figures destroy_misses] [dict get $figures t_destroy] $notes
} -result {1 failed {{x1h (holding 1) before the ramp: v(x1h.qn) is 0.500 V at 28.0 ns where it should hold 1}}}

test destroy-kept "an opaque latch whose D kept its value is read, and its miss counted" -body {
    set figures [sdlatch::destroy [caseFolder destroy kept] notes]
    list [dict get $figures destroy_misses] [dict get $figures t_destroy] $notes
} -result {1 failed {{x0e (holding 0): the storage nodes are not both within 10% of ground at the end of the run}}}

test destroy-missing-column "a missing storage node stops the post" -body {
    lassign [post destroy [caseFolder destroy nocolumn]] code lines messages
    list $code $lines [string match "sdlatch.tcl: destroy.txt has no column v(x0l.qbn) *" [lindex $messages 0]]
} -result {1 {} 1}

test destroy-garbled "a garbled number stops the post" -body {
    lassign [post destroy [caseFolder destroy garbled]] code lines messages
    list $code $lines $messages
} -result {1 {} {{sdlatch.tcl: destroy.txt line 9: v(x1h.qbn) value '0..2' is not a number}}}

test destroy-short "a run that ends early stops the post" -body {
    lassign [post destroy [caseFolder destroy short]] code lines messages
    list $code $lines $messages
} -result {1 {} {{sdlatch.tcl: destroy.txt ends at 200.0 ns, before 250.0 ns}}}

# ---------------------------------------------------------------------------
# Drop
# ---------------------------------------------------------------------------

# Each latch's high node falls within 1 ns, so the four enter the band
# 14.9, 19.9, 29.9 and 1,469.9 ns after the drop's start, in file order or
# reversed.
test drop-order "the slowest latch sets the time, the last in the file, and each time is noted" -body {
    set figures [sdlatch::drop [caseFolder drop order] notes]
    list $figures [llength $notes] [lindex $notes end]
} -result {{destroy_misses 0 destroyed 1 t_destroy 1469.900} 4 {x1e (holding 1): destroyed 1469.9 ns after the ramp's start}}

test drop-reversed "the slowest latch sets the time, the first in the file" -body {
    dict get [sdlatch::drop [caseFolder drop reversed]] t_destroy
} -result 1469.900

# At the end of the hold x0e's node is 0.069 V and x1e's 0.071 V, against
# 10% of 0.70 V.
test drop-edge "a node just inside the band at the hold's end passes, one just outside is a miss" -body {
    lassign [post drop [caseFolder drop edge]] code lines messages
    list $code $lines [lsearch -all -inline $messages "*not both*"]
} -result {0 {{destroy_misses = 1} {destroyed = 0} {t_destroy = failed}} {{sdlatch.tcl: x1e (holding 1): the storage nodes are not both within 10% of ground at the end of the run}}}

test drop-unloaded "a latch that does not hold its value before the drop is a miss" -body {
    set figures [sdlatch::drop [caseFolder drop unloaded] notes]
    list [dict get $figures destroy_misses] [dict get $figures t_destroy] [lsearch -all -inline $notes "*before*"]
} -result {1 failed {{x0e (holding 0) before the ramp: v(x0e.qn) is 0.500 V at 28.0 ns where it should hold 0}}}

test drop-short "a hold that ends early stops the post" -body {
    lassign [post drop [caseFolder drop short]] code lines messages
    list $code $lines $messages
} -result {1 {} {{sdlatch.tcl: drop.txt ends at 2000.0 ns, before 2040.0 ns}}}

test drop-missing-column "a missing storage node stops the post" -body {
    lassign [post drop [caseFolder drop nocolumn]] code lines messages
    list $code $lines [string match "sdlatch.tcl: drop.txt has no column v(x1e.qbn) *" [lindex $messages 0]]
} -result {1 {} 1}

test drop-garbled "a garbled number stops the post" -body {
    lassign [post drop [caseFolder drop garbled]] code lines messages
    list $code $lines $messages
} -result {1 {} {{sdlatch.tcl: drop.txt line 9: v(x0e.qn) value '0.0.1' is not a number}}}

# ---------------------------------------------------------------------------
# Store
# ---------------------------------------------------------------------------

test store-normal "both latches keep their values" -body {
    sdlatch::store [caseFolder store normal]
} -result {store_errors 0 kept 1 store_margin 0.1800 ao_x_high 0.1400}

test store-edge "a node 0.17 V below its 1.80 V rail is kept, one 0.19 V below is an error; the first latch's X is the higher" -body {
    set figures [sdlatch::store [caseFolder store edge] notes]
    list $figures $notes
} -result {{store_errors 1 kept 0 store_margin -0.0100 ao_x_high 0.1500} {{x1 (holding 1): v(x1.qn) is 1.610 V at 500.0 ns where it should hold 1}}}

test store-unloaded "a latch that does not load while transparent is an error, and sets the margin from the first latch" -body {
    set figures [sdlatch::store [caseFolder store unloaded]]
    list [dict get $figures store_errors] [dict get $figures store_margin]
} -result {1 -1.6200}

test store-destroyed "storage nodes at 0 with the output still right are errors" -body {
    dict get [sdlatch::store [caseFolder store destroyed]] store_errors
} -result 2

test store-missing-column "a missing storage node stops the post" -body {
    lassign [post store [caseFolder store nocolumn]] code lines messages
    list $code $lines [string match "sdlatch.tcl: store.txt has no column v(x1.qbn) *" [lindex $messages 0]]
} -result {1 {} 1}

test store-garbled "a garbled number stops the post" -body {
    lassign [post store [caseFolder store garbled]] code lines messages
    list $code $lines $messages
} -result {1 {} {{sdlatch.tcl: store.txt line 5: v(q1) value '1.8.0' is not a number}}}

test store-short "a run that ends before the hold does stops the post" -body {
    lassign [post store [caseFolder store short]] code lines messages
    list $code $lines $messages
} -result {1 {} {{sdlatch.tcl: store.txt ends at 900.0 ns, before 1030.0 ns}}}

test post-no-bench "the post script needs the bench's name" -body {
    lassign [post nokit [file join $work store_normal]] code lines messages
    list $code $messages
} -result {1 {{sdlatch.tcl: give store, destroy, drop or glitch, not 'nokit'}}}

# ---------------------------------------------------------------------------
# Glitch
# ---------------------------------------------------------------------------

proc glitchFolder {name} {
    global cases work
    set folder [file join $work glitch_$name]
    file mkdir $folder
    file copy -force [file join $cases sdlatch_glitch_$name.txt] [file join $folder latch_glitch.txt]
    return $folder
}

# The latches are destroyed 59 ns to 89 ns after the drop's start at
# 100 ns, and the kit's Q enters its band 109 ns after the drop's end.
test glitch-normal "the last latch destroyed from the drop, the kit latch from the level" -body {
    sdlatch::glitch [glitchFolder normal]
} -result {t_destroy 89.000 t_kit_d_q 109.000}

test glitch-never "a latch never destroyed and a kit latch that never settles print failed" -body {
    set figures [sdlatch::glitch [glitchFolder never] notes]
    list $figures $notes
} -result {{t_destroy failed t_kit_d_q failed} {{x1h (holding 1): the storage nodes are not both within 10% of ground at the end of the run} {t_kit_d_q: v(kdq) is not within 10% of its rail at the end of the hold, 2101.0 ns}}}

test glitch-unloaded "a latch not holding its value before the drop fails the time" -body {
    dict get [sdlatch::glitch [glitchFolder unloaded]] t_destroy
} -result failed

test glitch-missing-column "a missing kit column stops the post" -body {
    lassign [post glitch [glitchFolder nocolumn]] code lines messages
    list $code $lines [string match "sdlatch.tcl: latch_glitch.txt has no column v(kdq) *" [lindex $messages 0]]
} -result {1 {} 1}

# ---------------------------------------------------------------------------
# Second routes on the schematic latch
# ---------------------------------------------------------------------------

# Both decks run on the latch's fresh CDL at tt and 25 C, with ngspice
# measures added. A latch's time is where the higher of its two storage
# nodes last falls into the band, because during the ramp the always-off
# stage can turn before the gating gates and let an opaque latch take D
# for a few nanoseconds.
proc latchDeck {folder title body} {
    global env work
    file delete -force $folder
    file mkdir $folder
    writeText [file join $work latch.cdl] [cdl::netlist opshift_hd__sdlxtn_1]
    set header [join [list "* $title" \
        ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt" \
        ".include \"[file join $work latch.cdl]\"" ".temp 25" ".param vdd=1.8"] \n]
    writeText [file join $folder deck.sp] "$header\n$body"
    writeText [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
}

proc benchBody {name} {
    global root
    return [join [lrange [split [readText [file join $root benches $name]] \n] 1 end] \n]
}

proc measured {output key} {
    if {![regexp -line "^$key\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "ngspice printed no value for $key"
    }
    return $value
}

set destroyRun [file join $work sim_destroy]
set storeRun [file join $work sim_store]
set failed [catch {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set checks {}
    set highest {}
    foreach latch {x0h x1h x0e x1e x0l x1l} {
        lappend highest "b$latch top_$latch 0 v = max(v($latch.qn), v($latch.qbn))"
        lappend checks "meas tran t_$latch when v(top_$latch)=v(band) fall=last"
    }
    lappend checks "meas tran i_static_0 find i(vp0h) at=28n" "meas tran i_static_1 find i(vp1h) at=28n"
    latchDeck $destroyRun "destroy bench on the schematic latch" [string map [list \
        "\n.control" "\nbband band 0 v = 0.1 * v(sup)\n[join $highest \n]\n.control" \
        "\nwrdata destroy.txt" "\n[join $checks \n]\nwrdata destroy.txt"] [benchBody sdlatch_destroy.sp]]
    set storeChecks {"meas tran q0_end find v(q0) at=1.03u" "meas tran q1_end find v(q1) at=1.03u"}
    foreach {column kind} {q0 max x0.qn max x1.qbn max q1 min x0.qbn min x1.qn min} {
        set name [string map {. _} $column]
        lappend storeChecks "meas tran hold_$name $kind v($column) from=30n to=1.03u" \
            "meas tran load_$name find v($column) at=8n"
    }
    lappend storeChecks "meas tran ao_x0 max v(x0.ao_x) from=30n to=1.03u" \
        "meas tran ao_x1 max v(x1.ao_x) from=30n to=1.03u"
    latchDeck $storeRun "store bench on the schematic latch" [string map [list \
        "\nwrdata store.txt" "\n[join $storeChecks \n]\nwrdata store.txt"] [benchBody sdlatch_store.sp]]
    set outputs {}
    foreach folder [list $destroyRun $storeRun] {
        set saved [pwd]
        cd $folder
        catch {exec ngspice -b deck.sp 2>@1} output
        cd $saved
        writeText [file join $folder ngspice.log] $output
        lappend outputs $output
    }
    lassign $outputs destroyOutput storeOutput
    set destroyed [sdlatch::destroy $destroyRun]
    set stored [sdlatch::store $storeRun]
} problem]

proc simulated {} {
    global failed problem
    if {$failed} {
        error "the simulations did not run: $problem"
    }
}

test sim-destroy "every latch is destroyed within the limit on the schematic at tt, 25 C" -body {
    simulated
    list [dict get $destroyed destroy_misses] [dict get $destroyed destroyed] [expr {[dict get $destroyed t_destroy] < 200}]
} -result {0 1 1}

test sim-destroy-time "t_destroy against the slowest of six ngspice measures on the same run" -body {
    simulated
    set slowest [tcl::mathfunc::max {*}[lmap latch {x0h x1h x0e x1e x0l x1l} {
        expr {([measured $destroyOutput t_$latch] - 30e-9) * 1e9}
    }]]
    set post [dict get $destroyed t_destroy]
    expr {abs($post - $slowest) <= 0.01 ? 1 : "post $post, meas $slowest"}
} -result 1

test sim-destroy-current "idd_static_0 and _1 against ngspice measures on the same run" -body {
    simulated
    lmap value {0 1} {
        set meas [expr {[measured $destroyOutput i_static_$value] * 1e6}]
        set post [dict get $destroyed idd_static_$value]
        expr {abs($post - $meas) <= 0.001 * abs($meas) ? 1 : "post $post, meas $meas"}
    }
} -result {1 1}

# With the stored values swapped, every latch of the same run must fail the
# check before the ramp.
test sim-destroy-swapped "the same run read with the stored values swapped gives six misses" -body {
    simulated
    set saved $sdlatch::destroyLatches
    set sdlatch::destroyLatches [lmap {latch value node bar current} $saved {
        list $latch [expr {1 - $value}] $node $bar $current
    }]
    set sdlatch::destroyLatches [concat {*}$sdlatch::destroyLatches]
    set figures [sdlatch::destroy $destroyRun]
    set sdlatch::destroyLatches $saved
    list [dict get $figures destroy_misses] [dict get $figures t_destroy]
} -result {6 failed}

test sim-store "both latches keep their values at 1.80 V, and Q at the hold's end agrees" -body {
    simulated
    list [dict get $stored store_errors] [expr {[measured $storeOutput q0_end] < 0.18}] \
        [expr {[measured $storeOutput q1_end] > 1.62}]
} -result {0 1 1}

test sim-store-swapped "the same run read with the stored values swapped gives two errors" -body {
    simulated
    set saved $sdlatch::storeLatches
    set sdlatch::storeLatches [concat {*}[lmap {latch value q node bar} $saved {
        list $latch [expr {1 - $value}] $q $node $bar
    }]]
    set figures [sdlatch::store $storeRun]
    set sdlatch::storeLatches $saved
    dict get $figures store_errors
} -result 2

# The margin worked out from the measures: 10% of 1.80 V less the farthest any
# node strays from its rail, at the load point or over the hold.
test sim-store-margin "store_margin and ao_x_high against ngspice measures on the same run" -body {
    simulated
    set stray 0.0
    foreach column {q0 x0_qn x1_qbn} {
        foreach part {hold load} {
            set stray [expr {max($stray, [measured $storeOutput ${part}_$column])}]
        }
    }
    foreach column {q1 x0_qbn x1_qn} {
        foreach part {hold load} {
            set stray [expr {max($stray, 1.8 - [measured $storeOutput ${part}_$column])}]
        }
    }
    set margin [expr {0.18 - $stray}]
    set high [expr {max([measured $storeOutput ao_x0], [measured $storeOutput ao_x1])}]
    list [expr {abs([dict get $stored store_margin] - $margin) <= 0.0002 ? 1 : "post [dict get $stored store_margin], from the measures $margin"}] \
        [expr {abs([dict get $stored ao_x_high] - $high) <= 0.0002 ? 1 : "post [dict get $stored ao_x_high], meas $high"}]
} -result {1 1}

test deck-gate-levels "the destroy deck freezes GATE_N high on x0h and x1h and low on x0l and x1l" -body {
    set text [readText [file join $root benches sdlatch_destroy.sp]]
    set found {}
    foreach latch {x0h x1h x0l x1l} {
        regexp -line "^$latch\\s+(\\S+)\\s+(\\S+)\\s" $text -> d gate
        lappend found $latch $gate
    }
    regexp -line {^vclose\s+close\s+0\s+pwl\((.*)\)\s*$} $text -> close
    regexp -line {^bgate\s+gate\s+0\s+v = v\(sup\) \* v\(close\)\s*$} $text whole
    list $found [lrange $close end-1 end] [info exists whole]
} -result {{x0h gate x1h gate x0l 0 x1l 0} {10.1n 1} 1}

cleanupTests
