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

    # Latch runs: the time its output is given after an input edge, and a
    # window's steps, in place of the settle and steps above. Against 400
    # steps a window, 25 moved no delay or slew of the extracted latch by
    # more than 0.4% and no energy above 0.01 pJ by more than 0.2%, at tt
    # and at ss.
    variable latchSettle  3.0
    variable latchSteps   25

    # Latch searches: bisection steps, and the reach of a capture bracket
    # beyond its share of the input edges and of a pulse bracket beyond the
    # edge, in ns
    variable searchSteps  9
    variable captureReach 0.5
    variable pulseReach   1.0

    # Searches run at the sign-off's coarse trtol. A run only tells whether
    # the latch stored, and at tt on the extracted latch this took 28% off
    # the searches and moved one of 21 results by one bisection step.
    variable searchTrtol  0.5

    # Hold of each latch leakage state, in ns. The gating gates' fight
    # current settles within a few ns.
    variable leakageHold  20.0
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

# Ports of CELL from the .subckt line of its extracted netlist, or of the
# netlist at PATH.
proc deck::ports {cell {path ""}} {
    variable root
    if {$path ne ""} {
        set relative $path
        if {![file readable $path]} {
            error "netlist $path of $cell is missing"
        }
    } else {
        set relative [netlist $cell]
        set path [file join $root $relative]
        if {![file readable $path]} {
            error "extracted netlist $relative of $cell is missing\
                (write it with: signoff extract signoff/opshift_hd.toml $cell)"
        }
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
    if {[dict get $run kind] ni {arc idle}} {
        return [describeLatch $run]
    }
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

# Lines of a deck up to its control block: models, the cell with its
# supplies, every input held low and the output load.
proc deck::Circuit {cell corner supplies} {
    variable options
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set name [dict get $cell name]
    set vdd [dict get $corner vdd]
    set lines [list "* $name at [dict get $corner name] : written by char/deck.tcl" \
        {*}[models [dict get $corner process]] \
        ".include \"[dict get $cell netlist]\"" \
        ".temp [dict get $corner temp]" \
        ".option $options" \
        "" \
        "xcell [string tolower [dict get $cell ports]] $name"]
    dict for {port volts} $supplies {
        lappend lines "v[string tolower $port] [string tolower $port] 0 $volts"
    }
    foreach pin [dict get $cell inputs] {
        set node [string tolower $pin]
        lappend lines "v$node $node 0 pwl([Wave 0 $vdd])"
    }
    lappend lines "cload [string tolower [dict get $cell output]] 0 1f" "" ".control" "echo @@ start"
    return $lines
}

# Text of the ngspice deck of one cell at one corner.
# CELL is a dict of name, inputs, output, function, drive and ports.
proc deck::text {cell corner runs {leakage 1}} {
    variable leakageGmin
    set inputs [dict get $cell inputs]
    set output [dict get $cell output]
    set drive [dict get $cell drive]
    set vdd [dict get $corner vdd]
    set supplies [supplies [dict get $cell ports] $inputs $output $vdd]
    set out [string tolower $output]
    set lines [Circuit $cell $corner $supplies]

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

# ---------------------------------------------------------------------------
# Latches
# ---------------------------------------------------------------------------

# Data pin, gate pin and the gate level that opens the latch, from a size
# row's latch entry such as {enable !GATE_N data D}.
proc deck::gating {latch} {
    foreach key {enable data} {
        if {![dict exists $latch $key]} {
            error "latch entry {$latch} has no $key"
        }
    }
    if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} [string trim [dict get $latch enable]] -> bar gate]} {
        error "latch enable '[dict get $latch enable]' is no single pin"
    }
    return [dict create data [dict get $latch data] gate $gate open [expr {$bar eq "" ? 1 : 0}]]
}

