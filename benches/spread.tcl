# ----------------------------------------------------------------------------
# spread.tcl : 300-sample mismatch runs of the drawn nornand2 cells
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl rst.tcl]

namespace eval spread {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable config   signoff/nornand.toml
    variable samples  300
    variable binding  {tt ss ff}
    variable drives   {1 2}
    # the binding corners at 25 C and the points of the specification's
    # spread rows
    variable fixed    {{tt 25} {ss 25} {ff 25} {ss 100} {ff -40} {ss -40}}
    # the response bench runs where the cold response rows stand
    variable cold     {ss -40}
    variable limit_ns 200.0
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

# Figures of one "modes CORNER temp=T: name=value, ..." line as a dict.
proc spread::figures {text} {
    set found {}
    foreach item [split $text ,] {
        if {![regexp {^\s*(\w+)=(\S.*?)\s*$} $item -> name value]} {
            error "unreadable figure '[string trim $item]'"
        }
        dict set found $name $value
    }
    return $found
}

# Nominal switch voltages of drive 1 at the binding points of a
# "signoff sim" output: {corner temp} -> {vb_ab vb_ba}.
proc spread::nominal {output} {
    variable binding
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^modes (\w+) temp=(-?[0-9.]+): (.*)$} $line -> corner temp text]
                || $corner ni $binding} {
            continue
        }
        set figures [figures $text]
        set pair {}
        foreach name {vb_ab_1 vb_ba_1} {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                error "no $name at $corner, $temp C"
            }
            lappend pair [dict get $figures $name]
        }
        dict set found [list $corner [expr {round($temp)}]] $pair
    }
    if {[dict size $found] != 9} {
        error "the output holds [dict size $found] binding points, not 9"
    }
    return $found
}

# Points with the highest and the lowest switch voltage of either state.
proc spread::extremes {nominal} {
    set high {}
    set low {}
    dict for {point pair} $nominal {
        foreach value $pair {
            if {$high eq "" || $value > [lindex $high 1]} {
                set high [list $point $value]
            }
            if {$low eq "" || $value < [lindex $low 1]} {
                set low [list $point $value]
            }
        }
    }
    return [list [lindex $high 0] [lindex $low 0]]
}

# Sigmas and mean -+ 3 sigma of the switch voltages and samples that kept
# both modes, for each drive, from the output of one mismatch run.
proc spread::mismatch {output} {
    variable drives
    if {![regexp -line {^modes \S+ temp=\S+ mismatch: (.*)$} $output -> text]} {
        error "the output has no mismatch line"
    }
    set figures [figures $text]
    set found {}
    foreach drive $drives {
        foreach {name row} [list vb_ab_$drive spread_ab_$drive vb_ba_$drive spread_ba_$drive] {
            if {![dict exists $figures $name]
                    || ![regexp {^[0-9.]+\.\.[0-9.]+\(sigma ([0-9.eE+-]+)\)$} [dict get $figures $name] -> sigma]} {
                error "no spread of $name in the mismatch line"
            }
            if {![regexp -line "^row $row, \[^:\]*:.*3sigma of \\d+ samples; 2 values from (\[0-9.\]+) to (\[0-9.\]+)" \
                    $output -> low high]} {
                error "no $row row"
            }
            dict set found $drive $name [list $low $high $sigma]
        }
        if {![dict exists $figures nand_floor_$drive]
                || ![regexp {^(?:[0-9.]+\.\.)?([0-9.]+)(?:\(sigma [0-9.eE+-]+\))?$} [dict get $figures nand_floor_$drive] -> floor]} {
            error "no NAND floor of drive $drive in the mismatch line"
        }
        dict set found $drive floor $floor
        if {![regexp -line "^row mode_yield_$drive, \[^:\]*: (\[0-9.eE+-\]+) .*mean of (\\d+) samples" $output -> mean count]} {
            error "no mode_yield_$drive row"
        }
        dict set found $drive kept [expr {round($mean * $count)}]
        dict set found $drive samples $count
    }
    return $found
}

