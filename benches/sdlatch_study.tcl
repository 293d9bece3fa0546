# ----------------------------------------------------------------------------
# sdlatch_study.tcl : sizing study of the self-destroying latch
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl rst.tcl]
source [file join [file dirname $here] tcl cdl.tcl]
source [file join [file dirname $here] tcl fingers.tcl]
source [file join $here sdlatch.tcl]

namespace eval latchstudy {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable config   signoff/sdlatch.toml
    variable cell     opshift_hd__sdlxtn_1
    variable out      build/sdlatch_study
    variable samples  300
    variable corners  {tt ss ff}
    variable temps    {-40 25 100}
    variable destroyPoints {{tt 25} {ss -40} {ff -40}}
    variable storePoint    {ss -40 1.62}
    variable glitchPoint   {ss -40}

    # Candidates: a name and its changes to the size row's netlist
    #   shared  the set and reset gates take G from the always-off stage's
    #           NM3, CG and PM4 and have none of their own
    #   svt     the buffers of the three polymorphic gates have pfet_01v8
    #           pull-ups (MP5, MP6) in place of pfet_01v8_hvt
    variable candidates {
        separate    {}
        shared      {shared}
        separate_svt {svt}
        shared_svt  {shared svt}
    }
    variable gates {AO GS GR}

    # With --resume a run whose folder already holds results is not run
    # again.
    variable resume 0
}

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

