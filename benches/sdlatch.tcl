# ----------------------------------------------------------------------------
# sdlatch.tcl : store, destroy and glitch figures of the latch
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] glitch.tcl]

namespace eval sdlatch {
    # Band of a storage node or output around its rail, as a fraction of
    # the supply
    variable band 0.1

    # benches/sdlatch_store.sp (s)
    variable loaded    8e-9
    variable holdStart 30e-9
    variable holdEnd   1.03e-6

    # benches/sdlatch_destroy.sp (s)
    variable stored    28e-9
    variable rampStart 30e-9
    variable limit     200e-9
    variable runEnd    250e-9

    # benches/sdlatch_drop.sp (s)
    variable dropEnd   2.04e-6

    # benches/sdlatch_glitch.sp: values checked just before the drop (s)
    variable beforeDrop 95e-9

    # Latch, stored value and its columns
    variable storeLatches {
        x0  0  v(q0)  v(x0.qn)  v(x0.qbn)
        x1  1  v(q1)  v(x1.qn)  v(x1.qbn)
    }

    # X of each latch's always-off gate, which fights while GATE_N is high
    variable fights {v(x0.ao_x) v(x1.ao_x)}

    # Latch, stored value, its columns and its supply source
    variable destroyLatches {
        x0h  0  v(x0h.qn)  v(x0h.qbn)  i(vp0h)
        x1h  1  v(x1h.qn)  v(x1h.qbn)  i(vp1h)
        x0e  0  v(x0e.qn)  v(x0e.qbn)  ""
        x1e  1  v(x1e.qn)  v(x1e.qbn)  ""
        x0l  0  v(x0l.qn)  v(x0l.qbn)  ""
        x1l  1  v(x1l.qn)  v(x1l.qbn)  ""
    }

    # Latch, stored value and its columns in benches/sdlatch_glitch.sp
    variable glitchLatches {
        x0h  0  v(x0h.qn)  v(x0h.qbn)
        x1h  1  v(x1h.qn)  v(x1h.qbn)
        x0l  0  v(x0l.qn)  v(x0l.qbn)
        x1l  1  v(x1l.qn)  v(x1l.qbn)
    }

    # Latch, stored value and its columns
    variable dropLatches {
        x0f  0  v(x0f.qn)  v(x0f.qbn)
        x1f  1  v(x1f.qn)  v(x1f.qbn)
        x0e  0  v(x0e.qn)  v(x0e.qbn)
        x1e  1  v(x1e.qn)  v(x1e.qbn)
    }
}

# ---------------------------------------------------------------------------
# Store
# ---------------------------------------------------------------------------

# Figures of a store run folder: store_errors, kept, store_margin and
# ao_x_high. A latch that did not load its value while transparent, or
# whose output or either storage node leaves the band of its value at any
# row of the hold, is an error. store_margin is the least distance (V) of
# any of them from the edge of its band over the load and the hold,
# negative where one is outside. ao_x_high is the highest level (V) of X of
# either always-off gate over the hold, the ratioed low level that keeps
# the latch opaque.
proc sdlatch::store {folder {notesName ""}} {
    variable storeLatches
    variable fights
    variable loaded
    variable holdStart
    variable holdEnd
    if {$notesName ne ""} {
        upvar 1 $notesName notes
    }
    set notes {}
    set wave [waveform::load [file join $folder store.txt]]
    foreach {latch value q node bar} $storeLatches {
        foreach column [list v(sup) $q $node $bar] {
            waveform::column $wave $column
        }
    }
    foreach column $fights {
        waveform::column $wave $column
    }
    Covers $wave $holdEnd

    set errors 0
    set margin ""
    foreach {latch value q node bar} $storeLatches {
        set expected [list $q $value $node $value $bar [expr {1 - $value}]]
        set problem [Misses $wave $expected $loaded $loaded]
        if {$problem eq ""} {
            set problem [Misses $wave $expected $holdStart $holdEnd]
        }
        if {$problem ne ""} {
            incr errors
            lappend notes "$latch (holding $value): $problem"
        }
        foreach {from to} [list $loaded $loaded $holdStart $holdEnd] {
            set least [Margin $wave $expected $from $to]
            if {$margin eq "" || $least < $margin} {
                set margin $least
            }
        }
    }
    set highest ""
    foreach point [Points $wave $fights $holdStart $holdEnd] {
        foreach level [lindex $point 2] {
            if {$highest eq "" || $level > $highest} {
                set highest $level
            }
        }
    }
    return [dict create store_errors $errors kept [expr {$errors == 0}] store_margin [format %.4f $margin] \
        ao_x_high [format %.4f $highest]]
}