# Response figures of every sample folder (NAME_sample_K) under FOLDER,
# read from the post script's log of each run: drive -> state (ab, ba) ->
# {slow greatest samples}. A time over the limit and a sample that never
# switched are slow; the greatest is of the measured times.
proc spread::responses {folder} {
    variable drives
    variable limit_ns
    set runs [glob -nocomplain -type d [file join $folder *_sample_*]]
    if {![llength $runs]} {
        error "no sample runs under $folder"
    }
    set found {}
    foreach drive $drives {
        foreach state {ab ba} {
            dict set found $drive $state {0 "" 0}
        }
    }
    foreach run $runs {
        set log [file join $run post.log]
        if {![file readable $log]} {
            error "[file tail $run] has no post.log"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        foreach drive $drives {
            foreach {state name} [list ab t_nand_$drive ba t_nand_ba_$drive] {
                if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
                    error "[file tail $run]: no $name in post.log"
                }
                lassign [dict get $found $drive $state] slow greatest count
                if {$value eq "failed"} {
                    incr slow
                } elseif {[string is double -strict $value]} {
                    if {$value > $limit_ns} {
                        incr slow
                    }
                    if {$greatest eq "" || $value > $greatest} {
                        set greatest $value
                    }
                } else {
                    error "[file tail $run]: $name is '$value', neither a time nor failed"
                }
                dict set found $drive $state [list $slow $greatest [incr count]]
            }
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Output of one signoff sim run. The command exits 1 when a row misses,
# which still counts as a finished run once it has printed its last line.
proc spread::sim {arguments {bench modes}} {
    variable root
    variable config
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim $config $bench {*}$arguments 2>@1} output options]
    cd $here
    set code [expr {$failed ? [lindex [dict get $options -errorcode] end] : 0}]
    if {$code ni {0 1} || ![regexp -line {^Not a sign-off\.} $output]} {
        error "signoff sim $arguments failed: [string range $output end-400 end]"
    }
    return $output
}

proc spread::report {high low runs response} {
    variable samples
    variable cold
    variable limit_ns
    set text ".. nornand_spread.rst : written by benches/spread.tcl (make spread)\n\n"
    append text "The drawn opshift_hd__nornand2_1 and _2 were run for $samples mismatch samples\
        on the netlists extracted from their layouts, where each drawn finger is a device of its\
        own, with ``signoff sim signoff/nornand.toml modes --samples $samples``, at tt, ss and ff\
        at 25 C, at ss 100 C, ff -40 C and ss -40 C, the points of the specification's spread\
        rows, and at the points of the highest and the\
        lowest nominal switch voltage over the binding points ([join $high {, }] C and\
        [join $low {, }] C, from the same command without samples). The results are listed\
        below. A sample keeps both modes when all four NOR vectors hold at 1.80 V and 1.62 V, all\
        four NAND vectors at 1.10 V and 0.90 V, and its NAND floor is 0.80 V or lower. The NAND\
        floor is the lowest supply down to which every NAND vector holds at every step of the\
        sweep below V_B, and 0.70 V, the end of the sweep, where none fails; the table gives\
        the highest over the samples.\n\n"
    set rows {}
    foreach {point found} $runs {
        lassign $point corner temp
        dict for {drive figures} $found {
            set cells [list "$corner, $temp C" opshift_hd__nornand2_$drive \
                "[dict get $figures kept] of [dict get $figures samples]"]
            foreach name [list vb_ab_$drive vb_ba_$drive] {
                lassign [dict get $figures $name] low high sigma
                lappend cells [format %.1f [expr {$sigma * 1000}]] "$low to $high"
            }
            lappend cells [dict get $figures floor]
            lappend rows $cells
        }
    }
    append text [rst::table "11 20 11 9 15 9 15 10" {Point Cell "Both modes kept" "vb_ab sigma (mV)" \
        "vb_ab mean -+ 3 sigma (V)" "vb_ba sigma (mV)" "vb_ba mean -+ 3 sigma (V)" "Highest NAND floor (V)"} $rows]
    append text "\n[outside $runs]\n"

    lassign $cold corner temp
    append text "\nThe response bench was run for the same number of samples at $corner, $temp C with\
        ``signoff sim signoff/nornand.toml response --samples $samples --corner $corner\
        --at temp=$temp``. Each sample holds a copy of each cell with A = 1, B = 0 and one with the\
        inputs swapped, and is timed from the start of the 10 ns supply drop to 0.90 V to Y rising\
        through 0.45 V. A sample is slow when it takes more than [format %.0f $limit_ns] ns or does not\
        switch within the 500 ns hold.\n\n"
    set rows {}
    dict for {drive states} $response {
        foreach {state label} {ab "A = 1, B = 0" ba "A = 0, B = 1"} {
            lassign [dict get $states $state] slow greatest count
            lappend rows [list opshift_hd__nornand2_$drive $label "$slow of $count" \
                [expr {$greatest eq "" ? "none" : [format %.1f $greatest]}]]
        }
    }
    append text [rst::table "22 13 12 22" {Cell Inputs "Slow samples" "Greatest measured time (ns)"} $rows]
    return $text
}

# Sentence on the points where mean -+ 3 sigma leaves 1.20 V to 1.50 V.
proc spread::outside {runs} {
    set found {}
    foreach {point results} $runs {
        set worst 0.0
        dict for {drive figures} $results {
            foreach name [list vb_ab_$drive vb_ba_$drive] {
                lassign [dict get $figures $name] low high
                set worst [expr {max($worst, 1.20 - $low, $high - 1.50)}]
            }
        }
        if {$worst > 0} {
            lappend found "[join $point {, }] C by [format %.0f [expr {$worst * 1000}]] mV"
        }
    }
    if {![llength $found]} {
        return "At every point mean -+ 3 sigma lies inside 1.20 V to 1.50 V."
    }
    return "Mean -+ 3 sigma leaves 1.20 V to 1.50 V at [join $found {, and at }]."
}

proc spread::main {out} {
    variable root
    variable samples
    variable fixed
    variable cold
    set nominal [nominal [sim {--samples 0}]]
    lassign [extremes $nominal] high low
    set runs {}
    foreach point [concat $fixed [list $high $low]] {
        if {[dict exists $runs $point]} {
            continue
        }
        lassign $point corner temp
        puts "spread: $samples samples at $corner, $temp C"
        dict set runs $point [mismatch [sim [list --samples $samples --corner $corner --at temp=$temp]]]
    }
    lassign $cold corner temp
    puts "spread: $samples samples of the response at $corner, $temp C"
    set output [sim [list --samples $samples --corner $corner --at temp=$temp] response]
    if {![regexp -line {runs in (\S+)$} $output -> folder]} {
        error "the response run names no folder"
    }
    set response [responses [file join $root $folder response]]
    dict for {drive states} $response {
        dict for {state figures} $states {
            if {[lindex $figures 2] != $samples} {
                error "the response run holds [lindex $figures 2] samples, not $samples"
            }
        }
    }
    set handle [open $out w]
    puts -nonewline $handle [report $high $low $runs $response]
    close $handle
    puts "wrote $out"
}

if {[info exists argv0] && [file tail $argv0] eq "spread.tcl"} {
    if {[catch {spread::main [lindex $argv 0]} message]} {
        puts stderr "spread.tcl: $message"
        exit 1
    }
}
