# ----------------------------------------------------------------------------
# deck.tcl : arcs, run plans and ngspice decks of a cell
# ----------------------------------------------------------------------------

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Run timing, in ns
    variable lead        0.02
    variable settle      0.5

    # Settling time per pF of load at drive 1, in ns. The slowest pull-up
    # (ss, 1.60 V, 100 C) settles well inside it, so the supply charge is
    # complete when the run ends.
    variable settlePerPf 60.0

    # Run length over the largest time step
    variable steps       400

    # Leakage is solved at a gmin of 1e-15 S. The default 1e-12 S passes
    # picowatts through the junctions, which swamps the true figure.
    variable leakageGmin 1e-15

    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit"
}

# ---------------------------------------------------------------------------
# Corners and netlists
# ---------------------------------------------------------------------------

# Corner NAME in the kit's form (tt_025C_1v80) as a dict of name, process, temp and vdd.
proc deck::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$} $name -> process minus degrees volts fraction]} {
        error "corner $name does not parse: expected PROCESS_TEMPC_VOLTS such as tt_025C_1v80 or ff_n40C_1v95"
    }
    set temp [scan $degrees %d]
    if {$minus eq "n"} {
        set temp [expr {-$temp}]
    }
    set vdd [expr {double("[scan $volts %d].$fraction")}]
    return [dict create name $name process $process temp $temp vdd $vdd]
}

# Model lines of PROCESS (tt, ss, ...): the .param and .include lines of
# its section of the kit's sky130.lib.spice, read where it lies, with each
# include made absolute. ngspice took 7.4 s to 9.1 s of one core over
# '.lib sky130.lib.spice tt', which parses the whole library, and 0.3 s to
# 0.5 s over the same includes given one by one.
proc deck::models {process {library ""}} {
    global env
    if {$library eq ""} {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    if {![file readable $library]} {
        error "the kit's model library $library is missing"
    }
    set handle [open $library]
    set text [read $handle]
    close $handle
    set folder [file dirname $library]
    set found {}
    set inside 0
    set closed 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.lib\\s+$process\\s*\$" $line]} {
                set inside 1
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.endl(\s+(\S+))?\s*$} $line -> - name]} {
            if {$name ne "" && ![string equal -nocase $name $process]} {
                error "$library: section $process ends with .endl $name"
            }
            set closed 1
            break
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $folder $path]
            }
            lappend found ".include \"$path\""
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            lappend found $line
        } else {
            error "$library: section $process holds a line that is no .param or .include: $line"
        }
    }
    if {!$inside} {
        error "$library has no section $process"
    }
    if {!$closed} {
        error "$library: section $process has no .endl"
    }
    if {![llength [lsearch -all -regexp $found {^\.include}]]} {
        error "$library: section $process includes no model file"
    }
    return $found
}

# Path of the extracted netlist of CELL, relative to the project root.
proc deck::netlist {cell} {
    return [file join build extracted $cell.spice]
}

# Ports of CELL from the .subckt line of its extracted netlist.
proc deck::ports {cell} {
    variable root
    set relative [netlist $cell]
    set path [file join $root $relative]
    if {![file readable $path]} {
        error "extracted netlist $relative of $cell is missing\
            (write it with: signoff extract signoff/opshift_hd.toml $cell)"
    }
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)$" $text -> ports]} {
        error "$relative has no .subckt $cell"
    }
    return [lmap port $ports {
        if {[string first = $port] >= 0} break
        set port
    }]
}

# Level of each supply port; any other port must be an input or the output.
proc deck::supplies {ports inputs output vdd} {
    set levels {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VPWR - VPB {dict set levels $port $vdd}
            VGND - VNB {dict set levels $port 0.0}
            default {
                if {$port ni $inputs && $port ne $output} {
                    error "port $port is no input, output or supply of the cell"
                }
            }
        }
    }
    foreach pin [concat $inputs [list $output]] {
        if {$pin ni $ports} {
            error "pin $pin is not a port of the extracted netlist"
        }
    }
    return $levels
}

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

# Tcl expression of a Liberty function, reading levels from the array level.
proc deck::expression {function} {
    set output {}
    set starts {}
    set previous ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $function] {
        set operand [regexp {^[A-Za-z_01(!]} $token]
        if {$operand && $previous in {operand close}} {
            lappend output &
        }
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                set last [llength $output]
                lappend output "\$level($token)"
                set previous operand
            }
            {^[01]$} {
                set last [llength $output]
                lappend output $token
                set previous operand
            }
            {^!$} {
                lappend output !
                set previous operator
            }
            {^\($} {
                lappend starts [llength $output]
                lappend output (
                set previous open
            }
            {^\)$} {
                if {![llength $starts]} {
                    error "function $function has an unmatched ')'"
                }
                set last [lindex $starts end]
                set starts [lrange $starts 0 end-1]
                lappend output )
                set previous close
            }
            {^'$} {
                if {$previous ni {operand close}} {
                    error "function $function has a ' with nothing before it"
                }
                set output [linsert $output $last !]
                set previous close
            }
            {^[&*]$} {
                lappend output &
                set previous operator
            }
            {^[|+]$} {
                lappend output |
                set previous operator
            }
            {^\^$} {
                lappend output ^
                set previous operator
            }
            default {
                error "function $function has '$token', which is no Liberty operator"
            }
        }
    }
    if {[llength $starts]} {
        error "function $function has an unmatched '('"
    }
    return [join $output " "]
}