# ---------------------------------------------------------------------------
# Destroy
# ---------------------------------------------------------------------------

# Figures of a destroy run folder. A latch is destroyed when both storage
# nodes enter the band around ground and stay there to the end of the run.
# A latch that does not hold its value before the ramp is a miss, and its
# time is failed.
proc sdlatch::destroy {folder {notesName ""}} {
    variable destroyLatches
    variable stored
    variable rampStart
    variable limit
    variable runEnd
    if {$notesName ne ""} {
        upvar 1 $notesName notes
    }
    set wave [waveform::load [file join $folder destroy.txt]]
    foreach {latch value node bar current} $destroyLatches {
        if {$current ne ""} {
            waveform::column $wave $current
        }
    }
    set latches [concat {*}[lmap {latch value node bar current} $destroyLatches {
        list $latch $value $node $bar
    }]]
    set figures [Destruction $wave $latches $stored $rampStart $runEnd $limit notes]
    foreach {latch value node bar current} $destroyLatches {
        if {$current ne ""} {
            # the source runs from the supply into the latch
            set amperes [waveform::at $wave $current $stored]
            dict set figures idd_static_$value [format %.4g [expr {$amperes * 1e6}]]
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Drop
# ---------------------------------------------------------------------------

# Figures of a drop run folder: destroy_misses and t_destroy as for the
# destroy bench, with no limit on the time. A latch whose storage nodes are
# not both in the band around ground at the end of the hold is a miss. The
# notes give each latch's time.
proc sdlatch::drop {folder {notesName ""}} {
    variable dropLatches
    variable stored
    variable rampStart
    variable dropEnd
    if {$notesName ne ""} {
        upvar 1 $notesName notes
    }
    set wave [waveform::load [file join $folder drop.txt]]
    return [Destruction $wave $dropLatches $stored $rampStart $dropEnd "" notes 1]
}

# destroy_misses, destroyed and t_destroy of LATCHES (latch, stored value
# and its two columns): each must hold its value at CHECKED and is timed
# from START, the drop's start, to END. A latch destroyed later than LIMIT
# (s) after START is a miss; an empty LIMIT sets none. With TIMES, every
# latch's time goes into the notes.
proc sdlatch::Destruction {wave latches checked start end limit notesName {times 0}} {
    variable band
    upvar 1 $notesName notes
    set notes {}
    foreach {latch value node bar} $latches {
        foreach column [list v(sup) $node $bar] {
            waveform::column $wave $column
        }
    }
    Covers $wave $end

    set misses 0
    set greatest 0.0
    set timed 1
    foreach {latch value node bar} $latches {
        set problem [Misses $wave [list $node $value $bar [expr {1 - $value}]] $checked $checked]
        if {$problem ne ""} {
            incr misses
            set timed 0
            lappend notes "$latch (holding $value) before the ramp: $problem"
            continue
        }
        set entered [Entered $wave $node $bar $start $end]
        if {$entered eq ""} {
            incr misses
            set timed 0
            lappend notes "$latch (holding $value): the storage nodes are not both within\
                [expr {round($band * 100)}]% of ground at the end of the run"
            continue
        }
        set time [expr {$entered - $start}]
        set late [expr {$limit ne "" && $time > $limit}]
        if {$late} {
            incr misses
        }
        if {$late || $times} {
            lappend notes "$latch (holding $value): destroyed [format %.1f [expr {$time * 1e9}]] ns\
                after the ramp's start"
        }
        set greatest [expr {max($greatest, $time)}]
    }

    set figures [dict create destroy_misses $misses destroyed [expr {$misses == 0}]]
    if {$timed} {
        dict set figures t_destroy [format %.3f [expr {$greatest * 1e9}]]
    } else {
        dict set figures t_destroy failed
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Glitch
# ---------------------------------------------------------------------------

# Figures of a latch glitch run folder: t_destroy from the start of the
# drop to the last latch destroyed, failed where a latch did not hold its
# value before the drop or is not destroyed at the end of the hold, and
# t_kit_d_q, the kit dlxtn_1's D to Q time at the held supply as in
# benches/glitch.tcl.
proc sdlatch::glitch {folder {notesName ""}} {
    variable glitchLatches
    variable beforeDrop
    if {$notesName ne ""} {
        upvar 1 $notesName notes
    }
    set wave [waveform::load [file join $folder latch_glitch.txt]]
    waveform::column $wave v(kdq)
    lassign [glitch::Drop $wave] start level reached end
    set destroyed [Destruction $wave $glitchLatches $beforeDrop $start $end "" notes]
    set figures [dict create t_destroy [dict get $destroyed t_destroy]]
    set kit [glitch::Settled $wave v(kdq) $reached $end]
    if {[string is double -strict $kit]} {
        dict set figures t_kit_d_q [format %.3f [expr {($kit - $reached) * 1e9}]]
    } else {
        lappend notes "t_kit_d_q: v(kdq) $kit"
        dict set figures t_kit_d_q failed
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Waveform checks
# ---------------------------------------------------------------------------

proc sdlatch::Covers {wave end} {
    set time [waveform::column $wave [dict get $wave scale]]
    if {[lindex $time 0] > 0 || [lindex $time end] < $end * (1 - 1e-9)} {
        error "[dict get $wave file] ends at [format %.1f [expr {[lindex $time end] * 1e9}]] ns,\
            before [format %.1f [expr {$end * 1e9}]] ns"
    }
}

# Points of the check from FROM to TO, each {time rail levels} with the
# levels of the columns in order: the rows between them, or the one point
# FROM, interpolated, where the two are equal.
proc sdlatch::Points {wave columns from to} {
    if {$from == $to} {
        return [list [list $from [waveform::at $wave v(sup) $from] \
            [lmap column $columns {waveform::at $wave $column $from}]]]
    }
    set time [waveform::column $wave [dict get $wave scale]]
    set supply [waveform::column $wave v(sup)]
    set values [lmap column $columns {waveform::column $wave $column}]
    set points {}
    set index 0
    foreach t $time rail $supply {
        if {$t >= $from && $t <= $to} {
            lappend points [list $t $rail [lmap column $values {lindex $column $index}]]
        }
        incr index
    }
    return $points
}

# Distance (V) of a level from the edge of the band of VALUE (0 or 1) on
# a rail, negative outside the band
proc sdlatch::Inside {level value rail} {
    variable band
    set distance [expr {$value ? $rail - $level : $level}]
    return [expr {$band * $rail - $distance}]
}

# First point from FROM to TO where a column leaves the band of its value,
# given as column value pairs, or an empty string.
proc sdlatch::Misses {wave expected from to} {
    set columns [dict keys $expected]
    foreach point [Points $wave $columns $from $to] {
        lassign $point t rail levels
        foreach {column value} $expected level $levels {
            if {[Inside $level $value $rail] < 0} {
                return "$column is [format %.3f $level] V at [format %.1f [expr {$t * 1e9}]] ns\
                    where it should hold $value"
            }
        }
    }
    return ""
}

# Least distance (V) from FROM to TO of the columns, given as column value
# pairs, from the edge of the band of their values; negative outside.
proc sdlatch::Margin {wave expected from to} {
    set columns [dict keys $expected]
    set least ""
    foreach point [Points $wave $columns $from $to] {
        lassign $point t rail levels
        foreach {column value} $expected level $levels {
            set margin [Inside $level $value $rail]
            if {$least eq "" || $margin < $least} {
                set least $margin
            }
        }
    }
    return $least
}

# Time from which both columns stay within the band around ground until
# END, searched after FROM, interpolated between rows, or an empty string.
proc sdlatch::Entered {wave first second from end} {
    variable band
    set time [waveform::column $wave [dict get $wave scale]]
    set supply [waveform::column $wave v(sup)]
    set one [waveform::column $wave $first]
    set two [waveform::column $wave $second]
    set entered ""
    set last ""
    foreach t $time v $supply a $one b $two {
        if {$t > $end} {
            break
        }
        set excess [expr {max($a, $b) - $band * $v}]
        if {$t >= $from} {
            if {$excess <= 0 && $entered eq ""} {
                set entered $t
                if {$last ne "" && [lindex $last 1] > 0} {
                    lassign $last t0 e0
                    set entered [expr {$t0 + ($t - $t0) * $e0 / ($e0 - $excess)}]
                }
            } elseif {$excess > 0} {
                set entered ""
            }
        }
        set last [list $t $excess]
    }
    if {[lindex $time end] < $end * (1 - 1e-9)} {
        return ""
    }
    return $entered
}

if {[info exists argv0] && [file tail $argv0] eq "sdlatch.tcl"} {
    set bench [lindex $argv 0]
    if {$bench ni {store destroy drop glitch}} {
        puts stderr "sdlatch.tcl: give store, destroy, drop or glitch, not '$bench'"
        exit 1
    }
    waveform::post sdlatch.tcl sdlatch::$bench
}
