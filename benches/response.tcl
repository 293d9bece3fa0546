# ----------------------------------------------------------------------------
# response.tcl : response bench figures from the supply ramp run
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval response {
    variable drives {1 2}

    # Ramp starts and run end of benches/response.sp (s)
    variable fallStart 100e-9
    variable riseStart 0.61e-6
    variable end       1.12e-6
}

# Figures of one run folder as a dict, in print order. A figure that cannot
# be measured is "failed", and the reason goes into the list named NOTES.
proc response::figures {folder {notesName ""}} {
    variable drives
    variable fallStart
    variable riseStart
    variable end
    if {$notesName ne ""} {
        upvar 1 $notesName notes
    }
    set notes {}

    set wave [waveform::load [file join $folder response.txt]]
    foreach drive $drives {
        waveform::column $wave v(y$drive)
        waveform::column $wave v(yba$drive)
    }
    set time [waveform::column $wave [dict get $wave scale]]
    if {[lindex $time 0] > $fallStart || [lindex $time end] < $end * (1 - 1e-9)} {
        error "[dict get $wave file] covers [Microseconds [lindex $time 0]] us to\
            [Microseconds [lindex $time end]] us, not the whole run to [Microseconds $end] us"
    }

    # Each window closes where the next supply step begins. Y rests at the
    # 0.90 V supply before the rising ramp and follows it up, so only a fall
    # through 0.90 V counts. The swapped copy (yba) is timed after the drop only.
    set figures [dict create]
    foreach drive $drives {
        foreach {figure output level edge start stop} [list \
                t_nand    y   0.45 rise $fallStart $riseStart \
                t_nand_ba yba 0.45 rise $fallStart $riseStart \
                t_nor     y   0.90 fall $riseStart $end] {
            set crossing [waveform::cross $wave v($output$drive) $level -edge $edge -from $start -to $stop]
            if {$crossing eq ""} {
                lappend notes "${figure}_$drive: v($output$drive) does not $edge through $level V between\
                    [Microseconds $start] us and [Microseconds $stop] us"
                dict set figures ${figure}_$drive failed
            } else {
                dict set figures ${figure}_$drive [format %.4f [expr {($crossing - $start) * 1e9}]]
            }
        }
    }
    return $figures
}

proc response::Microseconds {seconds} {
    return [format %.3f [expr {$seconds * 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq "response.tcl"} {
    waveform::post response.tcl response::figures
}
