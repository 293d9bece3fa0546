# ----------------------------------------------------------------------------
# study.tcl : sizing study of nornand2 on its schematic
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here modes.tcl]
source [file join $here response.tcl]
source [file join [file dirname $here] tcl cdl.tcl]
source [file join [file dirname $here] tcl rst.tcl]
source [file join [file dirname $here] char characterise.tcl]

namespace eval study {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable base       opshift_hd__nornand2_1
    variable corners    {tt ss ff sf fs}
    variable binding    {tt ss ff}
    variable temps      {-40 25 100}

    # Acceptance margins: the switch voltage keeps 30 mV from each end of its
    # window, against a mismatch sigma of 16 mV measured on the accepted
    # sizing, and the mode change times keep half their limit.
    variable window     {1.20 1.50}
    variable sigma      0.030
    variable limit_ns   200.0
    variable time_share 0.5

    # Mismatch check: samples of the chosen sizing, seeds from this one
    variable copies     100
    variable seed       1
}

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

# Each candidate changes some devices of the base size row: {label changes}.
# The first groups vary one knob of the plan's starting point each. The
# last group holds NM3 long, so that its subthreshold current at 0.90 V is
# small against PM4's and G settles low after a supply drop, and makes up
# the switch voltage with a wider NM2.
proc study::candidates {} {
    set found {}
    set start {
        PM0 {0.42 0.15 1} PM1 {0.42 0.15 1} NM0 {2.00 0.15 1} NM1 {2.00 0.15 1}
        NM2 {2.00 0.15 1} NM3 {2.00 0.15 1} PM4 {0.42 0.35 1}
    }
    lappend found "plan start" $start

    # PM4 length
    foreach length {0.50 1.00 2.00 8.00} {
        lappend found "PM4 L $length" [dict merge $start [list PM4 [list 0.42 $length 1]]]
    }

    # PM0 and PM1 length
    foreach length {0.25 0.50} {
        lappend found "PM0/1 L $length" [dict merge $start \
            [list PM0 [list 0.42 $length 1] PM1 [list 0.42 $length 1]]]
    }

    # N stack widths
    foreach {stack foot} {3.00 3.00 2.00 4.00 2.00 8.00} {
        lappend found "NM0/1 W $stack, NM2 W $foot" [dict merge $start \
            [list NM0 [list $stack 0.15 1] NM1 [list $stack 0.15 1] NM2 [list $foot 0.15 1]]]
    }

    # NM2 against NM3
    foreach {foot drop} {4.00 1.00 4.00 4.00 2.00 0.42} {
        lappend found "NM2 W $foot, NM3 W $drop" [dict merge $start \
            [list NM2 [list $foot 0.15 1] NM3 [list $drop 0.15 1]]]
    }

    # Long NM3, strong PM4
    set long [dict merge $start {PM4 {0.84 0.35 1}}]
    foreach {pull foot drop length} {
        0.25 10.00  8.00 1.00
        0.25 11.00  8.00 1.00
        0.30  8.00  8.00 1.00
        0.25 10.00 10.00 1.25
        0.35 10.00  8.00 2.00
        0.35  6.00 16.00 2.00
        0.25  8.00 16.00 2.00
        0.25  8.00 32.00 4.00
    } {
        lappend found "PM0/1 L $pull, NM2 W $foot, NM3 $drop/$length" [dict merge $long \
            [list PM0 [list 0.42 $pull 1] PM1 [list 0.42 $pull 1] NM2 [list $foot 0.15 1] \
                 NM3 [list $drop $length 1]]]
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
    set inverter "*\n.subckt {cell} A VGND VNB VPB VPWR Y\nXMP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={MP5.w} l={MP5.l} m={MP5.nf}\nXMN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={MN5.w} l={MN5.l} m={MN5.nf}\n.ends {cell}\n"
    set parts {}
    foreach row $rows {
        lappend parts [cdl::render $row $text cells/nornand2/nornand2.spice]
        set name [string map {study_ study_inverter_} [dict get $row name]]
        lappend parts [cdl::render [dict set row name $name] $inverter study.tcl]
    }
    return [join $parts \n]
}

# A bench deck with its two cells replaced by COUNT instances of the named
# subcircuits (study_1 ... or one name for every copy).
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

proc study::header {corner temp cells} {
    global env
    return "* nornand2 sizing study at $corner, $temp C\n.lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" $corner\n.temp $temp\n.param vdd=1.8\n.include \"$cells\"\n"
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Writes and runs the modes and response decks of every corner and
# temperature for ROWS; returns point -> bench -> folder.
proc study::simulate {rows work jobs} {
    variable corners
    variable temps
    file mkdir $work
    set cells [file join $work cells.spice]
    set handle [open $cells w]
    puts $handle [netlist $rows]
    close $handle

    set names [lmap row $rows {dict get $row name}]
    set modes [inverters [expand modes $names] [llength $names]]
    set response [expand response $names]
    set folders {}
    set points {}
    foreach corner $corners {
        foreach temp $temps {
            set header [header $corner $temp $cells]
            foreach {bench body} [list modes $modes response $response] {
                set folder [file join $work ${corner}_$temp $bench]
                char::prepare $folder "$header$body"
                dict set points [list $corner $temp] $bench $folder
                lappend folders $folder
            }
        }
    }
    char::pool $folders $jobs
    return $points
}

# Figures of every candidate at one point: index -> figure -> value.
proc study::figures {folders count} {
    set modes::drives [range $count]
    set response::drives [range $count]
    set all [dict merge [modes::figures [dict get $folders modes]] \
        [response::figures [dict get $folders response]]]

    # NAND margin: the first inverter's threshold less X with A = B = 1
    set folder [dict get $folders modes]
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
                error "study_$k: its first inverter does not switch at $supply V"
            }
            lappend margins [expr {$threshold - [waveform::at $held v(x$k.x) $supply]}]
        }
        dict set found $k nand_margin [tcl::mathfunc::min {*}$margins]
    }
    return $found
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

