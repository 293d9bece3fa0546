# ----------------------------------------------------------------------------
# modes.tcl : modes bench figures from the four supply sweeps
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval modes {
    variable drives     {1 2}
    variable vectors    {00 01 10 11}
    variable norPoints  {1.80 1.62}
    variable nandPoints {1.10 0.90}
    variable nominal    1.80
    variable margin     0.10
    variable supply     v(sup)
    variable sweepEnd   0.70
    variable floorLimit 0.80
}

# Figures of one run folder as a dict, in print order. A figure that cannot
# be measured is "failed", and the reason goes into the list named NOTES.
proc modes::figures {folder {notesName ""}} {
    variable drives
    variable vectors
    variable norPoints
    variable nandPoints
    variable nominal
    variable supply
    variable floorLimit
    if {$notesName ne ""} {
        upvar 1 $notesName notes
    }
    set notes {}

    # Sweeps
    set waves [dict create]
    foreach vector $vectors {
        set wave [waveform::load [file join $folder modes_$vector.txt]]
        foreach drive $drives {
            foreach name [list $supply v(y$drive) i(vpwr$drive)] {
                waveform::column $wave $name
            }
        }
        dict set waves $vector [Keyed $wave]
    }

    set figures [dict create]
    foreach drive $drives {
        set output v(y$drive)

        # Switch voltages
        set switches [dict create]
        foreach {figure vector state} {vb_ab 10 "A = 1, B = 0" vb_ba 01 "A = 0, B = 1"} {
            set wave [dict get $waves $vector]
            set crossing [waveform::cross $wave $output 0.5 -of $supply]
            if {$crossing eq ""} {
                set scale [waveform::column $wave [dict get $wave scale]]
                lappend notes "${figure}_$drive: Y never crosses half the supply with $state\
                    between [lindex $scale 0] V and [lindex $scale end] V"
                dict set figures ${figure}_$drive failed
            } else {
                dict set figures ${figure}_$drive [format %.5f $crossing]
                dict set switches $vector $crossing
            }
        }

        # Logic levels and the NAND floor
        set norErrors [Misses $waves $output $norPoints nor]
        set nandErrors [Misses $waves $output $nandPoints nand]
        dict set figures nor_errors_$drive $norErrors
        dict set figures nand_errors_$drive $nandErrors
        if {[dict size $switches] == 2} {
            set floor [Floor $waves $output $switches]
            dict set figures nand_floor_$drive [format %.5f $floor]
            set low [expr {$floor <= $floorLimit + 1e-9}]
        } else {
            lappend notes "nand_floor_$drive: no floor without both switch voltages"
            dict set figures nand_floor_$drive failed
            set low 0
        }
        dict set figures both_kept_$drive [expr {$norErrors == 0 && $nandErrors == 0 && $low}]

        # Supply currents
        foreach {figure vector} {idd_fight 10 idd_bias 00} {
            set current [waveform::at [dict get $waves $vector] i(vpwr$drive) $nominal]
            dict set figures ${figure}_$drive [format %.6g [expr {$current * 1e6}]]
        }
    }
    return $figures
}

# Count of vectors and supply points where the output misses the rail of
# FUNCTION (nor or nand) by more than the margin.
proc modes::Misses {waves output points function} {
    variable margin
    variable supply
    set count 0
    foreach point $points {
        dict for {vector wave} $waves {
            lassign [split $vector ""] a b
            if {$function eq "nor"} {
                set high [expr {!($a || $b)}]
            } else {
                set high [expr {!($a && $b)}]
            }
            set level [waveform::at $wave $supply $point]
            set value [waveform::at $wave $output $point]
            if {abs($value - $high * $level) > $margin * $level} {
                incr count
            }
        }
    }
    return $count
}

# The wave with the supply as its scale, whatever the file's first column
# (the time of the deck's ramp, or a DC sweep's source); the supply must
# fall from row to row.
proc modes::Keyed {wave} {
    variable supply
    set levels [waveform::column $wave $supply]
    set previous ""
    foreach level $levels {
        if {$previous ne "" && $level >= $previous} {
            error "[dict get $wave file]: the supply does not fall from row to row ($previous V, then $level V)"
        }
        set previous $level
    }
    return [dict set wave scale $supply]
}

# Lowest supply down to which every vector holds its NAND level at every
# sweep step below V_B: below its own switch voltage for A != B, below the
# lower of the two for A = B. It is the step above the highest miss, and
# the end of the sweep when nothing misses.
#
# The step at which a switch is first seen (Y just past half its rail) is
# left out for A != B. It lies inside the switch's own transition, which
# the 2 mV grid lands in at random, and a quarter of the mismatch samples of
# a sound cell had Y between 50% and 90% of its rail there. A switch that
# is not complete by the next step is a miss there.
proc modes::Floor {waves output switches} {
    variable margin
    variable supply
    variable sweepEnd
    set lower [tcl::mathfunc::min {*}[dict values $switches]]
    set floor ""
    dict for {vector wave} $waves {
        lassign [split $vector ""] a b
        set high [expr {!($a && $b)}]
        set own [dict exists $switches $vector]
        set below [expr {$own ? [dict get $switches $vector] : $lower}]
        set rows [lsort -real -decreasing -index 0 [lmap level [waveform::column $wave $supply] \
            value [waveform::column $wave $output] {list $level $value}]]
        set end [lindex $rows end 0]
        if {$end > $sweepEnd + 1e-9} {
            error "[dict get $wave file] stops at $end V, above the end of the NAND sweep at $sweepEnd V"
        }
        set held $end
        set previous ""
        foreach pair $rows {
            lassign $pair level value
            if {$level < $below} {
                if {$own} {
                    set own 0
                } elseif {abs($value - $high * $level) > $margin * $level} {
                    set held [expr {$previous eq "" ? $level : $previous}]
                    break
                }
            }
            set previous $level
        }
        if {$floor eq "" || $held > $floor} {
            set floor $held
        }
    }
    return $floor
}

if {[info exists argv0] && [file tail $argv0] eq "modes.tcl"} {
    waveform::post modes.tcl modes::figures
}