# CDL of the size row with the candidate's changes
proc latchstudy::netlist {changes} {
    variable cell
    variable gates
    set text [cdl::netlist $cell]
    set lines {}
    foreach line [split $text \n] {
        if {"shared" in $changes} {
            if {[regexp {^X(GS|GR)_(NM3|CG|PM4) } $line]} {
                continue
            }
            regsub -all {\m(GS|GR)_G\M} $line AO_G line
        }
        if {"svt" in $changes && [regexp {^X(AO|GS|GR)_MP[56] } $line]} {
            regsub {sky130_fd_pr__pfet_01v8_hvt } $line {sky130_fd_pr__pfet_01v8 } line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Width in sites by the finger model: each polymorphic gate in the apart
# floorplan of tcl/fingers.tcl, with no NM3 or PM4 where it shares G, and
# the storage pair and the three inverters as two-input columns. CG is not
# in the model.
proc latchstudy::sites {changes} {
    variable cell
    variable gates
    set row [sizes::cell $cell]
    set devices [dict get $row devices]
    set width 0.0
    foreach gate $gates {
        set own [dict create]
        dict for {name size} $devices {
            if {[string match ${gate}_* $name]} {
                dict set own [string range $name [string length $gate]+1 end] $size
            }
        }
        dict set own PM4 [list {*}[lrange [dict get $own PM4] 0 2] pfet_01v8_lvt]
        set middle [expr {"shared" in $changes && $gate ne "AO" ? {n {{NM2}} p {}} : {n {{NM2} {NM3}} p {{PM4}}}}]
        set width [expr {$width + [fingers::columns $own [list \
            {n {{NM0 NM1}} p {{PM0 PM1}}} $middle {n {{MN5 MN6}} p {{MP5 MP6}}}]]}]
    }
    foreach part {SQ SB} {
        set pair [dict create]
        foreach device {MN0 MN1 MP0 MP1} {
            dict set pair $device [dict get $devices ${part}_$device]
        }
        set width [expr {$width + [fingers::two_input $pair]}]
    }
    foreach part {IG ID IQ} {
        set width [expr {$width + [fingers::two_input [dict create MN [dict get $devices ${part}_MN] \
            MP [dict get $devices ${part}_MP]]]}]
    }
    return [fingers::sites $width]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc latchstudy::sim {bench folder cdl arguments} {
    variable root
    variable config
    variable resume
    if {$resume && [llength [glob -nocomplain [file join $root $folder spec $bench * post.log]]]} {
        return ""
    }
    set saved [pwd]
    cd $root
    set failed [catch {exec signoff sim $config $bench --schematic -D cdl=$cdl --out $folder \
        {*}$arguments 2>@1} output options]
    cd $saved
    set code [expr {$failed ? [lindex [dict get $options -errorcode] end] : 0}]
    if {$code ni {0 1} || ![regexp -line {^Not a sign-off\.} $output]} {
        error "signoff sim $bench $arguments failed: [string range $output end-400 end]"
    }
    return $output
}

# Figures of the run folders of a bench, the mismatch samples or the
# nominal runs: folder name -> figures. A post log with a line that is
# neither a figure nor a note of the post fails.
proc latchstudy::collect {folder bench {sampled 0}} {
    set runs [lmap run [glob -nocomplain -type d [file join $folder spec $bench *]] {
        expr {[string match *_sample_* [file tail $run]] == $sampled ? $run : [continue]}
    }]
    if {![llength $runs]} {
        error "no $bench runs under $folder"
    }
    set found [dict create]
    foreach run $runs {
        set figures [waveform::figures [file join $run post.log] sdlatch.tcl]
        dict set found [file tail $run] $figures
    }
    return $found
}

# Count, failures and greatest of a figure over runs, with the count of
# runs where a 0/1 figure is 1
proc latchstudy::summary {runs figure} {
    set count 0
    set failed 0
    set greatest ""
    set ones 0
    dict for {name figures} $runs {
        if {![dict exists $figures $figure]} {
            error "$name has no $figure"
        }
        incr count
        set value [dict get $figures $figure]
        if {$value eq "failed"} {
            incr failed
            continue
        }
        if {$value == 1} {
            incr ones
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    return [dict create count $count failed $failed greatest $greatest ones $ones]
}

# Every run of one candidate; gives its figures as a dict.
proc latchstudy::candidate {name changes} {
    variable root
    variable out
    variable cell
    variable corners
    variable temps
    variable samples
    variable destroyPoints
    variable storePoint
    variable glitchPoint
    set folder [file join $out $name]
    file mkdir [file join $root $folder cdl]
    set handle [open [file join $root $folder cdl $cell.cdl] w]
    puts $handle [netlist $changes]
    close $handle
    set cdl $folder/cdl

    set found [dict create sites [sites $changes]]
    set nominalDestroy [dict create]
    set nominalStore [dict create]
    foreach corner $corners {
        puts "latch study: $name, nominal at $corner"
        sim destroy $folder/destroy_$corner $cdl [list --samples 0 --corner $corner --at temp=[join $temps ,]]
        sim store $folder/store_$corner $cdl [list --samples 0 --corner $corner --at temp=[join $temps ,] \
            --at vdd=1.8,1.62]
        set nominalDestroy [dict merge $nominalDestroy [collect [file join $root $folder destroy_$corner] destroy]]
        set nominalStore [dict merge $nominalStore [collect [file join $root $folder store_$corner] store]]
    }
    dict set found nominal destroy [summary $nominalDestroy destroy_misses]
    dict set found nominal response [summary $nominalDestroy t_destroy]
    dict set found nominal current [summary $nominalDestroy idd_static_1]
    dict set found nominal store [summary $nominalStore store_errors]

    foreach point $destroyPoints {
        lassign $point corner temp
        puts "latch study: $name, $samples samples of destroy at $corner, $temp C"
        set target $folder/yield_${corner}_$temp
        sim destroy $target $cdl [list --samples $samples --corner $corner --at temp=$temp]
        set runs [collect [file join $root $target] destroy 1]
        dict set found yield $point [summary $runs destroyed]
        dict set found response $point [summary $runs t_destroy]
    }
    lassign $storePoint corner temp vdd
    puts "latch study: $name, $samples samples of store at $corner, $temp C, $vdd V"
    set target $folder/store_yield
    sim store $target $cdl [list --samples $samples --corner $corner --at temp=$temp --at vdd=$vdd]
    dict set found store [summary [collect [file join $root $target] store 1] kept]

    lassign $glitchPoint corner temp
    puts "latch study: $name, glitch cases at $corner, $temp C"
    set target $folder/glitch
    sim glitch $target $cdl [list --samples 0 --corner $corner --at temp=$temp \
        --at level=0.9,0.8 --at drop=1n,10n,100n,1u]
    dict set found glitch [collect [file join $root $target] glitch]
    return $found
}

# The accepted candidate: of those that met every binding row at the
# nominal points and were destroyed and stored in at least 99% of the
# samples at every point, the fewest sites, then the least static current.
proc latchstudy::accepted {results} {
    variable destroyPoints
    set best ""
    dict for {name found} $results {
        if {[dict get $found nominal destroy greatest] != 0 || [dict get $found nominal store greatest] != 0
                || [dict get $found nominal response greatest] eq ""
                || [dict get $found nominal response greatest] > 200} {
            continue
        }
        set good 1
        foreach point $destroyPoints {
            set yield [dict get $found yield $point]
            if {[dict get $yield ones] < 0.99 * [dict get $yield count]} {
                set good 0
            }
        }
        set store [dict get $found store]
        if {!$good || [dict get $store ones] < 0.99 * [dict get $store count]} {
            continue
        }
        set key [list [dict get $found sites] [dict get $found nominal current greatest]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 1 0]
                || ([lindex $key 0] == [lindex $best 1 0] && [lindex $key 1] < [lindex $best 1 1])} {
            set best [list $name $key]
        }
    }
    if {$best eq ""} {
        error "no candidate met every row"
    }
    return [lindex $best 0]
}

# Glitch cases of the accepted candidate: the nine binding points, and
# the 1 ns drops over the samples at the glitch point.
proc latchstudy::glitches {name} {
    variable root
    variable out
    variable corners
    variable temps
    variable samples
    variable glitchPoint
    set folder [file join $out $name]
    set found [dict create]
    foreach corner $corners {
        puts "latch study: $name, glitch cases at $corner"
        set target $folder/glitch_$corner
        sim glitch $target $folder/cdl [list --samples 0 --corner $corner --at temp=[join $temps ,] \
            --at level=0.9,0.8 --at drop=1n,10n,100n,1u]
        dict set found nominal $corner [collect [file join $root $target] glitch]
    }
    lassign $glitchPoint corner temp
    puts "latch study: $name, $samples samples of the 1 ns drops at $corner, $temp C"
    set target $folder/glitch_samples
    sim glitch $target $folder/cdl [list --samples $samples --corner $corner --at temp=$temp \
        --at level=0.9,0.8 --at drop=1n]
    dict set found samples [collect [file join $root $target] glitch 1]
    return $found
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc latchstudy::fraction {summary} {
    return "[dict get $summary ones] of [dict get $summary count]"
}

proc latchstudy::shown {value} {
    if {$value eq ""} {
        return none
    }
    return [format %.1f $value]
}

proc latchstudy::glitchTables {name found} {
    variable corners
    variable temps
    variable samples
    variable glitchPoint
    set text "[rst::title "Glitch cases of $name" -]\n"
    append text "Time from the start of the drop to the last of the four latches destroyed (ns) at\
        the binding points, nominal schematic, and the kit dlxtn_1's D to Q time at the held\
        supply. None marks a case not settled within the 2 us hold.\n\n"
    set rows {}
    foreach corner $corners {
        set runs [dict get $found nominal $corner]
        foreach temp $temps {
            foreach level {0.9 0.8} {
                set cells [list "$corner, $temp C" [format %.2f $level]]
                foreach drop {1n 10n 100n 1u} {
                    set figures [dict get $runs ${corner}_drop_${drop}_level_${level}_temp_$temp.0]
                    lappend cells [shownFigure [dict get $figures t_destroy]]
                }
                lappend cells [shownFigure [dict get [dict get $runs ${corner}_drop_1n_level_${level}_temp_$temp.0] t_kit_d_q]]
                lappend rows $cells
            }
        }
    }
    append text [rst::table "12 8 11 11 11 11 14" {Point "Level (V)" "1 ns" "10 ns" "100 ns" "1 us" \
        "dlxtn_1 D to Q"} $rows]\n
    lassign $glitchPoint corner temp
    append text "Over $samples samples at $corner, $temp C after a 1 ns drop: the samples whose four\
        latches were destroyed within the hold, the greatest time, and the kit latch's range and\
        the samples in which it did not settle.\n\n"
    set rows {}
    foreach level {0.9 0.8} {
        set mine [dict filter [dict get $found samples] key *_level_${level}_*]
        set destroyed [summary $mine t_destroy]
        set kit [summary $mine t_kit_d_q]
        set least ""
        dict for {key figures} $mine {
            set value [dict get $figures t_kit_d_q]
            if {$value ne "failed" && ($least eq "" || $value < $least)} {
                set least $value
            }
        }
        lappend rows [list [format %.2f $level] \
            "[expr {[dict get $destroyed count] - [dict get $destroyed failed]}] of [dict get $destroyed count]" \
            [shown [dict get $destroyed greatest]] "[shown $least] to [shown [dict get $kit greatest]]" \
            [dict get $kit failed]]
    }
    append text [rst::table "12 18 18 22 16" {"Level (V)" "Destroyed" "Greatest (ns)" "dlxtn_1 (ns)" \
        "dlxtn_1 unsettled"} $rows]
    return $text
}

proc latchstudy::shownFigure {value} {
    if {$value eq "failed"} {
        return none
    }
    return [format %.1f $value]
}

proc latchstudy::report {commit results accepted glitches} {
    variable samples
    variable destroyPoints
    variable candidates
    set text ".. sdlatch_study_tables.rst : written by benches/sdlatch_study.tcl (make sdlatch_study)\n\n"
    append text "Runs of make sdlatch_study on commit $commit, on the schematic netlists of the\
        candidates.\n\n"

    append text "[rst::title {Rows at the binding points} -]\n"
    append text "Destroy misses and store errors summed over the nine binding points (store at\
        1.80 V and 1.62 V), the greatest destruction time and the greatest static current\
        holding 1.\n\n"
    set rows {}
    dict for {name found} $results {
        lappend rows [list $name [dict get $found sites] \
            [dict get $found nominal destroy greatest] [shown [dict get $found nominal response greatest]] \
            [dict get $found nominal store greatest] [shown [dict get $found nominal current greatest]]]
    }
    append text [rst::table "18 10 12 14 12 14" {Candidate "Sites (model)" "Destroy misses (worst)" \
        "t_destroy (ns)" "Store errors (worst)" "Static current (uA)"} $rows]\n

    append text "[rst::title "$samples mismatch samples" -]\n"
    append text "Latches destroyed in all four states of a sample, the greatest destruction time\
        over the samples, and the samples that kept both values at ss, -40 C and 1.62 V.\n\n"
    set rows {}
    dict for {name found} $results {
        set cells [list $name]
        foreach point $destroyPoints {
            lappend cells "[fraction [dict get $found yield $point]],\
                [shown [dict get $found response $point greatest]] ns"
        }
        lappend cells [fraction [dict get $found store]]
        lappend rows $cells
    }
    append text [rst::table "18 20 20 20 16" {Candidate "Destroyed, tt 25 C" "Destroyed, ss -40 C" \
        "Destroyed, ff -40 C" "Stored, ss -40 C"} $rows]\n

    append text "[rst::title {Glitch cases at ss, -40 C} -]\n"
    append text "Time from the start of the drop to the last of the four latches destroyed (ns),\
        and the kit dlxtn_1's D to Q time at the held supply, nominal schematic. None marks a case\
        not settled within the 2 us hold.\n\n"
    set rows {}
    dict for {name found} $results {
        foreach level {0.9 0.8} {
            set cells [list $name [format %.2f $level]]
            foreach drop {1n 10n 100n 1u} {
                set figures [dict get [dict get $found glitch] ss_drop_${drop}_level_${level}_temp_-40.0]
                set value [dict get $figures t_destroy]
                lappend cells [expr {$value eq "failed" ? "none" : [format %.1f $value]}]
            }
            set kit [dict get [dict get [dict get $found glitch] ss_drop_1n_level_${level}_temp_-40.0] t_kit_d_q]
            lappend cells [expr {$kit eq "failed" ? "none" : [format %.1f $kit]}]
            lappend rows $cells
        }
    }
    append text [rst::table "18 8 11 11 11 11 14" {Candidate "Level (V)" "1 ns" "10 ns" "100 ns" "1 us" \
        "dlxtn_1 D to Q"} $rows]\n
    append text "The accepted candidate is $accepted.\n\n"
    append text [glitchTables $accepted $glitches]
    return $text
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc latchstudy::main {target} {
    variable root
    variable out
    variable resume
    variable candidates
    set commit [string trim [exec git -C $root describe --always --dirty]]

    # The first commit whose runs are read stands in commit.txt; a resumed
    # run keeps it and names its own beside it.
    set stamp [file join $root $out commit.txt]
    if {$resume && [file readable $stamp]} {
        set handle [open $stamp]
        set first [string trim [read $handle]]
        close $handle
        if {$first ne $commit} {
            set commit "$first, resumed on $commit"
        }
    } else {
        file mkdir [file dirname $stamp]
        set handle [open $stamp w]
        puts $handle $commit
        close $handle
    }
    set results [dict create]
    foreach {name changes} $candidates {
        dict set results $name [candidate $name $changes]
    }
    set accepted [accepted $results]
    set glitches [glitches $accepted]
    set text [report $commit $results $accepted $glitches]
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $target"
}

if {[info exists argv0] && [file tail $argv0] eq "sdlatch_study.tcl"} {
    set latchstudy::resume [expr {[lindex $argv 0] eq "--resume"}]
    if {[catch {latchstudy::main [lindex $argv end]} message]} {
        puts stderr "sdlatch_study.tcl: $message"
        exit 1
    }
}
