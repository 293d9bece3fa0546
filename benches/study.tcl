# ----------------------------------------------------------------------------
# study.tcl : compact sizing study of nornand2 on its schematic
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here modes.tcl]
source [file join $here response.tcl]
source [file join [file dirname $here] tcl cdl.tcl]
source [file join [file dirname $here] tcl fingers.tcl]
source [file join [file dirname $here] tcl rst.tcl]
source [file join [file dirname $here] char characterise.tcl]

namespace eval study {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable base       opshift_hd__nornand2_1
    variable corners    {tt ss ff sf fs}
    variable binding    {tt ss ff}
    variable skewed     {sf fs}
    variable temps      {-40 25 100}

    # Acceptance: both switch voltages two of their own mismatch sigmas
    # inside the window, and the mode change times within half their limit
    # to leave room for the extracted wiring.
    variable window     {1.20 1.50}
    variable sigmas     2.0
    variable limit_ns   200.0
    variable time_share 0.5
    variable yield      0.99

    # Random draw, deck size, and the points of the first, coarse screen
    variable count      600
    variable seed       7
    variable chunk      25
    variable screen     {{tt -40} {ss -40} {ff 100}}

    # Refinement: children of each drawn candidate that held the modes
    # rows, then closer ones of each accepted candidate
    variable offspring    4
    variable refineSeed   8
    variable refineSpread 0.2
    variable closeCount   24
    variable closeSeed    9
    variable closeSpread  0.1

    # Short mismatch runs, copies of one candidate in a deck at tt_mm
    variable shortlist  8
    variable copies     40
}

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

# The first study's accepted sizing and the lead of the architecture's
# probe, run beside the draw for comparison.
proc study::references {} {
    return {
        "first study" {
            PM0 {0.42 0.30 1} PM1 {0.42 0.30 1} NM0 {2.00 0.15 1} NM1 {2.00 0.15 1}
            NM2 {8.00 0.15 1 nfet_01v8} NM3 {8.00 1.00 1 nfet_01v8} PM4 {0.84 0.35 1}
        }
        "probe lead" {
            PM0 {0.42 0.32 1} PM1 {0.42 0.32 1} NM0 {0.98 0.15 1} NM1 {0.98 0.15 1}
            NM2 {1.27 0.15 1 nfet_01v8_lvt} NM3 {0.59 0.70 1 nfet_01v8_lvt} PM4 {0.75 0.55 1}
        }
    }
}

# Widths on a log scale and lengths on a linear one, in steps of 10 nm.
proc study::uniform {low high} {
    return [format %.2f [expr {$low + rand() * ($high - $low)}]]
}

proc study::spread {low high} {
    return [format %.2f [expr {$low * exp(rand() * log($high / $low))}]]
}

proc study::flavour {} {
    return [expr {rand() < 0.5 ? "nfet_01v8" : "nfet_01v8_lvt"}]
}

# COUNT core sizings drawn from SEED. The buffer keeps the base row's sizes.
proc study::draw {count seed} {
    expr {srand($seed)}
    set found {}
    for {set k 1} {$k <= $count} {incr k} {
        set pull [uniform 0.15 1.00]
        set input [spread 0.42 2.00]
        set foot [spread 0.42 3.00]
        set footFlavour [flavour]
        set drop [spread 0.42 3.00]
        set dropLength [spread 0.15 2.00]
        set dropFlavour [flavour]
        set bias [uniform 0.42 1.50]
        set biasLength [uniform 0.35 1.00]
        lappend found drawn [list \
            PM0 [list 0.42 $pull 1] PM1 [list 0.42 $pull 1] \
            NM0 [list $input 0.15 1] NM1 [list $input 0.15 1] \
            NM2 [list $foot 0.15 1 $footFlavour] NM3 [list $drop $dropLength 1 $dropFlavour] \
            PM4 [list $bias $biasLength 1]]
    }
    return $found
}