# Runs of a latch as a list of dicts, slews in ns and loads in pF:
#   follow   data edges through the open latch, each grid point
#   open     opening edges that load the data, each grid point
#   quiet    edges of one input with the output standing, each slew
#   capture  one search for each data edge, gate slew and data slew
#   pulse    one search for each gate slew
# Follow, open and quiet runs hold a rising and a falling edge each.
proc deck::latchPlan {gating slews loads constraints {parts {arcs idle constraints}}} {
    set runs {}
    if {"arcs" in $parts} {
        foreach kind {follow open} pin [list [dict get $gating data] [dict get $gating gate]] {
            foreach slew $slews row [Count $slews] {
                foreach load $loads column [Count $loads] {
                    lappend runs [dict create kind $kind pin $pin slew $slew load $load row $row column $column]
                }
            }
        }
    }
    if {"idle" in $parts} {
        foreach pin [list [dict get $gating data] [dict get $gating gate]] {
            foreach slew $slews row [Count $slews] {
                lappend runs [dict create kind quiet pin $pin slew $slew load [lindex $loads 0] row $row column 0]
            }
        }
    }
    if {"constraints" in $parts} {
        set related [dict get $constraints related]
        set constrained [dict get $constraints constrained]
        foreach edge {1 0} {
            foreach gateSlew $related row [Count $related] {
                foreach dataSlew $constrained column [Count $constrained] {
                    lappend runs [dict create kind capture pin [dict get $gating data] edge $edge \
                        related $gateSlew slew $dataSlew load [lindex $loads 0] row $row column $column]
                }
            }
        }
        set widths [dict get $constraints pulse]
        foreach slew $widths row [Count $widths] {
            lappend runs [dict create kind pulse pin [dict get $gating gate] slew $slew \
                load [lindex $loads 0] row $row column 0]
        }
    }
    return $runs
}

# Transients of a run: a search's bisection and one more, else one.
proc deck::transients {run} {
    variable searchSteps
    if {[dict exists $run kind] && [dict get $run kind] in {capture pulse}} {
        return [expr {$searchSteps + 1}]
    }
    return 1
}

# Short description of a latch run for messages.
proc deck::describeLatch {run} {
    set pin [dict get $run pin]
    switch -- [dict get $run kind] {
        follow {set text "$pin rise and fall through the open latch"}
        open {set text "$pin opening onto a new value, rising and falling"}
        quiet {set text "$pin rise and fall with the output standing"}
        capture {
            set text [format "capture search of %s %s against a gate slew of %g ns" \
                $pin [expr {[dict get $run edge] ? "rise" : "fall"}] [dict get $run related]]
        }
        pulse {set text "pulse search of $pin"}
        default {error "no latch run of kind [dict get $run kind]"}
    }
    return [format "%s, slew %g ns, load %g pF" $text [dict get $run slew] [dict get $run load]]
}

# Input steps of a follow, open or quiet run, each {pin level slew
# measured}, from the open latch holding 0. Quick steps lead up to a
# measured one and take the first grid slew.
proc deck::Steps {run gating quick} {
    set data [dict get $gating data]
    set gate [dict get $gating gate]
    set open [dict get $gating open]
    set shut [expr {1 - $open}]
    set slew [dict get $run slew]
    switch -- [dict get $run kind] {
        follow {
            return [list [list $data 1 $slew 1] [list $data 0 $slew 1]]
        }
        open {
            return [list [list $gate $shut $quick 0] [list $data 1 $quick 0] [list $gate $open $slew 1] \
                [list $gate $shut $quick 0] [list $data 0 $quick 0] [list $gate $open $slew 1]]
        }
        quiet {
            if {[dict get $run pin] eq $gate} {
                return [list [list $gate $shut $slew 1] [list $gate $open $slew 1]]
            }
            return [list [list $gate $shut $quick 0] [list $data 1 $slew 1] [list $data 0 $slew 1]]
        }
    }
    error "no input steps for a latch run of kind [dict get $run kind]"
}