# Value (0 or 1) of FUNCTION with the inputs at LEVELS (a dict).
proc deck::evaluate {function levels} {
    array set level $levels
    if {[catch {expr [expression $function]} value]} {
        error "function $function cannot be evaluated at $levels: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# Every assignment of PINS, as dicts, the first pin changing slowest.
proc deck::states {pins} {
    set found {{}}
    foreach pin $pins {
        set next {}
        foreach state $found {
            lappend next [dict merge $state [list $pin 0]] [dict merge $state [list $pin 1]]
        }
        set found $next
    }
    return $found
}

# Liberty condition of a state, such as "!A&B".
proc deck::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# The same condition in SDF form.
proc deck::sdf {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms "$pin == 1'b$level"
    }
    return [join $terms " && "]
}

# Side states of each input: dicts of pin, side, sense and follows (1 where
# the output follows the pin). Side states come in input order.
proc deck::sides {inputs function} {
    set found {}
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach side [states $others] {
            set low [evaluate $function [dict merge $side [list $pin 0]]]
            set high [evaluate $function [dict merge $side [list $pin 1]]]
            set sense [expr {$high > $low ? "positive_unate" : "negative_unate"}]
            lappend found [dict create pin $pin side $side sense $sense follows [expr {$low != $high}]]
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Run plans
# ---------------------------------------------------------------------------

# Runs of a cell as a list of dicts. PARTS holds arcs and/or idle; slews in
# ns, loads in pF. Idle runs toggle a pin where the output stands still, at
# the lightest load, for the input pins' internal power.
proc deck::plan {inputs function slews loads {parts {arcs idle}}} {
    set runs {}
    set sides [sides $inputs $function]
    if {"arcs" in $parts} {
        foreach side $sides {
            if {![dict get $side follows]} continue
            foreach edge {1 0} {
                foreach slew $slews row [Count $slews] {
                    foreach load $loads column [Count $loads] {
                        lappend runs [dict merge $side [dict create kind arc edge $edge \
                            slew $slew load $load row $row column $column]]
                    }
                }
            }
        }
    }
    if {"idle" in $parts} {
        foreach pin $inputs {
            set quiet {}
            foreach side $sides {
                if {[dict get $side pin] eq $pin && ![dict get $side follows]} {
                    lappend quiet $side
                }
            }
            if {![llength $quiet]} continue
            foreach edge {1 0} {
                foreach slew $slews row [Count $slews] {
                    lappend runs [dict merge [lindex $quiet 0] [dict create kind idle edge $edge \
                        slew $slew load [lindex $loads 0] row $row column 0]]
                }
            }
        }
    }
    return $runs
}

proc deck::Count {values} {
    set indices {}
    for {set at 0} {$at < [llength $values]} {incr at} {
        lappend indices $at
    }
    return $indices
}

# Short description of a run for messages.
proc deck::describe {run} {
    set text "[dict get $run pin] [expr {[dict get $run edge] ? "rise" : "fall"}]"
    if {[dict size [dict get $run side]]} {
        append text " with [when [dict get $run side]]"
    }
    append text [format ", slew %g ns, load %g pF" [dict get $run slew] [dict get $run load]]
    return $text
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Start, input midpoint, end and maximum step of a run, in seconds.
proc deck::window {run drive} {
    variable lead
    variable settle
    variable settlePerPf
    variable steps
    set ramp [expr {[dict get $run slew] / 0.6}]
    set stop [expr {$lead + 2 * $ramp + $settle + [dict get $run load] * $settlePerPf / $drive}]
    set count $steps
    if {[dict exists $run steps]} {
        set count [dict get $run steps]
    }
    return [list [expr {$lead * 1e-9}] [expr {($lead + $ramp / 2) * 1e-9}] \
        [expr {$stop * 1e-9}] [expr {($stop - $lead) / $count * 1e-9}]]
}

proc deck::Number {value} {
    return [format %.9g $value]
}

# PWL vector of a pin held at LEVEL, or ramping to it from the other rail.
proc deck::Wave {level vdd {run ""} {drive 1}} {
    if {$run eq ""} {
        set volts [Number [expr {$level * $vdd}]]
        return "0 $volts 1 $volts"
    }
    lassign [window $run $drive] start middle stop
    set ramp [expr {[dict get $run slew] / 0.6 * 1e-9}]
    set from [Number [expr {(1 - $level) * $vdd}]]
    set to [Number [expr {$level * $vdd}]]
    return "0 $from [Number $start] $from [Number [expr {$start + $ramp}]] $to 1 $to"
}

# Text of the ngspice deck of one cell at one corner.
# CELL is a dict of name, inputs, output, function, drive and ports.
proc deck::text {cell corner runs {leakage 1}} {
    variable options
    variable leakageGmin
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    set output [dict get $cell output]
    set ports [dict get $cell ports]
    set drive [dict get $cell drive]
    set vdd [dict get $corner vdd]
    set supplies [supplies $ports $inputs $output $vdd]
    set out [string tolower $output]

    # Circuit
    set lines [list "* $name at [dict get $corner name] : written by char/deck.tcl" \
        {*}[models [dict get $corner process]] \
        ".include \"[dict get $cell netlist]\"" \
        ".temp [dict get $corner temp]" \
        ".option $options" \
        "" \
        "xcell [string tolower $ports] $name"]
    dict for {port volts} $supplies {
        lappend lines "v[string tolower $port] [string tolower $port] 0 $volts"
    }
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend lines "v$node $node 0 pwl([Wave 0 $vdd])"
    }
    lappend lines "cload $out 0 1f" "" ".control" "echo @@ start"

    # Transient runs
    set high [Number [expr {0.8 * $vdd}]]
    set half [Number [expr {0.5 * $vdd}]]
    set low [Number [expr {0.2 * $vdd}]]
    set powered [lmap port [dict keys $supplies] {
        if {[dict get $supplies $port] == 0} continue
        string tolower $port
    }]
    foreach run $runs id [Count $runs] {
        lassign [window $run $drive] start middle stop step
        set pin [string tolower [dict get $run pin]]
        set edge [dict get $run edge]
        set levels [dict merge [dict get $run side] [list [dict get $run pin] $edge]]
        set rises [evaluate [dict get $cell function] $levels]
        lappend lines "" "* run $id : [describe $run]"
        foreach other $inputs {
            set node [string tolower $other]
            if {$node eq $pin} {
                lappend lines "alter @v$node\[pwl\] = \[ [Wave $edge $vdd $run $drive] \]"
            } else {
                lappend lines "alter @v$node\[pwl\] = \[ [Wave [dict get $run side $other] $vdd] \]"
            }
        }
        lappend lines "alter cload = [Number [expr {[dict get $run load] * 1e-12}]]" \
            "echo @@ run $id" \
            "tran [Number $step] [Number [expr {$stop + $step}]] 0 [Number $step]"
        set keys {}
        if {[dict get $run kind] eq "arc"} {
            set way [expr {$rises ? "rise" : "fall"}]
            if {$rises} {
                lassign [list $low $high] first second
            } else {
                lassign [list $high $low] first second
            }
            lappend lines \
                "meas tran delay trig at=[Number $middle] targ v($out) val=$half $way=1" \
                "meas tran slew trig v($out) val=$first $way=1 targ v($out) val=$second $way=1"
            lappend keys delay slew
        }
        lappend lines "meas tran final find v($out) at=[Number $stop]"
        lappend keys final
        foreach node [concat $powered [list $pin]] {
            lappend lines \
                "meas tran q$node integ i(v$node) from=[Number $start] to=[Number $stop]" \
                "meas tran i$node find i(v$node) at=[Number $stop]"
            lappend keys q$node i$node
        }
        lappend lines "echo @@ result $id [join [lmap key $keys {string cat "$key \$&$key"}] " "]" \
            "destroy all"
    }

    # Leakage of every input state
    if {$leakage} {
        lappend lines "" "option gmin=$leakageGmin"
        foreach state [states $inputs] id [Count [states $inputs]] {
            set terms {}
            foreach other $inputs {
                set node [string tolower $other]
                set volts [Number [expr {[dict get $state $other] * $vdd}]]
                lappend lines "alter @v$node\[pwl\] = \[ [Wave [dict get $state $other] $vdd] \]"
                lappend terms "$volts*i(v$node)"
            }
            dict for {port volts} $supplies {
                lappend terms "$volts*i(v[string tolower $port])"
            }
            lappend lines "echo @@ state $id" "op" \
                "let power = -([join $terms " + "])" \
                "echo @@ leakage $id power \$&power" \
                "destroy all"
        }
    }
    lappend lines "" "echo @@ done" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Lines of the .spiceinit placed beside every deck.
proc deck::init {} {
    return "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\necho @@ spiceinit\n"
}
