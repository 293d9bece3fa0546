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
        dict set waves $vector $wave
    }

    set figures [dict create]
    foreach drive $drives {
        set output v(y$drive)

        # Switch voltages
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
            }
        }

        # Logic levels
        set norErrors [Misses $waves $output $norPoints nor]
        set nandErrors [Misses $waves $output $nandPoints nand]
        dict set figures nor_errors_$drive $norErrors
        dict set figures nand_errors_$drive $nandErrors
        dict set figures both_kept_$drive [expr {$norErrors == 0 && $nandErrors == 0}]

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

if {[info exists argv0] && [file tail $argv0] eq "modes.tcl"} {
    waveform::post modes.tcl modes::figures
}