# Edges ({pin level start ramp}) and measured windows ({start middle stop
# pin level}) of ITEMS, their end and the largest time step, in seconds.
# Quick steps are a settling time apart, and the time step is set by the
# shortest window.
proc deck::Timeline {items load drive {count ""}} {
    variable lead
    variable settlePerPf
    variable latchSettle
    variable latchSteps
    if {$count eq ""} {
        set count $latchSteps
    }
    set time 0.0
    set edges {}
    set windows {}
    set shortest ""
    foreach item $items {
        lassign $item pin level slew measured
        set ramp [expr {$slew / 0.6}]
        set start [expr {$time + $lead}]
        lappend edges [list $pin $level [expr {$start * 1e-9}] [expr {$ramp * 1e-9}]]
        if {$measured} {
            set length [expr {2 * $ramp + $latchSettle + $load * $settlePerPf / $drive}]
            set time [expr {$start + $length}]
            lappend windows [list [expr {$start * 1e-9}] [expr {($start + $ramp / 2) * 1e-9}] \
                [expr {$time * 1e-9}] $pin $level]
            if {$shortest eq "" || $length < $shortest} {
                set shortest $length
            }
        } else {
            set time [expr {$start + $ramp + $latchSettle}]
        }
    }
    return [list $edges $windows [expr {$time * 1e-9}] [expr {$shortest / $count * 1e-9}]]
}

# PWL vector of PIN from level FIRST through its EDGES.
proc deck::Pwl {pin first edges vdd} {
    set level $first
    set points [list 0 [Number [expr {$level * $vdd}]]]
    foreach edge $edges {
        lassign $edge name to start ramp
        if {$name ne $pin} continue
        lappend points [Number $start] [Number [expr {$level * $vdd}]] \
            [Number [expr {$start + $ramp}]] [Number [expr {$to * $vdd}]]
        set level $to
    }
    lappend points 1 [Number [expr {$level * $vdd}]]
    return [join $points " "]
}

