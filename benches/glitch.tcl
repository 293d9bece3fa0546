# ----------------------------------------------------------------------------
# glitch.tcl : full-swing times after a supply drop to a held level
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval glitch {
    # Start of the drop and length of the hold in benches/glitch.sp (s)
    variable start 100e-9
    variable hold  2e-6

    # A settled supply is within this of its level (V)
    variable flat  1e-3

    # Output within 10% of its rail
    variable rail  0.9

    # Figure, column and the point it is timed from: the drop's start for the
    # polymorphic cells, the kit inputs' switch at the drop's end for the kit
    variable outputs {
        t_rail_1      v(y1)     drop
        t_rail_ba_1   v(yba1)   drop
        t_rail_2      v(y2)     drop
        t_rail_ba_2   v(yba2)   drop
        t_x_1         v(x1.x)   drop
        t_x_2         v(x2.x)   drop
        t_kit_inv     v(kinv)   level
        t_kit_d_q     v(kdq)    level
        t_kit_gate_q  v(kgq)    level
    }

    # Node voltages read where the supply reaches its level
    variable levels {
        g_level_1     v(x1.g)
        g_level_2     v(x2.g)
    }
}

# Figures of one run folder as a dict, in print order. A figure that cannot
# be measured is "failed", and the reason goes into the list named NOTES.
proc glitch::figures {folder {notesName ""}} {
    variable outputs
    variable levels
    if {$notesName ne ""} {
        upvar 1 $notesName notes
    }
    set notes {}

    set wave [waveform::load [file join $folder glitch.txt]]
    foreach {figure column from} $outputs {
        waveform::column $wave $column
    }
    foreach {figure column} $levels {
        waveform::column $wave $column
    }
    lassign [Drop $wave] start level reached end

    set figures [dict create]
    foreach {figure column from} $outputs {
        set origin [expr {$from eq "drop" ? $start : $reached}]
        set settled [Settled $wave $column $origin $end]
        if {[string is double -strict $settled]} {
            dict set figures $figure [format %.3f [expr {($settled - $origin) * 1e9}]]
        } else {
            lappend notes "$figure: $column $settled"
            dict set figures $figure failed
        }
    }
    foreach {figure column} $levels {
        dict set figures $figure [format %.4f [waveform::at $wave $column $reached]]
    }
    return $figures
}

# Start of the drop, held level, time the level is reached and end of the
# hold, read from v(sup). Stops on a supply that does not drop from 1.80 V
# at the start, leaves its level during the hold or a run that ends early.
proc glitch::Drop {wave} {
    variable start
    variable hold
    variable flat
    set time [waveform::column $wave [dict get $wave scale]]
    set supply [waveform::column $wave v(sup)]
    set file [dict get $wave file]

    if {[lindex $time 0] > 0 || [lindex $time end] < $start} {
        error "$file does not cover the start of the drop at [Nanoseconds $start] ns"
    }
    if {abs([waveform::at $wave v(sup) $start] - 1.8) > $flat} {
        error "$file: v(sup) is [waveform::at $wave v(sup) $start] V, not 1.80 V, where the drop starts"
    }

    set level [lindex $supply end]
    set reached ""
    foreach t $time v $supply {
        if {$t > $start && abs($v - $level) <= $flat} {
            set reached $t
            break
        }
    }
    if {$reached eq ""} {
        error "$file: v(sup) never settles after the start of the drop"
    }
    set end [expr {$reached + $hold}]
    if {[lindex $time end] < $end * (1 - 1e-9)} {
        error "$file ends at [Nanoseconds [lindex $time end]] ns, before the hold ends at [Nanoseconds $end] ns"
    }
    foreach t $time v $supply {
        if {$t >= $reached && abs($v - $level) > $flat} {
            error "$file: v(sup) leaves its level of [format %.3f $level] V at [Nanoseconds $t] ns, inside the hold"
        }
    }
    return [list $start $level $reached $end]
}

# Time from which COLUMN stays within 10% of the supply until END, searched
# after FROM, or the reason there is none.
proc glitch::Settled {wave column from end} {
    variable rail
    set below [expr {[waveform::at $wave $column $from] < $rail * [waveform::at $wave v(sup) $from]}]
    if {!$below} {
        return "is already within 10% of its rail at [Nanoseconds $from] ns"
    }
    if {[waveform::at $wave $column $end] < $rail * [waveform::at $wave v(sup) $end]} {
        return "is not within 10% of its rail at the end of the hold, [Nanoseconds $end] ns"
    }
    set last ""
    set after $from
    while {[set crossing [waveform::cross $wave $column $rail -of v(sup) -from $after -to $end]] ne ""} {
        set last $crossing
        set after $crossing
    }
    return $last
}

proc glitch::Nanoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e9}]]
}

if {[info exists argv0] && [file tail $argv0] eq "glitch.tcl"} {
    waveform::post glitch.tcl glitch::figures
}