# Size row of a candidate, named for its index.
proc study::row {index changes} {
    variable base
    set row [sizes::cell $base]
    dict set row name study_$index
    dict set row devices [dict merge [dict get $row devices] $changes]
    return $row
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# CDL of every candidate, with its first inverter alone as study_inverter_N.
proc study::netlist {rows} {
    variable root
    set template [file join $root cells nornand2 nornand2.spice]
    set handle [open $template]
    set text [read $handle]
    close $handle
    set inverter "*\n.subckt {cell} A VGND VNB VPB VPWR Y\nXMP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={MP5.w} l={MP5.l} m={MP5.nf} mult={MP5.nf}\nXMN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={MN5.w} l={MN5.l} m={MN5.nf} mult={MN5.nf}\n.ends {cell}\n"
    set parts {}
    foreach row $rows {
        lappend parts [cdl::render $row $text cells/nornand2/nornand2.spice]
        set name [string map {study_ study_inverter_} [dict get $row name]]
        lappend parts [cdl::render [dict set row name $name] $inverter study.tcl]
    }
    return [join $parts \n]
}

# A bench deck with its two cells replaced by one instance of each named
# subcircuit (study_1 ... or one name repeated for mismatch copies).
proc study::expand {bench names} {
    variable root
    set handle [open [file join $root benches $bench.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set count [llength $names]
    set out {}
    foreach line $lines {
        if {[regexp {^(x|vpwr|cy)2\s} $line]} {
            continue
        }
        if {[regexp {^(x|vpwr|cy)1\s} $line]} {
            for {set k 1} {$k <= $count} {incr k} {
                set copy [regsub -all {\m(x|vpwr|cy|y)1\M} $line "\\1$k"]
                lappend out [regsub {opshift_hd__nornand2_1\s*$} $copy [lindex $names $k-1]]
            }
            continue
        }
        if {[regexp {^wrdata} $line]} {
            set outputs [join [lmap k [range $count] {string cat "v(y$k)"}]]
            set currents [join [lmap k [range $count] {string cat "i(vpwr$k)"}]]
            set line [string map [list "v(y1) v(y2)" $outputs "i(vpwr1) i(vpwr2)" $currents] $line]
            if {[string match "*modes_11.txt*" $line]} {
                append line " " [join [lmap k [range $count] {string cat "v(x$k.x)"}]]
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

proc study::range {count} {
    set found {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend found $k
    }
    return $found
}

# Threshold sweeps of each candidate's first inverter at the NAND test
# supplies, added to the modes deck.
proc study::inverters {deck count} {
    set instances "vinv inv 0 dc 0\n"
    foreach k [range $count] {
        append instances "xinv$k inv 0 0 sup sup inv$k study_inverter_$k\n"
    }
    set outputs [join [lmap k [range $count] {string cat "v(inv$k)"}]]
    set sweeps ""
    foreach supply {1.10 0.90} {
        set tag [string map {. {}} $supply]
        append sweeps "alter vsup dc=$supply\ndc vinv 0 $supply 0.002\nwrdata inverter_$tag.txt v(inv) $outputs\n"
    }
    set deck [regsub {\n\.control\n} $deck "\n$instances\n.control\n"]
    return [regsub {\n\.endc\n} $deck "\n$sweeps.endc\n"]
}

proc study::header {title corner temp cells {extra ""}} {
    global env
    return "* $title\n.lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" $corner\n$extra.temp $temp\n.param vdd=1.8\n.include \"$cells\"\n"
}

# Decks of BENCH for the candidates INDICES of ROWS (index -> row) at
# POINTS, CHUNK candidates a deck; returns a list of {point folder indices}.
# The coarse bench "sweep" is the modes deck at 10 mV steps without the
# inverter sweeps, for the first screen.
proc study::decks {rows indices points bench work} {
    variable chunk
    set runs {}
    set part 0
    for {set first 0} {$first < [llength $indices]} {incr first $chunk} {
        set group [lrange $indices $first [expr {$first + $chunk - 1}]]
        incr part
        set folder [file join $work $bench part$part]
        file mkdir $folder
        set cells [file join $folder cells.spice]
        set handle [open $cells w]
        set local {}
        foreach index $group {
            set row [dict get $rows $index]
            lappend local [dict set row name study_[expr {[llength $local] + 1}]]
        }
        puts $handle [netlist $local]
        close $handle

        set names [lmap k [range [llength $group]] {string cat study_$k}]
        if {$bench eq "sweep"} {
            set body [coarse [expand modes $names]]
        } else {
            set body [expand $bench $names]
        }
        if {$bench eq "modes"} {
            set body [inverters $body [llength $names]]
        }
        foreach point $points {
            lassign $point corner temp
            set run [file join $folder ${corner}_$temp]
            char::prepare $run "[header "nornand2 study, $bench, part $part at $corner, $temp C" $corner $temp $cells]$body"
            lappend runs [list $point $run $group]
        }
    }
    return $runs
}

# The modes deck at 10 mV steps (5 times the 2 ms step of its 1 mV/ms
# ramp); a deck whose runs differ fails.
proc study::coarse {deck} {
    # the runs on the 2 ms grid, with a largest step of 2 ms or 10 ms
    set fine {^tran 2m 1\.101 1m (?:2m|10m)$}
    set count [regexp -all -line $fine $deck]
    if {$count != 4} {
        error "the modes deck has $count runs on the 2 ms grid, not 4"
    }
    return [regsub -all -line $fine $deck "tran 10m 1.101 1m 10m"]
}

proc study::points {corners} {
    variable temps
    set found {}
    foreach corner $corners {
        foreach temp $temps {
            lappend found [list $corner $temp]
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Modes figures of one deck, with the NAND margin: the first inverter's
# threshold less X with A = B = 1, the lower of 1.10 V and 0.90 V.
proc study::modes_figures {folder count} {
    set modes::drives [range $count]
    set all [modes::figures $folder]
    set held [waveform::load [file join $folder modes_11.txt]]
    set found {}
    foreach k [range $count] {
        dict for {name value} $all {
            if {[regexp "^(.*)_$k\$" $name -> figure]} {
                dict set found $k $figure $value
            }
        }
        set margins {}
        foreach supply {1.10 0.90} {
            set sweep [waveform::load [file join $folder inverter_[string map {. {}} $supply].txt]]
            set threshold [waveform::cross $sweep v(inv$k) [expr {$supply / 2}]]
            if {$threshold eq ""} {
                error "study_$k in $folder: its first inverter does not switch at $supply V"
            }
            lappend margins [expr {$threshold - [waveform::at $held v(x$k.x) $supply]}]
        }
        dict set found $k nand_margin [tcl::mathfunc::min {*}$margins]
    }
    return $found
}

# FIGURES of every candidate 1 ... COUNT of a bench's printed figures.
proc study::by_candidate {all count figures} {
    set found {}
    foreach k [range $count] {
        foreach figure $figures {
            dict set found $k $figure [dict get $all ${figure}_$k]
        }
    }
    return $found
}

proc study::sweep_figures {folder count} {
    set modes::drives [range $count]
    return [by_candidate [modes::figures $folder] $count {vb_ab vb_ba nor_errors nand_errors}]
}

proc study::response_figures {folder count} {
    set response::drives [range $count]
    return [by_candidate [response::figures $folder] $count {t_nand t_nor}]
}

# Runs RUNS of BENCH and merges their figures into RESULTS, which maps
# point -> index -> figure -> value.
proc study::simulate {runs bench jobs results} {
    char::pool [lmap run $runs {lindex $run 1}] $jobs
    foreach run $runs {
        lassign $run point folder group
        set figures [${bench}_figures $folder [llength $group]]
        foreach index $group k [range [llength $group]] {
            dict for {figure value} [dict get $figures $k] {
                dict set results $point $index $figure $value
            }
        }
    }
    return $results
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

# 1 where the modes rows hold at POINTS (the binding points unless
# given): both switch voltages in the window, no logic error, and a
# positive NAND margin where it was measured.
proc study::screened {results index {points ""}} {
    variable binding
    variable window
    lassign $window low high
    if {$points eq ""} {
        set points [points $binding]
    }
    foreach point $points {
        set figures [dict get $results $point $index]
        foreach figure {vb_ab vb_ba} {
            set value [dict get $figures $figure]
            if {$value eq "failed" || $value < $low || $value > $high} {
                return 0
            }
        }
        if {[dict get $figures nor_errors] > 0 || [dict get $figures nand_errors] > 0
                || ([dict exists $figures nand_margin] && [dict get $figures nand_margin] <= 0)} {
            return 0
        }
    }
    return 1
}

# Distance by which each binding row misses at the binding points (0 where
# it holds), and whether every row holds with the time share and a positive
# NAND margin.
proc study::judge {results index} {
    variable binding
    variable window
    variable limit_ns
    variable time_share
    lassign $window low high
    set misses [dict create switch 0.0 nor_truth 0 nand_truth 0 response 0.0 recovery 0.0]
    set held 1
    foreach point [points $binding] {
        set figures [dict get $results $point $index]
        foreach figure {vb_ab vb_ba} {
            set value [dict get $figures $figure]
            if {$value eq "failed"} {
                dict set misses switch Inf
                set held 0
                continue
            }
            set outside [expr {max($low - $value, $value - $high, 0.0)}]
            dict set misses switch [expr {max([dict get $misses switch], $outside)}]
            if {$outside > 0} {
                set held 0
            }
        }
        foreach {row figure} {nor_truth nor_errors nand_truth nand_errors} {
            set count [dict get $figures $figure]
            dict set misses $row [expr {max([dict get $misses $row], $count)}]
            if {$count > 0} {
                set held 0
            }
        }
        foreach {row figure} {response t_nand recovery t_nor} {
            set value [dict get $figures $figure]
            set value [expr {$value eq "failed" ? Inf : $value}]
            dict set misses $row [expr {max([dict get $misses $row], $value - $limit_ns, 0.0)}]
            if {$value > $time_share * $limit_ns} {
                set held 0
            }
        }
        if {[dict get $figures nand_margin] <= 0} {
            set held 0
        }
    }
    return [dict create misses $misses held $held]
}

# Least distance of the switch voltages from the ends of their window.
proc study::margin {results index} {
    variable binding
    variable window
    lassign $window low high
    set least Inf
    foreach point [points $binding] {
        foreach figure {vb_ab vb_ba} {
            set value [dict get $results $point $index $figure]
            if {$value eq "failed"} {
                return -Inf
            }
            set least [expr {min($least, $value - $low, $high - $value)}]
        }
    }
    return $least
}

# A held candidate is accepted when its switch margin is at least two of
# its own mismatch sigmas, the larger of the two switch voltages', and its
# copies keep both modes.
proc study::accepted {results index spread} {
    variable sigmas
    variable yield
    if {![dict get [judge $results $index] held] || [dict exists $spread failed]} {
        return 0
    }
    set sigma [expr {max([dict get $spread vb_ab sigma], [dict get $spread vb_ba sigma])}]
    return [expr {[margin $results $index] >= $sigmas * $sigma
        && [dict get $spread both_kept mean] >= $yield}]
}

# How far the switch margin of a short-listed candidate falls short of its
# two sigmas (negative where it holds); Inf where a copy never switched.
proc study::shortfall {results index spread} {
    variable sigmas
    if {[dict exists $spread failed]} {
        return Inf
    }
    set sigma [expr {max([dict get $spread vb_ab sigma], [dict get $spread vb_ba sigma])}]
    return [expr {$sigmas * $sigma - [margin $results $index]}]
}

# The short-listed candidate of least shortfall, the lower index first.
proc study::attempt {results spreads} {
    set best ""
    foreach index [lsort -integer [dict keys $spreads]] {
        set value [shortfall $results $index [dict get $spreads $index]]
        if {$best eq "" || $value < $least} {
            set best $index
            set least $value
        }
    }
    return $best
}

# Range of a figure over points, as {least greatest}, "failed" counted apart.
proc study::span {results index figure points} {
    set values {}
    foreach point $points {
        set value [dict get $results $point $index $figure]
        if {$value ne "failed"} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Greatest value of a figure over the binding points; failed is Inf.
proc study::worst {results index figures} {
    variable binding
    set greatest -Inf
    foreach point [points $binding] {
        foreach figure $figures {
            set value [dict get $results $point $index $figure]
            set greatest [expr {$value eq "failed" ? Inf : max($greatest, $value)}]
        }
    }
    return $greatest
}

# Static current of a candidate: its greatest fight and bias currents over
# the binding points, added.
proc study::current {results index} {
    return [expr {[worst $results $index idd_fight] + [worst $results $index idd_bias]}]
}

# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

# Switch voltages and mode yield of each of ROWS (index -> row) over COPIES
# copies in one deck at tt_mm and 25 C; the kit's mismatch draws apart for
# every instance. Returns index -> figure -> {mean sigma}, or index ->
# {failed REASON} where a copy has no switch voltage.
proc study::mismatch {rows work jobs} {
    variable copies
    variable seed
    set folders {}
    dict for {index row} $rows {
        set folder [file join $work mismatch $index]
        file mkdir $folder
        set cells [file join $folder cells.spice]
        set handle [open $cells w]
        puts $handle [netlist [list [dict set row name study_1]]]
        close $handle
        set header [header "nornand2 study, $copies mismatch copies of candidate $index" \
            tt_mm 25 $cells ".option seed=$seed\n"]
        char::prepare [file join $folder run] "$header[expand modes [lrepeat $copies study_1]]"
        lappend folders [file join $folder run]
    }
    char::pool $folders $jobs

    set found {}
    set modes::drives [range $copies]
    foreach index [dict keys $rows] folder $folders {
        set figures [modes::figures $folder]
        foreach figure {vb_ab vb_ba both_kept} {
            set values [lmap k [range $copies] {dict get $figures ${figure}_$k}]
            if {"failed" in $values} {
                dict set found $index [list failed "a copy has no $figure"]
                break
            }
            dict set found $index $figure [moments $values]
        }
    }
    return $found
}

# Mean and sample standard deviation of at least two numbers.
proc study::moments {values} {
    if {[llength $values] < 2} {
        error "a spread needs two samples or more, not [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "mismatch sample '$value' is no number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($square / ([llength $values] - 1))}]]
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

# Checked {sites current} of one candidate entry.
proc study::entry {index entry} {
    if {![dict exists $entry sites] || ![dict exists $entry current]
            || ![string is integer -strict [dict get $entry sites]]
            || ![string is double -strict [dict get $entry current]]} {
        error "candidate $index: no whole sites and numeric current in {$entry}"
    }
    return [list [dict get $entry sites] [dict get $entry current]]
}

# The pick among CANDIDATES (index -> {sites S current I}): the least width,
# and among widths within one site of it the lowest current, the lower
# index breaking a tie.
proc study::pick {candidates} {
    if {![dict size $candidates]} {
        error "no candidate to pick from"
    }
    set least Inf
    dict for {index entry} $candidates {
        lassign [entry $index $entry] sites
        set least [expr {min($least, $sites)}]
    }
    set best ""
    foreach index [lsort -integer [dict keys $candidates]] {
        lassign [entry $index [dict get $candidates $index]] sites current
        if {$sites > $least + 1} {
            continue
        }
        if {$best eq "" || $current < $lowest} {
            set best $index
            set lowest $current
        }
    }
    return $best
}

# Candidates of FIGURES (index -> {sites fight bias time}) that no other
# matches or betters in all four, in order of width.
proc study::front {figures} {
    set found {}
    dict for {index mine} $figures {
        set beaten 0
        dict for {other theirs} $figures {
            if {$other == $index} {
                continue
            }
            set better 0
            set worse 0
            foreach a $mine b $theirs {
                if {$b < $a} {
                    incr better
                } elseif {$b > $a} {
                    incr worse
                }
            }
            if {!$worse && ($better || $other < $index)} {
                set beaten 1
                break
            }
        }
        if {!$beaten} {
            lappend found [list $index {*}$mine]
        }
    }
    return [lmap item [lsort -real -index 1 [lsort -integer -index 0 $found]] {lindex $item 0}]
}

# Held candidates in the order they are short-listed: width, then current.
proc study::queue {results indices rows} {
    set keys [lmap index $indices {
        list $index [fingers::sites [fingers::width [dict get $rows $index]]] [current $results $index]
    }]
    set keys [lsort -real -index 2 [lsort -integer -index 0 $keys]]
    return [lmap key [lsort -integer -index 1 $keys] {lindex $key 0}]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Runs the candidates INDICES of ROWS through the benches: a coarse sweep
# at the points of highest and lowest switch voltage and of the weakest
# NAND mode, the modes bench at every binding point for those that hold
# there, the response bench for those that hold the modes rows, and the
# skewed corners for those that hold every binding row. The references
# go through every stage.
proc study::evaluate {rows indices references work jobs} {
    variable screen
    variable binding
    variable skewed
    set sweep [simulate [decks $rows $indices $screen sweep [file join $work screen]] sweep $jobs {}]
    set swept [lmap index $indices {expr {[screened $sweep $index $screen] ? $index : [continue]}}]
    set swept [lsort -unique -integer [concat $references $swept]]
    set results [simulate [decks $rows $swept [points $binding] modes [file join $work binding]] modes $jobs {}]
    set screened [lmap index $swept {expr {[screened $results $index] ? $index : [continue]}}]
    set followed [lsort -unique -integer [concat $references $screened]]
    set results [simulate [decks $rows $followed [points $binding] response [file join $work binding]] \
        response $jobs $results]
    set held [lmap index $followed {expr {[dict get [judge $results $index] held] ? $index : [continue]}}]
    set results [simulate [decks $rows [lsort -unique -integer [concat $references $held]] [points $skewed] \
        modes [file join $work skewed]] modes $jobs $results]
    return [dict create results $results swept $swept screened $screened held $held]
}

# Gaussian draw by the Box-Muller transform.
proc study::gauss {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
}

proc study::clamp {value low high} {
    return [format %.2f [expr {min(max($value, $low), $high)}]]
}

# COUNT children of each parent row, every size scaled by its own
# log-normal factor (sigma SPREAD) and held inside the draw's space, with
# the parent's flavours.
proc study::children {parents count seed spread} {
    expr {srand($seed)}
    set found {}
    dict for {parent row} $parents {
        set devices [dict get $row devices]
        for {set k 1} {$k <= $count} {incr k} {
            set scale {}
            foreach knob {pull input foot drop dropLength bias biasLength} {
                dict set scale $knob [expr {exp($spread * [gauss])}]
            }
            lassign [dict get $devices PM0] - pull
            lassign [dict get $devices NM0] input
            lassign [dict get $devices NM2] foot - - footFlavour
            lassign [dict get $devices NM3] drop dropLength - dropFlavour
            lassign [dict get $devices PM4] bias biasLength
            set pull [clamp [expr {$pull * [dict get $scale pull]}] 0.15 1.00]
            set input [clamp [expr {$input * [dict get $scale input]}] 0.42 2.00]
            lappend found "child $k of $parent" [list \
                PM0 [list 0.42 $pull 1] PM1 [list 0.42 $pull 1] \
                NM0 [list $input 0.15 1] NM1 [list $input 0.15 1] \
                NM2 [list [clamp [expr {$foot * [dict get $scale foot]}] 0.42 3.00] 0.15 1 $footFlavour] \
                NM3 [list [clamp [expr {$drop * [dict get $scale drop]}] 0.42 3.00] \
                    [clamp [expr {$dropLength * [dict get $scale dropLength]}] 0.15 2.00] 1 $dropFlavour] \
                PM4 [list [clamp [expr {$bias * [dict get $scale bias]}] 0.42 1.50] \
                    [clamp [expr {$biasLength * [dict get $scale biasLength]}] 0.35 1.00] 1]]
        }
    }
    return $found
}

# Short mismatch runs of the held candidates in order of width, SHORTLIST
# at a time, until the narrowest accepted width plus one site is passed.
# SPREADS holds the runs made so far, which are not run again. Returns
# {spreads accepted}, accepted being index -> {sites current}.
proc study::choose {rows results held spreads work jobs} {
    variable shortlist
    set queue [queue $results $held $rows]
    set accepted {}
    set position 0
    while {$position < [llength $queue]} {
        if {[dict size $accepted]} {
            set least [tcl::mathfunc::min {*}[lmap {index entry} $accepted {dict get $entry sites}]]
            set next [fingers::sites [fingers::width [dict get $rows [lindex $queue $position]]]]
            if {$next > $least + 1} {
                break
            }
        }
        set batch [lrange $queue $position [expr {$position + $shortlist - 1}]]
        incr position $shortlist
        set fresh [lmap index $batch {expr {[dict exists $spreads $index] ? [continue] : $index}}]
        if {[llength $fresh]} {
            set spreads [dict merge $spreads [mismatch [dict filter $rows script {index row} {
                expr {$index in $fresh}
            }] $work $jobs]]
        }
        foreach index $batch {
            if {[accepted $results $index [dict get $spreads $index]]} {
                dict set accepted $index [dict create \
                    sites [fingers::sites [fingers::width [dict get $rows $index]]] \
                    current [current $results $index]]
            }
        }
    }
    return [list $spreads $accepted]
}

# Adds the figures of a stage to RESULTS.
proc study::merge {results stage} {
    dict for {point indices} [dict get $stage results] {
        dict for {index figures} $indices {
            dict set results $point $index $figures
        }
    }
    return $results
}

# Candidates of a refinement round, numbered on from ROWS.
proc study::offspring {rows labelsName parents count seed spread} {
    upvar 1 $labelsName labels
    set index [tcl::mathfunc::max {*}[dict keys $rows]]
    set young {}
    foreach {label changes} [children $parents $count $seed $spread] {
        incr index
        dict set labels $index $label
        dict set rows $index [row $index $changes]
        lappend young $index
    }
    return [list $rows $young]
}

# Runs STAGE through evaluate, or reads it from SAVED when that file is
# given, and writes it to NAME.txt in WORK. TAG (its seeds and counts) is
# stored with the stage, and a saved stage with another tag fails.
proc study::stage {name tag rows indices references work jobs saved} {
    if {$saved ne ""} {
        set found [load $saved]
        if {![dict exists $found tag] || [dict get $found tag] ne $tag} {
            error "$saved was made with [expr {[dict exists $found tag] ? [dict get $found tag] : "no tag"}], not $tag"
        }
        return $found
    }
    set found [evaluate $rows $indices $references [file join $work $name] $jobs]
    dict set found tag $tag
    set handle [open [file join $work $name.txt] w]
    puts $handle $found
    close $handle
    return $found
}

# Every simulation of the study; returns the state that the report reads.
# SAVED may name the files of stages run before with this code and these
# seeds (draw, refine, spreads), which are then read instead of run.
proc study::run {work jobs {saved {}}} {
    variable count
    variable seed
    variable binding
    variable offspring
    variable refineSeed
    variable refineSpread
    variable closeCount
    variable closeSeed
    variable closeSpread
    foreach name {draw refine spreads} {
        if {![dict exists $saved $name]} {
            dict set saved $name ""
        }
    }

    # draw
    set labels {}
    set rows {}
    set index 0
    foreach {label changes} [concat [references] [draw $count $seed]] {
        incr index
        dict set labels $index $label
        dict set rows $index [row $index $changes]
    }
    set references [list 1 2]
    set first [stage draw [list count $count seed $seed] $rows [dict keys $rows] $references \
        $work $jobs [dict get $saved draw]]

    # first refinement, around every drawn candidate that held the modes rows
    set parents [dict filter $rows script {index row} {
        expr {$index in [dict get $first screened] && $index ni $references}
    }]
    lassign [offspring $rows labels $parents $offspring $refineSeed $refineSpread] rows young
    set second [stage refine [list count $offspring seed $refineSeed spread $refineSpread] $rows $young {} \
        $work $jobs [dict get $saved refine]]
    set results [merge [merge {} $first] $second]
    set held [lsort -integer [concat [dict get $first held] [dict get $second held]]]
    variable copies
    set tag [list copies $copies seed $seed]
    set spreads {}
    if {[dict get $saved spreads] ne ""} {
        set found [load [dict get $saved spreads]]
        if {![dict exists $found tag] || [dict get $found tag] ne $tag} {
            error "[dict get $saved spreads] holds no mismatch runs tagged $tag"
        }
        set spreads [dict get $found runs]
    }
    lassign [choose $rows $results $held $spreads $work $jobs] spreads accepted

    # second refinement, close around every accepted candidate
    set parents [dict filter $rows script {index row} {dict exists $accepted $index}]
    lassign [offspring $rows labels $parents $closeCount $closeSeed $closeSpread] rows young
    set third [stage close [list count $closeCount seed $closeSeed spread $closeSpread] $rows $young {} \
        $work $jobs ""]
    set results [merge $results $third]
    set held [lsort -integer [concat $held [dict get $third held]]]
    lassign [choose $rows $results $held $spreads $work $jobs] spreads accepted
    set best [expr {[dict size $accepted] ? [pick $accepted] : ""}]
    set handle [open [file join $work spreads.txt] w]
    puts $handle [list tag $tag runs $spreads]
    close $handle

    # transfer curves of the pick, or of the best attempt, from a modes run
    # of its own
    set shown [expr {$best ne "" ? $best : [attempt $results $spreads]}]
    if {$shown ne ""} {
        set runs [decks $rows [list $shown] [points $binding] modes [file join $work shown]]
        simulate $runs modes $jobs {}
        foreach run $runs {
            transfer [lindex $run 0] [lindex $run 1] 1 [file join $work transfer]
        }
    }
    set resumed [lmap name {draw refine spreads} {expr {[dict get $saved $name] eq "" ? [continue] : $name}}]
    return [dict create labels $labels rows $rows results $results draw $first refine $second \
        close $third held $held spreads $spreads accepted $accepted best $best shown $shown resumed $resumed]
}

# Supply, Y with A = 1, B = 0 and Y with A = 0, B = 1 of one candidate at
# one point, for benches/plot_study.py.
proc study::transfer {point folder k out} {
    lassign $point corner temp
    file mkdir $out
    set ab [waveform::load [file join $folder modes_10.txt]]
    set ba [waveform::load [file join $folder modes_01.txt]]
    set lines [list "supply y_ab y_ba"]
    foreach supply [waveform::column $ab v(sup)] high [waveform::column $ab v(y$k)] \
            low [waveform::column $ba v(y$k)] {
        lappend lines "$supply $high $low"
    }
    set handle [open [file join $out ${corner}_$temp.txt] w]
    puts $handle [join $lines \n]
    close $handle
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Report headings and tables stand apart by one blank line.
proc study::title {text mark} {
    return "[rst::title $text $mark]\n"
}

proc study::table {widths header rows} {
    return "[rst::table $widths $header $rows]\n"
}

proc study::range_text {span format} {
    if {![llength $span]} {
        return "failed"
    }
    lassign $span low high
    return "[format $format $low] to [format $format $high]"
}

proc study::value_text {value format} {
    return [expr {$value eq "failed" ? "failed" : [format $format $value]}]
}

# Magic run of a strip script (benches/strip.tcl or a case that sources
# it) in FOLDER, as {drawn sites model modelSites errors}.
proc study::strip {script folder} {
    global env
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH, so the test strip cannot be drawn"
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script 2>@1} output]
    cd $here
    if {$failed || ![regexp {strip: drawn ([0-9.]+) um in (\d+) sites, model ([0-9.]+) um in (\d+) sites, (\d+) DRC errors} \
            $output -> drawn sites model modelSites errors]} {
        error "$script gave no width: [string range $output end-300 end]"
    }
    return [list $drawn $sites $model $modelSites $errors]
}

# Held candidates with width, worst currents and worst mode change time.
proc study::measures {state} {
    set results [dict get $state results]
    set found {}
    foreach index [dict get $state held] {
        dict set found $index [list \
            [fingers::sites [fingers::width [dict get $state rows $index]]] \
            [worst $results $index idd_fight] [worst $results $index idd_bias] \
            [worst $results $index {t_nand t_nor}]]
    }
    return $found
}

proc study::devices_text {row} {
    set parts {}
    foreach device {PM0 NM0 NM2 NM3 PM4} {
        lassign [dict get $row devices $device] w l nf flavour
        append parts "$device $w/$l[expr {$flavour eq "nfet_01v8_lvt" ? " lvt" : ""}], "
    }
    return [string trimright $parts ", "]
}

proc study::report {state work} {
    variable binding
    variable skewed
    variable temps
    variable window
    variable sigmas
    variable limit_ns
    variable time_share
    variable count
    variable seed
    variable copies
    variable shortlist
    variable yield
    variable chunk
    variable screen
    variable offspring
    variable refineSeed
    variable refineSpread
    variable closeCount
    variable closeSeed
    variable closeSpread
    set results [dict get $state results]
    set rows [dict get $state rows]
    set labels [dict get $state labels]
    set best [dict get $state best]
    set shown [dict get $state shown]
    set spreads [dict get $state spreads]
    set held [dict get $state held]
    set points [points $binding]
    set measures [measures $state]
    set front [front $measures]
    set first 1
    lassign $window low high

    set text ".. nornand_study.rst : written by benches/study.tcl (make study)\n\n"
    append text [string repeat = 32] "\n" "nornand2 sizing study\n" [string repeat = 32] "\n\n"
    append text "The polymorphic gate is sized on its schematic with the kit's models, over tt,\
        ss, ff, sf and fs at -40 C, 25 C and 100 C. Each candidate runs the two specification\
        benches (benches/modes.sp and benches/response.sp) with their own post-processing,\
        up to $chunk candidates to an ngspice run. The candidates are the first study's\
        accepted sizing, the lead of the architecture's probe, $count core sizings drawn at\
        random with seed $seed (Tcl's srand), $offspring children of each drawn candidate\
        that held the modes rows (seed $refineSeed), and $closeCount closer children of each\
        candidate accepted after that (seed $closeSeed). Every figure below comes from\
        ``make study`` (benches/study.tcl) unless a section names another run.\n\n"
    set resumed [expr {[dict exists $state resumed] ? [dict get $state resumed] : {}}]
    if {[llength $resumed]} {
        set names {draw "the draw" refine "the first children" spreads "the mismatch runs made before"}
        append text "This report comes from a run that read the saved results of earlier runs\
            with the same seeds for [join [lmap name $resumed {dict get $names $name}] {, }]\
            (option --saved), and ran the rest.\n\n"
    }

    # Acceptance
    append text [title "1 Search and acceptance" =]
    append text "The draw covers the space listed below. The buffer keeps MP5 0.84 um, MN5\
        0.42 um, MP6 1.00 um and MN6 0.65 um, all at 0.15 um. Widths and NM3's length are\
        drawn on a log scale and the other lengths on a linear one, in steps of 10 nm.\n\n"
    append text [table "20 20 20 40" {Device "Width (um)" "Length (um)" Flavour} {
        {"PM0, PM1" 0.42 "0.15 to 1.00" pfet_01v8_hvt}
        {"NM0, NM1" "0.42 to 2.00" 0.15 nfet_01v8}
        {NM2 "0.42 to 3.00" 0.15 "nfet_01v8 or nfet_01v8_lvt, even odds"}
        {NM3 "0.42 to 3.00" "0.15 to 2.00" "nfet_01v8 or nfet_01v8_lvt, even odds"}
        {PM4 "0.42 to 1.50" "0.35 to 1.00" pfet_01v8_lvt}
    }]
    append text "A child scales each drawn size of its parent by its own log-normal factor\
        (sigma $refineSpread for the first children, $closeSpread for the closer ones), keeps\
        its parent's flavours and is held inside the same space.\
        A coarse modes sweep at 10 mV steps at [join [lmap point $screen {join $point { }}] {, }] C\
        passes the candidates whose switch voltages lie in the window and whose logic levels hold\
        there. A candidate holds the binding rows when, at each of the nine binding points\
        (tt, ss and ff at each temperature), both switch voltages lie in $low V to $high V,\
        no NOR or NAND error occurs, response and recovery end within\
        [format %.0f [expr {$time_share * $limit_ns}]] ns (half the [format %.0f $limit_ns] ns\
        limit, to leave room for the extracted wiring), and the NAND margin at A = B = 1\
        (the first inverter's threshold less the level of X, at 1.10 V and 0.90 V) is positive.\
        The held candidates are short-listed in order of estimated width, $shortlist at a time,\
        and each is run as $copies mismatch copies at tt and 25 C. It is accepted when the\
        least distance of its switch voltages from the ends of the window is at least\
        [format %.0f $sigmas] of its own sigmas, the larger of the two switch voltages',\
        and at least [format %.0f [expr {$yield * 100}]]% of its copies keep both modes.\
        Short-listing stops once the next width exceeds the narrowest accepted width by more\
        than one site. The pick is the narrowest accepted candidate, and among those within one\
        site of it, the one with the lowest sum of its greatest fight current and greatest\
        bias current over the binding points.\n\n"
    append text "The candidates went through the stages below.\n\n"
    set stages [lmap name {draw refine close} {dict get $state $name}]
    set parents [llength [lmap index [dict get $state draw screened] {expr {$index > 2 ? $index : [continue]}}]]
    set young [expr {$offspring * $parents}]
    set sizes [list "$count and 2 references" $young [expr {[dict size $rows] - $count - 2 - $young}]]
    set table [list [linsert $sizes 0 candidates]]
    foreach {label key} {
        "held the coarse sweep (references always run on)" swept
        "held the modes rows at the binding points" screened
        "held every binding row" held
    } {
        lappend table [concat [list $label] [lmap stage $stages {llength [dict get $stage $key]}]]
    }
    lappend table [list "short-listed (own mismatch run), all stages" [dict size $spreads] -- --]
    lappend table [list "accepted, all stages" [dict size [dict get $state accepted]] -- --]
    append text [table "46 18 18 18" {Stage Draw "First children" "Closer children"} $table]

    if {$shown eq ""} {
        append text "No candidate holds every binding row.\n"
        return $text
    }
    set row [dict get $rows $shown]
    set estimate [fingers::width $row]
    set sigma ""
    if {[dict exists $spreads $shown vb_ab]} {
        set sigma [expr {max([dict get $spreads $shown vb_ab sigma], [dict get $spreads $shown vb_ba sigma])}]
    }

    # Sizing
    append text [title "2 Sizing" =]
    if {$best ne ""} {
        append text "Candidate $best ([dict get $labels $best]) is accepted, with an estimated width\
            of [fingers::sites $estimate] sites ([format %.2f $estimate] um). Its devices are\
            listed below, and they are the size row of opshift_hd__nornand2_1 in cells/sizes.tcl.\n\n"
    } else {
        append text "No candidate is accepted. The best attempt, the short-listed candidate whose\
            switch margin falls least short of its two sigmas, is candidate $shown\
            ([dict get $labels $shown]), with an estimated width of [fingers::sites $estimate] sites\
            ([format %.2f $estimate] um). Its margin is [format %.1f [expr {1000 * [margin $results $shown]}]] mV\
            against [format %.1f [expr {2000 * $sigma}]] mV for two of its sigmas. Its devices are\
            listed below.\n\n"
    }
    set table {}
    dict for {device size} [dict get $row devices] {
        lassign $size w l nf flavour
        if {$flavour eq ""} {
            set flavour [expr {$device eq "PM4" ? "pfet_01v8_lvt" : [lindex [fingers::kind $device $size] 1]}]
        }
        lappend table [list $device $flavour $w $l $nf]
    }
    append text [table "20 30 15 15 15" {Device Flavour "W (um)" "L (um)" Fingers} $table]

    # Width
    append text [title "3 Width estimate" =]
    append text "The estimate (tcl/fingers.tcl) splits each device into fingers no taller than its\
        strip of the row template (0.65 um n, 1.00 um p), places them on the contacted pitch of\
        their own length (0.27 um beside standard-cell devices, 0.28 um beside lvt ones, from\
        the contact spacing of licon.11), and adds the two outer cuts and the diffusion spacing\
        for each run. An lvt NMOS finger below an hvt pull-up is held to\
        [format %.2f $fingers::under] um, so that its LVTN keeps 0.38 um from the template's\
        HVTP strip (lvtn.9). For nornand2 the narrower of two floorplans counts: one with NM2\
        and NM3 in a middle column below PM4 and without HVTP, and one that packs every run along\
        its side with lvt fingers below the pull-ups. Pin access and inner wiring are not\
        modelled. The checks below compare the estimate with drawn layouts. The nand2 cells are\
        drawn by their recipes and pass signoff's drc. The test strip (benches/strip.tcl)\
        holds an hvt pull-up, an lvt NMOS group of two fingers and a long lvt device in a\
        column apart, and a 0.45 um lvt finger below an hvt pull-up, and is checked by\
        Magic's DRC in the same run.\n\n"
    set table {}
    foreach name {opshift_hd__nand2_1 opshift_hd__nand2_4} {
        set cell [sizes::cell $name]
        set model [fingers::width $cell]
        set drawn [expr {[dict get $cell sites] * $fingers::site}]
        lappend table [list $name [format %.2f $model] [fingers::sites $model] [format %.2f $drawn] \
            [dict get $cell sites] [format %+.0f%% [expr {100 * ($model - $drawn) / $drawn}]] \
            [expr {[fingers::sites $model] - [dict get $cell sites]}] "signoff drc"]
    }
    variable root
    lassign [strip [file join $root benches strip.tcl] [file join $work strip]] drawn sites model - errors
    lappend table [list "test strip" [format %.2f $model] [fingers::sites $model] [format %.2f $drawn] \
        $sites [format %+.0f%% [expr {100 * ($model - $drawn) / $drawn}]] \
        [expr {[fingers::sites $model] - $sites}] "$errors Magic DRC errors"]
    append text [table "22 12 10 12 10 10 10 14" {Layout "Model (um)" "Model (sites)" "Drawn (um)" "Drawn (sites)" \
        "Error" "Error (sites)" "DRC"} $table]
    append text "The drawn width of a nand2 cell is its whole width in sites, while the strip's\
        is the extent of its diffusion with half the diffusion spacing at each end. The width\
        that counts for nornand2 is the drawn one of its layout.\n\n"

    # Candidates
    append text [title "4 Held candidates" =]
    append text "The candidates that hold every binding row are listed below in order of width,\
        with their figures over the nine binding points. Currents are at 1.80 V. The margin is\
        the least distance of a switch voltage from the ends of the window, and sigma the larger\
        switch-voltage sigma of the candidate's own mismatch run, where it had one.\n\n"
    set table {}
    foreach index [queue $results $held $rows] {
        set deviation --
        set verdict "not short-listed"
        if {[dict exists $spreads $index]} {
            set spread [dict get $spreads $index]
            if {[dict exists $spread failed]} {
                set verdict "a copy has no switch"
            } else {
                set value [expr {max([dict get $spread vb_ab sigma], [dict get $spread vb_ba sigma])}]
                set deviation [format %.1f [expr {$value * 1000}]]
                set verdict [expr {[accepted $results $index $spread] ? "accepted" :
                    "short by [format %.1f [expr {1000 * [shortfall $results $index $spread]}]] mV"}]
            }
        }
        if {$index eq $best} {
            set verdict "accepted, picked"
        }
        lappend table [list $index [dict get $labels $index] [devices_text [dict get $rows $index]] \
            [fingers::sites [fingers::width [dict get $rows $index]]] \
            [range_text [span $results $index vb_ab $points] %.3f] \
            [range_text [span $results $index vb_ba $points] %.3f] \
            [format %.1f [worst $results $index t_nand]] [format %.1f [worst $results $index t_nor]] \
            [range_text [span $results $index idd_fight $points] %.1f] \
            [range_text [span $results $index idd_bias $points] %.2f] \
            [format %.1f [expr {1000 * [margin $results $index]}]] $deviation $verdict]
    }
    append text [table "4 8 26 5 8 8 6 6 8 8 6 6 10" \
        {"" Candidate "Core devices (W/L um)" Sites "vb_ab (V)" "vb_ba (V)" "t_nand max (ns)" "t_nor max (ns)" \
         "fight (uA)" "bias (uA)" "Margin (mV)" "Sigma (mV)" Verdict} $table]

    # Front
    append text [title "5 Front" =]
    append text "The held candidates that no other held candidate matches or betters in width,\
        greatest fight current, greatest bias current and slowest mode change are listed below.\
        The figure after them, drawn by benches/plot_study.py from this run, shows every held\
        candidate with the front in red.\n\n"
    set table {}
    foreach index $front {
        lassign [dict get $measures $index] sites fight bias time
        lappend table [list $index [dict get $labels $index] $sites [format %.1f $fight] \
            [format %.2f $bias] [format %.1f $time]]
    }
    append text [table "10 20 15 15 15 20" {"" Candidate Sites "Fight max (uA)" "Bias max (uA)" "Slowest change (ns)"} $table]
    append text ".. image:: nornand_front.png\n\n"
    set handle [open [file join $work front.txt] w]
    puts $handle "index sites fight bias time front"
    dict for {index values} $measures {
        puts $handle "$index $values [expr {$index in $front}]"
    }
    close $handle

    # Binding points
    append text [title "6 Binding points" =]
    append text "The figures of candidate $shown at the binding points are listed below, with the\
        fight and bias currents of the first study's sizing (candidate $first) at the same\
        point in brackets.\n\n"
    set table {}
    foreach point $points {
        lassign $point corner temp
        set figures [dict get $results $point $shown]
        set old [dict get $results $point $first]
        lappend table [list $corner $temp \
            [value_text [dict get $figures vb_ab] %.3f] [value_text [dict get $figures vb_ba] %.3f] \
            [dict get $figures nor_errors] [dict get $figures nand_errors] \
            [value_text [dict get $figures t_nand] %.1f] [value_text [dict get $figures t_nor] %.1f] \
            [format %.3f [dict get $figures nand_margin]] \
            "[format %.1f [dict get $figures idd_fight]] ([format %.1f [dict get $old idd_fight]])" \
            "[format %.2f [dict get $figures idd_bias]] ([format %.2f [dict get $old idd_bias]])"]
    }
    append text [table "6 6 9 9 7 7 9 9 9 14 14" \
        {Corner "T (C)" "vb_ab (V)" "vb_ba (V)" "NOR errors" "NAND errors" "t_nand (ns)" "t_nor (ns)" \
         "NAND margin (V)" "Fight, first study (uA)" "Bias, first study (uA)"} $table]

    # Skewed corners
    append text [title "7 Skewed corners" =]
    append text "The stretch rows hold the same window at sf and fs. The switch voltages of\
        candidate $shown and of the front there are listed below, each point with its count of\
        NOR errors (at 1.80 V and 1.62 V) and NAND errors (at 1.10 V and 0.90 V). A switch\
        voltage shown as failed means that Y never crosses half the supply between 1.80 V and\
        0.80 V. With NAND errors the gate then stays a NOR throughout, and with NOR errors it\
        is a NAND even at the nominal supply.\n\n"
    set table {}
    foreach index [lsort -unique -integer [concat [list $shown] $front]] {
        foreach corner $skewed {
            set cells [list $index $corner]
            foreach temp $temps {
                set figures [dict get $results [list $corner $temp] $index]
                lappend cells "[value_text [dict get $figures vb_ab] %.3f] / [value_text [dict get $figures vb_ba] %.3f]\
                    ([dict get $figures nor_errors] NOR, [dict get $figures nand_errors] NAND)"
            }
            lappend table $cells
        }
    }
    append text [table "10 10 26 26 26" {"" Corner "-40 C vb_ab / vb_ba (V), errors" "25 C" "100 C"} $table]

    # Mismatch
    append text [title "8 Mismatch" =]
    append text "Each short-listed candidate was run as $copies copies in one deck at tt_mm and\
        25 C with seed $seed, the kit drawing the mismatch of every instance apart. Its figures\
        are listed below. Section 9 gives the sigma of the committed sizing over 300 seeds at\
        tt and 25 C, one ngspice run each, which is a second simulation of the figure that\
        this section measures with copies in one deck.\n\n"
    set table {}
    foreach index [lsort -integer [dict keys $spreads]] {
        set spread [dict get $spreads $index]
        if {[dict exists $spread failed]} {
            lappend table [list $index -- -- -- -- -- -- [dict get $spread failed]]
            continue
        }
        lappend table [list $index \
            [format %.3f [dict get $spread vb_ab mean]] [format %.1f [expr {1000 * [dict get $spread vb_ab sigma]}]] \
            [format %.3f [dict get $spread vb_ba mean]] [format %.1f [expr {1000 * [dict get $spread vb_ba sigma]}]] \
            [format %.2f [dict get $spread both_kept mean]] [format %.1f [expr {1000 * [margin $results $index]}]] \
            [expr {[accepted $results $index $spread] ? "accepted" :
                "short by [format %.1f [expr {1000 * [shortfall $results $index $spread]}]] mV"}]]
    }
    append text [table "6 12 12 12 12 10 12 20" {"" "vb_ab mean (V)" "vb_ab sigma (mV)" "vb_ba mean (V)" \
        "vb_ba sigma (mV)" "both_kept" "Margin (mV)" Verdict} $table]

    # Spread
    append text [title "9 Spread of the committed sizing" =]
    append text ".. include:: nornand_spread.rst\n\n"

    # Transfer curves
    append text [title "10 Transfer curves" =]
    append text "The figure below shows Y against the supply for A = 1, B = 0 and for\
        A = 0, B = 1 at each binding corner, drawn by benches/plot_study.py from a modes run\
        of candidate $shown alone.\n\n"
    append text ".. image:: nornand_transfer.png\n"
    return $text
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc study::main {argv} {
    variable root
    variable count
    lassign [char::arguments $argv [dict create --jobs [char::Cores] --count $count --saved {} \
        --out [file join $root doc nornand_study.rst] --work [file join $root build study] --reuse 0]] options extra
    if {[llength $extra]} {
        error "usage: study.tcl ?--jobs N? ?--count N? ?--saved {draw FILE ...}? ?--out FILE? ?--work DIR? ?--reuse 1?"
    }
    set count [dict get $options --count]
    set work [dict get $options --work]
    file mkdir $work
    set saved [file join $work state.txt]
    if {[dict get $options --reuse]} {
        set state [load $saved]
    } else {
        set state [run $work [dict get $options --jobs] [dict get $options --saved]]
        set handle [open $saved w]
        puts $handle $state
        close $handle
    }

    set handle [open [dict get $options --out] w]
    puts -nonewline $handle [report $state $work]
    close $handle
    set best [dict get $state best]
    puts "wrote [dict get $options --out]; [expr {$best eq "" ? "no candidate is accepted" :
        "candidate $best ([dict get $state labels $best]) is accepted"}]"
}

proc study::load {path} {
    if {![file readable $path]} {
        error "$path is missing; it is written by an earlier run"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "study.tcl"} {
    if {[catch {study::main $argv} message]} {
        puts stderr "study.tcl: $message"
        exit 1
    }
}