# Distance by which each binding row misses at the binding points (0 where
# it holds), and the margins of the acceptance test, for one candidate.
proc study::judge {results index} {
    variable binding
    variable temps
    variable window
    variable sigma
    variable limit_ns
    variable time_share
    lassign $window low high
    set misses [dict create switch 0.0 nor_truth 0 nand_truth 0 response 0.0 recovery 0.0]
    set accepted 1
    foreach corner $binding {
        foreach temp $temps {
            set figures [dict get $results [list $corner $temp] $index]
            foreach figure {vb_ab vb_ba} {
                set value [dict get $figures $figure]
                if {$value eq "failed"} {
                    dict set misses switch Inf
                    set accepted 0
                    continue
                }
                set outside [expr {max($low - $value, $value - $high, 0.0)}]
                dict set misses switch [expr {max([dict get $misses switch], $outside)}]
                if {$value < $low + $sigma || $value > $high - $sigma} {
                    set accepted 0
                }
            }
            foreach {row figure} {nor_truth nor_errors nand_truth nand_errors} {
                set count [dict get $figures $figure]
                dict set misses $row [expr {max([dict get $misses $row], $count)}]
                if {$count > 0} {
                    set accepted 0
                }
            }
            foreach {row figure} {response t_nand recovery t_nor} {
                set value [dict get $figures $figure]
                set value [expr {$value eq "failed" ? Inf : $value}]
                dict set misses $row [expr {max([dict get $misses $row], $value - $limit_ns, 0.0)}]
                if {$value > $time_share * $limit_ns} {
                    set accepted 0
                }
            }
            if {[dict get $figures nand_margin] <= 0} {
                set accepted 0
            }
        }
    }
    return [dict create misses $misses accepted $accepted]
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

# Width estimate: every device is split into fingers no taller than its
# strip and placed on the contacted pitch, with one diffusion break for each
# of the five groups (NAND pull-up, NOR pull-down, bias branch, two
# inverters) and 0.9 um for the separate lvtn region of PM4.
proc study::sites {row} {
    set strip {n 0.65 p 1.00}
    set width {n 0.0 p 0.9}
    dict for {device size} [dict get $row devices] {
        lassign $size w l nf
        set kind [expr {[string index $device 0] eq "N" || [string match MN* $device] ? "n" : "p"}]
        set fingers [expr {$nf * int(ceil($w / [dict get $strip $kind] - 1e-9))}]
        dict set width $kind [expr {[dict get $width $kind] + $fingers * (0.27 + $l)}]
    }
    set widest [expr {max([dict get $width n], [dict get $width p]) + 5 * 0.55 + 0.3}]
    return [expr {int(ceil($widest / 0.46 - 1e-9))}]
}

# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

# Switch voltages and mode yield of ROW over COPIES mismatch samples at
# tt_mm and 25 C, one ngspice run for each seed.
proc study::mismatch {row work jobs} {
    global env
    variable copies
    variable seed
    file mkdir $work
    set cells [file join $work mismatch.spice]
    set handle [open $cells w]
    puts $handle [netlist [list $row]]
    close $handle
    set name [dict get $row name]
    set deck [expand modes [list $name]]
    set folders {}
    for {set sample 0} {$sample < $copies} {incr sample} {
        set folder [file join $work mismatch [expr {$seed + $sample}]]
        set header "* nornand2 mismatch sample [expr {$seed + $sample}] at tt, 25 C\n.lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt_mm\n.option seed=[expr {$seed + $sample}]\n.temp 25\n.param vdd=1.8\n.include \"$cells\"\n"
        char::prepare $folder "$header$deck"
        lappend folders $folder
    }
    char::pool $folders $jobs

    set modes::drives {1}
    set samples {}
    foreach folder $folders {
        lappend samples [modes::figures $folder]
    }
    set found {}
    foreach figure {vb_ab vb_ba both_kept} {
        set values [lmap figures $samples {dict get $figures ${figure}_1}]
        if {"failed" in $values} {
            error "$name: a mismatch sample has no $figure"
        }
        dict set found $figure [moments $values]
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

# Least distance of the switch voltages from the ends of their window.
proc study::margin {results index} {
    variable binding
    variable temps
    variable window
    lassign $window low high
    set least Inf
    foreach corner $binding {
        foreach temp $temps {
            foreach figure {vb_ab vb_ba} {
                set value [dict get $results [list $corner $temp] $index $figure]
                if {$value eq "failed"} {
                    return -Inf
                }
                set least [expr {min($least, $value - $low, $high - $value)}]
            }
        }
    }
    return $least
}

# Candidates in order of merit: accepted ones by their estimated width and
# then their switch margin, the rest by rows missed, switch margin and time
# over the limit.
proc study::ranked {results judgements rows} {
    set keys {}
    dict for {index judgement} $judgements {
        set misses [dict get $judgement misses]
        set missed 0
        dict for {row distance} $misses {
            incr missed [expr {$distance > 0}]
        }
        set late [expr {max([dict get $misses response], [dict get $misses recovery])}]
        set accepted [dict get $judgement accepted]
        set width [expr {$accepted ? [sites [lindex $rows [expr {$index - 1}]]] : 0}]
        lappend keys [list $index [expr {!$accepted}] $missed $width \
            [expr {-[margin $results $index]}] $late]
    }
    set keys [lsort -real -index 5 $keys]
    set keys [lsort -real -index 4 $keys]
    set keys [lsort -integer -index 3 $keys]
    set keys [lsort -integer -index 2 $keys]
    set keys [lsort -integer -index 1 $keys]
    return [lmap key $keys {lindex $key 0}]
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

proc study::report {list rows results judgements order mismatch} {
    variable corners
    variable binding
    variable temps
    variable window
    variable sigma
    variable copies
    variable time_share
    variable limit_ns
    set best [lindex $order 0]
    set accepted [dict get $judgements $best accepted]
    set points [lmap point [dict keys $results] {
        if {[lindex $point 0] ni $binding} continue
        set point
    }]

    set text ".. nornand_study.rst : written by benches/study.tcl (make study)\n\n"
    append text [string repeat = 32] "\n" "nornand2 sizing study\n" [string repeat = 32] "\n\n"
    append text "The polymorphic gate is sized on its schematic with the kit's models,\
        over tt, ss, ff, sf and fs at -40 C, 25 C and 100 C. Every candidate runs the two\
        specification benches (benches/modes.sp and benches/response.sp) with their own\
        post-processing, all candidates of a corner and temperature in one ngspice run.\
        Every figure below comes from ``make study`` (benches/study.tcl).\n\n"

    # Acceptance
    append text [title "1 Acceptance" =]
    append text "A candidate is accepted when every binding row holds at the nine binding points\
        (tt, ss and ff at each temperature) with margin for mismatch: both switch voltages\
        at least [format %.0f [expr {$sigma * 1000}]] mV inside\
        [lindex $window 0] V to [lindex $window 1] V, no NOR or NAND error, response and\
        recovery within [format %.0f [expr {$time_share * $limit_ns}]] ns (half the limit),\
        and a positive NAND margin at A = B = 1 (the first inverter's threshold less the level\
        of X, at 1.10 V and 0.90 V). The 30 mV margin is about two mismatch sigmas of\
        the accepted sizing (section 6).\n\n"
    if {$accepted} {
        append text "Candidate [lindex [lindex $list [expr {$best - 1}]] 0] ([dict get [lindex $rows [expr {$best - 1}]] name])\
            is accepted. It is the size row of opshift_hd__nornand2_1 in cells/sizes.tcl.\n\n"
    } else {
        append text "No candidate meets every binding row. The three best attempts are\
            listed in section 4, and the rows they miss stand in signoff/pending with the\
            measured distance.\n\n"
    }

    # Sizing
    append text [title "2 Sizing" =]
    append text "The devices of the [expr {$accepted ? "accepted sizing" : "best attempt"}] are listed below.\n\n"
    set table {}
    dict for {device size} [dict get [lindex $rows [expr {$best - 1}]] devices] {
        lassign $size w l nf
        lappend table [list $device $w $l $nf]
    }
    append text [table "25 25 25 25" {Device "W (um)" "L (um)" Fingers} $table]

    # Candidates
    append text [title "3 Candidates" =]
    append text "The candidates tried are listed below, with their figures over the nine\
        binding points. Currents are at 1.80 V. The width is an estimate in sites.\n\n"
    set table {}
    foreach index $order {
        set label [lindex [lindex $list [expr {$index - 1}]] 0]
        set misses [dict get $judgements $index misses]
        set missed [lmap row [dict keys $misses] {
            if {[dict get $misses $row] == 0} continue
            set row
        }]
        set verdict [expr {[dict get $judgements $index accepted] ? "accepted" :
            ([llength $missed] ? "misses [join $missed {, }]" : "short of margin")}]
        lappend table [list $index $label \
            [range_text [span $results $index vb_ab $points] %.3f] \
            [range_text [span $results $index vb_ba $points] %.3f] \
            [range_text [span $results $index t_nand $points] %.1f] \
            [range_text [span $results $index t_nor $points] %.1f] \
            [range_text [span $results $index idd_fight $points] %.1f] \
            [range_text [span $results $index idd_bias $points] %.2f] \
            [range_text [span $results $index nand_margin $points] %.3f] \
            [sites [lindex $rows [expr {$index - 1}]]] $verdict]
    }
    append text [table "4 14 9 9 8 8 8 8 8 5 19" \
        {"" Candidate "vb_ab (V)" "vb_ba (V)" "t_nand (ns)" "t_nor (ns)" "fight (uA)" "bias (uA)" "NAND margin (V)" Sites Verdict} $table]

    # Best attempts at each point
    append text [title "4 Binding points" =]
    set shown [expr {$accepted ? [list $best] : [lrange $order 0 2]}]
    foreach index $shown {
        set label [lindex [lindex $list [expr {$index - 1}]] 0]
        append text "The figures of candidate $index ($label) at the binding points are listed below.\n\n"
        set table {}
        foreach corner $binding {
            foreach temp $temps {
                set figures [dict get $results [list $corner $temp] $index]
                lappend table [list $corner $temp \
                    [value_text [dict get $figures vb_ab] %.3f] [value_text [dict get $figures vb_ba] %.3f] \
                    [dict get $figures nor_errors] [dict get $figures nand_errors] \
                    [value_text [dict get $figures t_nand] %.1f] [value_text [dict get $figures t_nor] %.1f] \
                    [value_text [dict get $figures idd_fight] %.1f] [value_text [dict get $figures idd_bias] %.2f]]
            }
        }
        append text [table "8 8 10 10 8 8 10 10 10 10" \
            {Corner "T (C)" "vb_ab (V)" "vb_ba (V)" "NOR errors" "NAND errors" "t_nand (ns)" "t_nor (ns)" "fight (uA)" "bias (uA)"} $table]
    }

    # Skewed corners
    append text [title "5 Skewed corners" =]
    append text "The stretch rows hold the same window at sf and fs. The figures of candidate\
        $best there are listed below, with the distance by which the switch voltage leaves\
        [lindex $window 0] V to [lindex $window 1] V.\n\n"
    set table {}
    foreach corner {sf fs} {
        foreach temp $temps {
            set figures [dict get $results [list $corner $temp] $best]
            set distance ""
            foreach figure {vb_ab vb_ba} {
                set value [dict get $figures $figure]
                if {$value eq "failed"} {
                    set distance "no switch"
                } elseif {$distance ne "no switch"} {
                    set outside [expr {max([lindex $window 0] - $value, $value - [lindex $window 1], 0.0)}]
                    set distance [format %.3f [expr {max($outside, $distance eq "" ? 0.0 : $distance)}]]
                }
            }
            lappend table [list $corner $temp [value_text [dict get $figures vb_ab] %.3f] \
                [value_text [dict get $figures vb_ba] %.3f] [dict get $figures nor_errors] \
                [dict get $figures nand_errors] $distance]
        }
    }
    append text [table "10 10 14 14 14 14 24" \
        {Corner "T (C)" "vb_ab (V)" "vb_ba (V)" "NOR errors" "NAND errors" "Outside window (V)"} $table]

    # Mismatch
    append text [title "6 Mismatch" =]
    append text "Candidate $best was run for $copies mismatch samples at tt and 25 C with\
        the kit's mismatch models, seeds 1 to $copies. The spread rows need the\
        mean plus and minus three sigma inside the window, and the yield row a mean of at\
        least 0.99 for both_kept.\n\n"
    set table {}
    foreach figure {vb_ab vb_ba} {
        set mean [dict get $mismatch $figure mean]
        set deviation [dict get $mismatch $figure sigma]
        lappend table [list $figure [format %.3f $mean] [format %.1f [expr {$deviation * 1000}]] \
            "[format %.3f [expr {$mean - 3 * $deviation}]] to [format %.3f [expr {$mean + 3 * $deviation}]]"]
    }
    lappend table [list both_kept [format %.2f [dict get $mismatch both_kept mean]] -- --]
    append text [table "25 25 25 25" {Figure Mean "Sigma (mV)" "Mean +- 3 sigma (V)"} $table]

    # Transfer curves
    append text [title "7 Transfer curves" =]
    append text "The figure below shows Y against the supply for A = 1, B = 0 and for\
        A = 0, B = 1 at each binding corner, drawn by benches/plot_study.py from the study's\
        modes runs of candidate $best.\n\n"
    append text ".. image:: nornand_transfer.png\n"
    return $text
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Supply, Y with A = 1, B = 0 and Y with A = 0, B = 1 of one candidate at
# each binding point, for benches/plot_study.py.
proc study::transfer {points index out} {
    variable binding
    file mkdir $out
    dict for {point folders} $points {
        lassign $point corner temp
        if {$corner ni $binding} {
            continue
        }
        set folder [dict get $folders modes]
        set ab [waveform::load [file join $folder modes_10.txt]]
        set ba [waveform::load [file join $folder modes_01.txt]]
        set lines [list "supply y_ab y_ba"]
        foreach supply [waveform::column $ab v(sup)] high [waveform::column $ab v(y$index)] \
                low [waveform::column $ba v(y$index)] {
            lappend lines "$supply $high $low"
        }
        set handle [open [file join $out ${corner}_$temp.txt] w]
        puts $handle [join $lines \n]
        close $handle
    }
}

proc study::main {argv} {
    variable root
    lassign [char::arguments $argv [dict create --jobs [char::Cores] \
        --out [file join $root doc nornand_study.rst] --work [file join $root build study]]] options extra
    if {[llength $extra]} {
        error "usage: study.tcl ?--jobs N? ?--out FILE? ?--work DIR?"
    }
    set work [dict get $options --work]
    set list [candidates]
    set rows {}
    set index 0
    foreach {label changes} $list {
        lappend rows [row [incr index] $changes]
    }
    set list [lmap {label changes} $list {list $label $changes}]

    set points [simulate $rows $work [dict get $options --jobs]]
    set results {}
    dict for {point folders} $points {
        dict set results $point [figures $folders [llength $rows]]
    }
    set judgements {}
    foreach index [range [llength $rows]] {
        dict set judgements $index [judge $results $index]
    }
    set order [ranked $results $judgements $rows]
    set best [lindex $order 0]
    set mismatch [mismatch [lindex $rows [expr {$best - 1}]] $work [dict get $options --jobs]]
    transfer $points $best [file join $work transfer]

    set handle [open [dict get $options --out] w]
    puts -nonewline $handle [report $list $rows $results $judgements $order $mismatch]
    close $handle
    puts "wrote [dict get $options --out]; candidate $best ([lindex [lindex $list [expr {$best - 1}]] 0]) is\
        [expr {[dict get $judgements $best accepted] ? "accepted" : "the best attempt"}]"
}

if {[info exists argv0] && [file tail $argv0] eq "study.tcl"} {
    if {[catch {study::main $argv} message]} {
        puts stderr "study.tcl: $message"
        exit 1
    }
}