# Text of the ngspice deck of a latch at one corner. CELL also holds
# gating, and QUICK is the slew of the edges that lead up to a measurement.
# HOLD stands in for leakageHold where given.
proc deck::latchText {cell corner runs quick {leakage 1} {hold ""}} {
    variable options
    variable leakageGmin
    variable searchTrtol
    set inputs [dict get $cell inputs]
    set output [dict get $cell output]
    set gating [dict get $cell gating]
    set vdd [dict get $corner vdd]
    set supplies [supplies [dict get $cell ports] $inputs $output $vdd]
    set lines [Circuit $cell $corner $supplies]
    set powered [lmap port [dict keys $supplies] {
        if {[dict get $supplies $port] == 0} continue
        string tolower $port
    }]
    set open [dict get $gating open]
    set searching 0

    foreach run $runs id [Count $runs] {
        lappend lines "" "* run $id : [describeLatch $run]" "echo @@ run $id"
        set kind [dict get $run kind]
        if {$kind in {capture pulse} && !$searching} {
            lappend lines "option trtol=$searchTrtol"
            set searching 1
        }
        if {$kind eq "capture"} {
            lappend lines {*}[Capture $cell $corner $run $id]
            continue
        }
        if {$kind eq "pulse"} {
            lappend lines {*}[Pulse $cell $corner $run $id $quick]
            continue
        }
        set steps [Steps $run $gating $quick]
        set count [expr {[dict exists $run steps] ? [dict get $run steps] : ""}]
        lassign [Timeline $steps [dict get $run load] [dict get $cell drive] $count] edges windows stop step
        set starts [dict create [dict get $gating data] 0 [dict get $gating gate] $open]
        foreach pin $inputs {
            set node [string tolower $pin]
            lappend lines "alter @v$node\[pwl\] = \[ [Pwl $pin [dict get $starts $pin] $edges $vdd] \]"
        }
        lappend lines "alter cload = [Number [expr {[dict get $run load] * 1e-12}]]" \
            "tran [Number $step] [Number [expr {$stop + $step}]] 0 [Number $step]"

        # Each window's output edge, final level, supply and pin charge
        set keys {}
        set level 0
        foreach window $windows index [Count $windows] {
            lassign $window start middle end pin to
            if {$kind ne "quiet"} {
                set level [expr {1 - $level}]
                lappend lines {*}[Edge [string tolower $output] $level $vdd $middle $start $index]
                lappend keys delay$index slew$index
            }
            lappend lines "meas tran final$index find v([string tolower $output]) at=[Number $end]"
            lappend keys final$index
            foreach node [concat $powered [list [string tolower $pin]]] {
                lappend lines \
                    "meas tran q$node$index integ i(v$node) from=[Number $start] to=[Number $end]" \
                    "meas tran i$node$index find i(v$node) at=[Number $end]"
                lappend keys q$node$index i$node$index
            }
        }
        lappend lines "echo @@ result $id [join [lmap key $keys {string cat "$key \$&$key"}] " "]" \
            "destroy all"
    }

    if {$searching} {
        lappend lines "" "option $options"
    }
    if {$leakage} {
        lappend lines "" "option gmin=$leakageGmin" {*}[Leakage $cell $corner $supplies $quick $hold]
    }
    lappend lines "" "echo @@ done" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Delay and slew measurements of an output edge to LEVEL after START.
proc deck::Edge {out level vdd middle start index} {
    set way [expr {$level ? "rise" : "fall"}]
    set half [Number [expr {0.5 * $vdd}]]
    lassign [expr {$level ? [list 0.2 0.8] : [list 0.8 0.2]}] first second
    set first [Number [expr {$first * $vdd}]]
    set second [Number [expr {$second * $vdd}]]
    set after "td=[Number $start]"
    return [list \
        "meas tran delay$index trig at=[Number $middle] targ v($out) val=$half $way=1 $after" \
        "meas tran slew$index trig v($out) val=$first $way=1 $after targ v($out) val=$second $way=1 $after"]
}

# Bracket of a capture search and its resolution, in seconds: the gap
# from the data edge to the closing gate edge, both at their midpoints.
# Each input's threshold may lie anywhere from 20% to 80% of its swing, so
# the bracket takes 30% of each edge beside the reach.
proc deck::captureBracket {run} {
    variable captureReach
    variable searchSteps
    set half [expr {(0.3 * ([dict get $run related] + [dict get $run slew]) / 0.6 + $captureReach) * 1e-9}]
    return [list [expr {-$half}] $half [expr {2 * $half / (1 << $searchSteps)}]]
}

# Bracket of a pulse search and its resolution, in seconds. A pulse is no
# shorter than its own edge, as in the kit's tables.
proc deck::pulseBracket {run} {
    variable pulseReach
    variable searchSteps
    set ramp [expr {[dict get $run slew] / 0.6 * 1e-9}]
    return [list $ramp [expr {$ramp + $pulseReach * 1e-9}] [expr {$pulseReach * 1e-9 / (1 << $searchSteps)}]]
}

# Compose lines of a PWL vector NAME whose times are affine in one control
# variable. Each point is {fixed share level}: its time is FIXED plus
# SHARE times the variable, in seconds, and its level a share of VDD. The
# control block forms the vector as NAMEbase + x * NAMEshare, which keeps
# every time exact where $& would round it to six digits.
proc deck::Affine {name points vdd} {
    set base {}
    set share {}
    foreach point $points {
        lassign $point fixed multiple level
        set time [Number $fixed]

        # compose reads "0 -1e-12" as one difference
        if {[string index $time 0] eq "-"} {
            set time ($time)
        }
        lappend base $time [Number [expr {$level * $vdd}]]
        lappend share $multiple 0
    }
    return [list "compose ${name}base values [join $base " "]" "compose ${name}share values [join $share " "]"]
}

# Control lines of a capture search. The data pin moves away from the
# level that the open latch holds, GAP before the gate shuts (midpoint to
# midpoint). A run captures when the output ends within 30% of the new
# level, and keeps when it ends within 30% of the old one and never comes
# half way. The gap is bisected on capture, and then the keeping bracket
# that those runs left is bisected until it is no wider than the capture
# bracket.
proc deck::Capture {cell corner run id} {
    variable lead
    variable searchSteps
    variable latchSettle
    set gating [dict get $cell gating]
    set vdd [dict get $corner vdd]
    set out [string tolower [dict get $cell output]]
    set data [string tolower [dict get $gating data]]
    set gate [string tolower [dict get $gating gate]]
    set open [dict get $gating open]
    set shut [expr {1 - $open}]
    set old [expr {1 - [dict get $run edge]}]
    set new [dict get $run edge]
    set gateHalf [expr {[dict get $run related] / 1.2 * 1e-9}]
    set dataHalf [expr {[dict get $run slew] / 1.2 * 1e-9}]
    set start [expr {$lead * 1e-9}]
    set wait [expr {$latchSettle * 1e-9}]
    set step [expr {$wait / 10}]
    lassign [captureBracket $run] low high resolution
    set captured [expr {$old ? "final lt [Number [expr {0.3 * $vdd}]]" : "final gt [Number [expr {0.7 * $vdd}]]"}]
    set kept [expr {$old ? "(final gt [Number [expr {0.7 * $vdd}]]) and (peak gt [Number [expr {0.5 * $vdd}]])"
                         : "(final lt [Number [expr {0.3 * $vdd}]]) and (peak lt [Number [expr {0.5 * $vdd}]])"}]

    set lines [list "alter cload = [Number [expr {[dict get $run load] * 1e-12}]]" \
        {*}[Affine data [list [list 0 0 $old] [list [expr {-$dataHalf}] 1 $old] \
            [list $dataHalf 1 $new] [list 1 0 $new]] $vdd] \
        {*}[Affine gate [list [list 0 0 $open] [list [expr {-$gateHalf}] 1 $open] \
            [list $gateHalf 1 $shut] [list 1 0 $shut]] $vdd] \
        "let low = [Number $low]" "let high = [Number $high]" \
        "let keep = [Number $low]" "let lose = [Number $high]" "let count = 0"]

    # One run at GAP: both edges start after the lead, and the output is
    # read a settling time after the later one ends
    set body [list \
        "let tdata = [Number [expr {$start + $dataHalf}]]" \
        "if ([Number $gateHalf] - gap) gt [Number $dataHalf]" \
        "let tdata = [Number [expr {$start + $gateHalf}]] - gap" \
        "end" \
        "let tgate = tdata + gap" \
        "let check = tdata + [Number [expr {$dataHalf + $wait}]]" \
        "if (tgate + [Number $gateHalf]) gt (tdata + [Number $dataHalf])" \
        "let check = tgate + [Number [expr {$gateHalf + $wait}]]" \
        "end" \
        "let finish = check + [Number $step]" \
        "let datawave = database + tdata * datashare" \
        "let gatewave = gatebase + tgate * gateshare" \
        "alter @v$data\[pwl\] = datawave" \
        "alter @v$gate\[pwl\] = gatewave" \
        "tran [Number $step] \$&finish 0 [Number $step]" \
        "meas tran final find v($out) at=\$&check" \
        "meas tran peak [expr {$old ? "min" : "max"}] v($out) from=0 to=\$&check" \
        "echo @@ step $id gap \$&gap final \$&final peak \$&peak"]

    # Capture bracket
    lappend lines "while count lt $searchSteps" "let gap = (low + high) / 2" {*}$body \
        "if $captured" "let high = gap" "if gap lt lose" "let lose = gap" "end" \
        "else" "let low = gap" \
        "if $kept" "if gap gt keep" "let keep = gap" "end" \
        "else" "if gap lt lose" "let lose = gap" "end" "end" \
        "end" "destroy all" "let count = count + 1" "end"

    # Keeping bracket
    lappend lines "let count = 0" \
        "while (count lt $searchSteps) and ((lose - keep) gt [Number [expr {$resolution * 1.001}]])" \
        "let gap = (keep + lose) / 2" {*}$body \
        "if $kept" "let keep = gap" "else" "let lose = gap" "end" \
        "destroy all" "let count = count + 1" "end" \
        "echo @@ result $id setup \$&high hold \$&keep"
    return $lines
}

# Control lines of a pulse search. The shut latch holds 0 and the data
# pin is 1 when an open pulse of the gate comes, and then it holds 1 with
# data 0 for a second pulse. A width passes when both pulses load the new
# level, the output ending within 30% of it. The first run tries the width
# of the edge and the rest bisect the bracket.
proc deck::Pulse {cell corner run id quick} {
    variable lead
    variable searchSteps
    variable latchSettle
    set gating [dict get $cell gating]
    set vdd [dict get $corner vdd]
    set out [string tolower [dict get $cell output]]
    set data [string tolower [dict get $gating data]]
    set gate [string tolower [dict get $gating gate]]
    set open [dict get $gating open]
    set shut [expr {1 - $open}]
    set quickRamp [expr {$quick / 0.6 * 1e-9}]
    set half [expr {[dict get $run slew] / 1.2 * 1e-9}]
    set start [expr {$lead * 1e-9}]
    set wait [expr {$latchSettle * 1e-9}]
    set step [expr {$wait / 10}]
    lassign [pulseBracket $run] low high resolution

    # Times as {fixed share}, the share being of the width. The gate shuts
    # on 0, data rises, a pulse opens the gate, data falls a settling time
    # after its end, and a second pulse follows.
    set shutting $start
    set rising [expr {$shutting + $quickRamp + $wait}]
    set first [list [expr {$rising + $quickRamp + $wait + $half}] 0]
    set check1 [list [expr {[lindex $first 0] + $half + $wait}] 1]
    set falling [list [expr {[lindex $check1 0] + $start}] 1]
    set second [list [expr {[lindex $falling 0] + $quickRamp + $wait + $half}] 1]
    set check2 [list [expr {[lindex $second 0] + $half + $wait}] 2]

    # A pulse of the edge's own width leaves no plateau. One femtosecond
    # keeps the PWL's times increasing.
    set gatePoints [list [list 0 0 $open] [list $shutting 0 $open] [list [expr {$shutting + $quickRamp}] 0 $shut]]
    foreach pulse [list $first $second] {
        lassign $pulse middle share
        lappend gatePoints [list [expr {$middle - $half}] $share $shut] [list [expr {$middle + $half}] $share $open] \
            [list [expr {$middle - $half + 1e-15}] [expr {$share + 1}] $open] \
            [list [expr {$middle + $half + 1e-15}] [expr {$share + 1}] $shut]
    }
    lappend gatePoints [list 1 0 $shut]
    set dataPoints [list {0 0 0} [list $rising 0 0] [list [expr {$rising + $quickRamp}] 0 1] \
        [list [lindex $falling 0] 1 1] [list [expr {[lindex $falling 0] + $quickRamp}] 1 0] {1 0 0}]

    set lines [list "alter cload = [Number [expr {[dict get $run load] * 1e-12}]]" \
        {*}[Affine gate $gatePoints $vdd] {*}[Affine data $dataPoints $vdd] \
        "let low = [Number $low]" "let high = [Number $high]" \
        "let width = [Number $low]" "let count = 0" "let done = 0" \
        "while (count le $searchSteps) and (done eq 0)" \
        "let check1 = [Number [lindex $check1 0]] + width" \
        "let check2 = [Number [lindex $check2 0]] + 2 * width" \
        "let finish = check2 + [Number $step]" \
        "let gatewave = gatebase + width * gateshare" \
        "let datawave = database + width * datashare" \
        "alter @v$gate\[pwl\] = gatewave" \
        "alter @v$data\[pwl\] = datawave" \
        "tran [Number $step] \$&finish 0 [Number $step]" \
        "meas tran loaded find v($out) at=\$&check1" \
        "meas tran cleared find v($out) at=\$&check2" \
        "echo @@ step $id width \$&width loaded \$&loaded cleared \$&cleared" \
        "if (loaded gt [Number [expr {0.7 * $vdd}]]) and (cleared lt [Number [expr {0.3 * $vdd}]])" \
        "let high = width" "if count eq 0" "let done = 1" "end" \
        "else" "let low = width" "end" \
        "destroy all" "let count = count + 1" "let width = (low + high) / 2" "end" \
        "echo @@ result $id width \$&high"]
    return $lines
}

# Control lines of the leakage states of a latch: one run that opens and
# shuts the gate and moves the data pin, and holds each state, with the
# power drawn at the end of each hold. States are dicts of the data pin,
# the gate pin and the output, in the order held.
proc deck::Leakage {cell corner supplies quick {hold ""}} {
    variable lead
    variable leakageHold
    set gating [dict get $cell gating]
    set vdd [dict get $corner vdd]
    set ramp [expr {$quick / 0.6 * 1e-9}]
    set hold [expr {($hold eq "" ? $leakageHold : $hold) * 1e-9}]
    set states [latchStates $gating [dict get $cell output]]

    # Edges between states, and the end of each hold
    set edges {}
    set times [list $hold]
    foreach previous [lrange $states 0 end-1] state [lrange $states 1 end] {
        set time [lindex $times end]
        foreach pin [dict get $cell inputs] {
            if {[dict get $state $pin] != [dict get $previous $pin]} {
                lappend edges [list $pin [dict get $state $pin] [expr {$time + $lead * 1e-9}] $ramp]
            }
        }
        lappend times [expr {$time + $hold}]
    }
    set lines {}
    foreach pin [dict get $cell inputs] {
        set first [dict get [lindex $states 0] $pin]
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [Pwl $pin $first $edges $vdd] \]"
    }
    set step [expr {$hold / 10}]
    lappend lines "alter cload = 1e-15" \
        "tran [Number $step] [Number [expr {[lindex $times end] + $step}]] 0 [Number $step]"

    # Power drawn in each state
    foreach state $states id [Count $states] at $times {
        set terms {}
        foreach pin [dict get $cell inputs] {
            set node [string tolower $pin]
            lappend lines "meas tran i$node$id find i(v$node) at=[Number $at]"
            lappend terms "[Number [expr {[dict get $state $pin] * $vdd}]]*i$node$id"
        }
        dict for {port volts} $supplies {
            set node v[string tolower $port]
            lappend lines "meas tran i$node$id find i($node) at=[Number $at]"
            lappend terms "$volts*i$node$id"
        }
        lappend lines "echo @@ state $id" "let power = -([join $terms " + "])" \
            "echo @@ leakage $id power \$&power"
    }
    lappend lines "destroy all"
    return $lines
}

# The six states of a latch in the order that the leakage run holds them:
# open on 0, shut on 0 with data 0 and then 1, open on 1, shut on 1 with
# data 1 and then 0.
proc deck::latchStates {gating output} {
    set data [dict get $gating data]
    set gate [dict get $gating gate]
    set open [dict get $gating open]
    set shut [expr {1 - $open}]
    set found {}
    foreach {d g q} [list 0 $open 0 0 $shut 0 1 $shut 0 1 $open 1 1 $shut 1 0 $shut 1] {
        lappend found [dict create $data $d $gate $g $output $q]
    }
    return $found
}
