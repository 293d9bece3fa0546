# ----------------------------------------------------------------------------
# characterise.tcl : ngspice characterisation into Liberty views
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl sizes.tcl]
source [file join [file dirname $here] tcl liberty.tcl]
source [file join $here deck.tcl]
source [file join $here measure.tcl]

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library       opshift_hd
    variable siteWidth     0.46
    variable rowHeight     2.72
    variable maxTransition 1.5
    variable kitCorner     tt_025C_1v80

    # Pool state
    variable queue    {}
    variable running  {}
    variable outputs  {}
    variable failures {}
    variable event    0
}

# ---------------------------------------------------------------------------
# Cells and grid
# ---------------------------------------------------------------------------

# Kit Liberty of a corner, read where it lies.
proc char::kitLiberty {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

# Cell dict of a library cell: name, inputs, output, function, drive, sites,
# kit (counterpart), ports and netlist, and for a latch its gating (data
# pin, gate pin and opening level). NETLIST stands in for the extracted
# netlist where given.
proc char::describe {name {netlist ""}} {
    variable root
    set row [sizes::cell $name]
    set latch [dict exists $row latch]
    set cell [dict create name $name family [dict get $row family] \
        inputs [dict get $row inputs] output [dict get $row output] \
        function [expr {$latch ? "IQ" : [dict get $row function]}] drive [dict get $row drive] \
        sites [dict get $row sites] kit [dict get $row kit]_[dict get $row drive] \
        dont_use [expr {[dict exists $row dont_use] && [dict get $row dont_use]}]]
    if {$latch} {
        dict set cell gating [deck::gating [dict get $row latch]]
    }
    if {$netlist eq ""} {
        dict set cell ports [deck::ports $name]
        dict set cell netlist [file join $root [deck::netlist $name]]
    } else {
        dict set cell ports [deck::ports $name $netlist]
        dict set cell netlist [file normalize $netlist]
    }
    return $cell
}

proc char::Latch {cell} {
    return [dict exists $cell gating]
}

# Cell dict of a kit cell, from its group in the kit Liberty.
proc char::describeKit {name group} {
    variable root
    set inputs {}
    set output ""
    foreach pin [liberty::groups $group pin] {
        switch -- [liberty::attribute $pin direction] {
            input {lappend inputs [liberty::name $pin]}
            output {
                set output [liberty::name $pin]
                set function [liberty::attribute $pin function]
            }
        }
    }
    if {$output eq ""} {
        error "kit cell $name has no output pin"
    }
    regexp {_(\d+)$} $name -> drive
    set cell [dict create name $name family kit inputs $inputs output $output \
        function $function drive $drive sites 0 kit $name]
    dict set cell ports [deck::ports $name]
    dict set cell netlist [file join $root [deck::netlist $name]]
    return $cell
}

# Slews (ns) and loads (pF) of the kit counterpart's own delay tables.
proc char::grid {counterpart output} {
    set pin [liberty::pin $counterpart $output]
    set timing [lindex [liberty::timings $pin] 0]
    if {$timing eq ""} {
        error "kit cell [liberty::name $counterpart] has no timing on $output"
    }
    set table [liberty::table $timing cell_fall]
    return [dict create slews [dict get $table index_1] loads [dict get $table index_2]]
}

# Constraint slews (ns) of the kit counterpart of a latch: the gate's
# (related) and the data's (constrained) of its setup tables, and the
# gate's of its pulse width table.
proc char::constraintGrid {counterpart gating} {
    set data [dict get $gating data]
    set gate [dict get $gating gate]
    set name [liberty::name $counterpart]
    set setup ""
    foreach timing [liberty::timings [liberty::pin $counterpart $data] $gate] {
        if {[string match setup_* [liberty::attribute $timing timing_type ""]]} {
            set setup [liberty::table $timing rise_constraint]
            break
        }
    }
    if {$setup eq "" || ![dict exists $setup index_2]} {
        error "kit cell $name has no setup table on $data"
    }
    set width ""
    foreach timing [liberty::timings [liberty::pin $counterpart $gate] $gate] {
        if {[liberty::attribute $timing timing_type ""] eq "min_pulse_width"} {
            set kind [expr {[dict get $gating open] ? "rise_constraint" : "fall_constraint"}]
            set width [liberty::table $timing $kind]
            break
        }
    }
    if {$width eq ""} {
        error "kit cell $name has no pulse width table on $gate"
    }
    return [dict create related [dict get $setup index_1] constrained [dict get $setup index_2] \
        pulse [dict get $width index_1]]
}

# Constraint grid reduced to the given indices on every axis.
proc char::reduceConstraints {constraints indices} {
    if {$indices eq ""} {
        return $constraints
    }
    set reduced {}
    dict for {axis values} $constraints {
        dict set reduced $axis [dict get [reduce [dict create slews $values loads $values] $indices] slews]
    }
    return $reduced
}

# Whether the kit's header defines the "ramp" driver waveform, which the
# cells then name as theirs. Without it the default straight ramp applies.
proc char::kitRamp {library} {
    foreach group [liberty::groups $library normalized_driver_waveform] {
        if {[liberty::attribute $group driver_waveform_name ""] eq "ramp"} {
            return 1
        }
    }
    return 0
}

proc char::Ramp {grid} {
    return [expr {[dict exists $grid ramp] && [dict get $grid ramp]}]
}

# Grid reduced to the given indices on both axes.
proc char::reduce {grid indices} {
    if {$indices eq ""} {
        return $grid
    }
    set reduced {}
    foreach axis {slews loads} {
        set values [dict get $grid $axis]
        set kept {}
        foreach index $indices {
            if {![string is integer -strict $index] || $index < 0 || $index >= [llength $values]} {
                error "grid index $index is outside 0..[expr {[llength $values] - 1}]"
            }
            lappend kept [lindex $values $index]
        }
        dict set reduced $axis $kept
    }
    return $reduced
}

# ---------------------------------------------------------------------------
# ngspice pool
# ---------------------------------------------------------------------------

# Writes the deck and .spiceinit into an emptied folder.
proc char::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list deck.sp $deck .spiceinit [deck::init]] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
}

# Runs ngspice in each folder of FOLDERS, LIMIT at a time, and returns
# folder -> output. Any failed process fails the whole set after the
# running ones end.
proc char::pool {folders limit} {
    variable queue
    variable running
    variable outputs
    variable failures
    variable event
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "--jobs takes a whole number of at least 1, not '$limit'"
    }
    set queue $folders
    set running {}
    set outputs {}
    set failures {}

    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $limit && ![llength $failures]} {
            Start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {[llength $failures] && ![dict size $running]} {
            break
        }
        vwait [namespace current]::event
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $outputs
}

proc char::Start {folder} {
    variable running
    global env
    set here [pwd]
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    cd $folder
    set failed [catch {open |[list {*}[auto_execok ngspice] -b deck.sp 2>@1] r} channel]
    cd $here
    unset env(SPICE_USERINIT_DIR)
    array set env $saved
    if {$failed} {
        error "ngspice did not start in $folder: $channel"
    }
    fconfigure $channel -blocking 0 -translation auto
    dict set running $channel [list $folder ""]
    fileevent $channel readable [list [namespace current]::Read $channel]
}

proc char::Read {channel} {
    variable running
    variable outputs
    variable failures
    variable event
    lassign [dict get $running $channel] folder text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $folder $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict unset running $channel
    set handle [open [file join $folder ngspice.log] w]
    puts -nonewline $handle $text
    close $handle
    if {$status} {
        lappend failures "[Label $folder]: ngspice failed ($message); see [file join $folder ngspice.log]"
    }
    dict set outputs $folder $text
    incr event
}

# CELL at CORNER, from a run folder build/char/CELL/CORNER.
proc char::Label {folder} {
    return "[file tail [file dirname $folder]] at [file tail $folder]"
}

# Output of one deck run alone in FOLDER.
proc char::simulate {folder deck} {
    prepare $folder $deck
    return [dict get [pool [list $folder] 1] $folder]
}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

# Measured figures of one cell at one corner, in Liberty units (ns, pF, pJ,
# nW): a dict of arcs, capacitance, idle and leakage.
proc char::collect {cell corner runs results} {
    set vdd [dict get $corner vdd]
    set label "[dict get $cell name] at [dict get $corner name]"
    set states [deck::states [dict get $cell inputs]]
    set keys [lmap run $runs {
        expr {[dict get $run kind] eq "arc" ? {delay slew final} : {final}}
    }]
    measure::complete $results [llength $runs] $keys [llength $states] \
        [list char::Point $label $runs]
    set powered [lmap port [dict get $cell ports] {
        if {[string toupper $port] ni {VPWR VPB}} continue
        string tolower $port
    }]

    set arcs {}
    set capacitance {}
    set idle {}
    foreach run $runs id [deck::Count $runs] {
        set values [dict get $results runs $id]
        lassign [deck::window $run [dict get $cell drive]] start middle stop
        set window [expr {$stop - $start}]
        set pin [dict get $run pin]
        set levels [dict merge [dict get $run side] [list $pin [dict get $run edge]]]
        set high [deck::evaluate [dict get $cell function] $levels]
        if {![measure::settled [dict get $values final] $vdd $high]} {
            error "[Point $label $runs $id]: the output ends at [format %.4g [dict get $values final]] V,\
                short of its swing, so the run is too short"
        }

        # Supply energy beyond the standing current, in J
        set charge 0.0
        foreach node $powered {
            set charge [expr {$charge - [dict get $values q$node] + [dict get $values i$node] * $window}]
        }
        set energy [expr {$vdd * $charge}]
        set node [string tolower $pin]
        set taken [expr {abs([dict get $values q$node] - [dict get $values i$node] * $window)}]

        set row [dict get $run row]
        set column [dict get $run column]
        set way [expr {$high ? "rise" : "fall"}]
        set edge [expr {[dict get $run edge] ? "rise" : "fall"}]
        if {[dict get $run kind] eq "idle"} {
            dict set idle $pin ${edge}_power $row [expr {$energy * 1e12}]
            continue
        }
        if {$high} {
            set energy [expr {$energy - [dict get $run load] * 1e-12 * $vdd * $vdd}]
        }
        set key [list $pin [dict get $run side]]
        if {![dict exists $arcs $key]} {
            dict set arcs $key [dict create pin $pin side [dict get $run side] \
                sense [dict get $run sense] tables {}]
        }
        set tables [dict get $arcs $key tables]
        dict set tables cell_$way $row $column [expr {[dict get $values delay] * 1e9}]
        dict set tables ${way}_transition $row $column [expr {[dict get $values slew] * 1e9}]
        dict set tables ${way}_power $row $column [expr {$energy * 1e12}]
        dict set arcs $key tables $tables

        # Pin capacitance at the first slew and load. Where a pin has several
        # side states, the largest charge is kept.
        if {$row == 0 && $column == 0} {
            set farads [expr {$taken / $vdd * 1e12}]
            if {![dict exists $capacitance $pin $edge] || $farads > [dict get $capacitance $pin $edge]} {
                dict set capacitance $pin $edge $farads
            }
        }
    }

    set leakage {}
    foreach state $states id [deck::Count $states] {
        lappend leakage [deck::when $state] [expr {[dict get $results leakage $id] * 1e9}]
    }
    return [dict create arcs [dict values $arcs] capacitance $capacitance idle $idle leakage $leakage]
}

proc char::Point {label runs id} {
    return "$label, run $id ([deck::describe [lindex $runs $id]])"
}

# Measured figures of a latch at one corner, in Liberty units: a dict of
# arcs, capacitance, idle, leakage ({when watts} in the leakage run's
# order) and constraints (setup, hold and width tables). QUICK is the slew
# of the edges that lead up to a measurement.
proc char::collectLatch {cell corner runs results quick} {
    set vdd [dict get $corner vdd]
    set label "[dict get $cell name] at [dict get $corner name]"
    set gating [dict get $cell gating]
    set states [deck::latchStates $gating [dict get $cell output]]
    set keys [lmap run $runs {
        switch -- [dict get $run kind] {
            follow - open {list delay0 slew0 final0 delay1 slew1 final1}
            quiet {list final0 final1}
            default {list}
        }
    }]
    measure::complete $results [llength $runs] $keys [llength $states] \
        [list char::Point $label $runs]
    set powered [lmap port [dict get $cell ports] {
        if {[string toupper $port] ni {VPWR VPB}} continue
        string tolower $port
    }]

    set arcs {}
    set capacitance {}
    set idle {}
    set constraints {}
    set responses {}
    foreach run $runs id [deck::Count $runs] {
        set values [dict get $results runs $id]
        set kind [dict get $run kind]
        set pin [dict get $run pin]
        set row [dict get $run row]
        set column [dict get $run column]
        set where [Point $label $runs $id]

        # Searches
        if {$kind in {capture pulse}} {
            if {![dict exists $results steps $id]} {
                error "$where: the search printed no runs"
            }
            set steps [dict get $results steps $id]
            if {$kind eq "capture"} {
                set found [measure::capture $steps [deck::captureBracket $run] $deck::searchSteps \
                    $vdd [expr {1 - [dict get $run edge]}] $where]
                Agrees $where $values setup [dict get $found setup]
                Agrees $where $values hold [expr {-[dict get $found hold]}]
                set way [expr {[dict get $run edge] ? "rise" : "fall"}]
                foreach check {setup hold} {
                    dict set constraints $check $way $row $column [expr {[dict get $found $check] * 1e9}]
                }
            } else {
                set found [measure::pulse $steps [deck::pulseBracket $run] $deck::searchSteps $vdd $where]
                Agrees $where $values width [dict get $found width]
                dict set constraints width 0 $row [expr {[dict get $found width] * 1e9}]
            }
            continue
        }

        # Windows: output rises then falls, or stands at 0
        lassign [deck::Timeline [deck::Steps $run $gating $quick] [dict get $run load] [dict get $cell drive]] \
            edges windows
        foreach window $windows index {0 1} {
            lassign $window start middle stop - level
            set high [expr {$kind ne "quiet" && $index == 0}]
            set final [dict get $values final$index]
            if {![measure::settled $final $vdd $high]} {
                error "$where: the output ends at [format %.4g $final] V in window $index,\
                    short of its swing, so the run is too short"
            }
            set length [expr {$stop - $start}]
            set charge 0.0
            foreach node $powered {
                set charge [expr {$charge - [dict get $values q$node$index] + [dict get $values i$node$index] * $length}]
            }
            set energy [expr {$vdd * $charge}]
            set node [string tolower $pin]
            set taken [expr {abs([dict get $values q$node$index] - [dict get $values i$node$index] * $length)}]
            set edge [expr {$level ? "rise" : "fall"}]
            if {$row == 0 && $column == 0} {
                set farads [expr {$taken / $vdd * 1e12}]
                if {![dict exists $capacitance $pin $edge] || $farads > [dict get $capacitance $pin $edge]} {
                    dict set capacitance $pin $edge $farads
                }
            }
            if {$kind eq "quiet"} {
                dict set idle $pin ${edge}_power $row [expr {$energy * 1e12}]
                continue
            }
            if {$high} {
                set energy [expr {$energy - [dict get $run load] * 1e-12 * $vdd * $vdd}]
            }
            set way [expr {$high ? "rise" : "fall"}]
            set delay [expr {[dict get $values delay$index] * 1e9}]
            dict set arcs $pin kind $kind
            dict set arcs $pin tables cell_$way $row $column $delay
            dict set arcs $pin tables ${way}_transition $row $column [expr {[dict get $values slew$index] * 1e9}]
            dict set arcs $pin tables ${way}_power $row $column [expr {$energy * 1e12}]
            if {$column == 0} {
                lappend responses [list [dict get $run slew] $delay]
            }
        }
    }

    # Searches read the output a settling time after their last edge ends,
    # which must leave the output's own response half of it.
    foreach pair $responses {
        lassign $pair slew delay
        if {$delay > $slew / 1.2 + $deck::latchSettle / 2} {
            error [format "%s: the output takes %.3g ns at a slew of %g ns and the lightest load,\
                too long for searches that read it %g ns after the last edge" \
                $label $delay $slew $deck::latchSettle]
        }
    }

    set leakage {}
    foreach state $states id [deck::Count $states] {
        lappend leakage [deck::when $state] [expr {[dict get $results leakage $id] * 1e9}]
    }
    set found [dict create capacitance $capacitance idle $idle leakage $leakage constraints $constraints]
    dict set found arcs [lmap pin [dict keys $arcs] {dict merge [dict get $arcs $pin] [list pin $pin]}]
    return $found
}

# Checks that the deck's own result agrees with the replayed search.
proc char::Agrees {where values key replayed} {
    if {![dict exists $values $key]} {
        error "$where: the search printed no $key"
    }
    set printed [dict get $values $key]
    if {abs($printed - $replayed) > max(1e-5 * abs($replayed), 1e-16)} {
        error [format "%s: the search printed %s %.6g s, and its runs give %.6g s" $where $key $printed $replayed]
    }
}

# Rows of a table stored as row -> column -> value.
proc char::Rows {table} {
    set rows {}
    foreach row [lsort -integer [dict keys $table]] {
        set values {}
        foreach column [lsort -integer [dict keys [dict get $table $row]]] {
            lappend values [dict get $table $row $column]
        }
        lappend rows $values
    }
    return $rows
}

# Mean of a list of numbers.
proc char::mean {values} {
    if {![llength $values]} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ---------------------------------------------------------------------------
# Liberty groups
# ---------------------------------------------------------------------------

proc char::Text {name value} {
    return [list a $name [liberty::quote $value]]
}

proc char::Number {name value} {
    return [list a $name [liberty::number $value]]
}

proc char::Group {type name items} {
    set arguments [expr {$name eq "" ? {} : [list [liberty::quote $name]]}]
    return [list g $type $arguments $items]
}

# Name of the delay template of GRID, as the kit names its own.
proc char::Template {grid} {
    return "del_1_[llength [dict get $grid slews]]_[llength [dict get $grid loads]]"
}

# Table group with its own indices.
proc char::Table {kind template grid rows} {
    set items [list [list c index_1 [list [liberty::series [dict get $grid slews]]]]]
    if {$template ne "power_inputs_1"} {
        lappend items [list c index_2 [list [liberty::series [dict get $grid loads]]]]
    }
    lappend items [list c values [lmap row $rows {liberty::series $row}]]
    return [Group $kind $template $items]
}

# Leakage, area, footprint and flags that open every cell group.
proc char::Heading {cell measured grid} {
    variable library
    variable siteWidth
    variable rowHeight
    set items {}
    set watts {}
    foreach {when value} [dict get $measured leakage] {
        lappend items [Group leakage_power "" [list [Number value $value] [Text when $when]]]
        lappend watts $value
    }
    lappend items [Number area [expr {[dict get $cell sites] * $siteWidth * $rowHeight}]] \
        [Text cell_footprint ${library}__[dict get $cell family]] \
        [Number cell_leakage_power [mean $watts]]
    if {[Ramp $grid]} {
        lappend items [Text driver_waveform_fall ramp] [Text driver_waveform_rise ramp]
    }

    # A family that mapping must never choose, nor resizing swap, however its
    # function matches: instances of it are made by name.
    if {[dict exists $cell dont_use] && [dict get $cell dont_use]} {
        lappend items [list a dont_touch true] [list a dont_use true]
    }
    return $items
}

# Supply pins of the netlist. A cell whose taps tie the wells to the rails
# has no bias pins.
proc char::SupplyPins {cell} {
    set ports [lmap port [dict get $cell ports] {string toupper $port}]
    set items {}
    foreach {pin type bias} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
        if {$pin ni $ports} continue
        set pgItems [list [Text pg_type $type]]
        if {$bias eq ""} {
            lappend pgItems [Text physical_connection device_layer]
        } elseif {$bias in $ports} {
            lappend pgItems [Text related_bias_pin $bias]
        }
        lappend items [Group pg_pin $pin [concat $pgItems [list [Text voltage_name $pin]]]]
    }
    return $items
}

# Items of an input pin up to its rise capacitance. The capacitance is the
# mean of the rising and falling input's charge over swing.
proc char::InputItems {cell measured grid pin clock} {
    variable maxTransition
    if {![dict exists $measured capacitance $pin rise] || ![dict exists $measured capacitance $pin fall]} {
        error "[dict get $cell name]: no capacitance was measured on $pin"
    }
    set rise [dict get $measured capacitance $pin rise]
    set fall [dict get $measured capacitance $pin fall]
    set pinItems [list [Number capacitance [mean [list $rise $fall]]] \
        [Text clock $clock] [Text direction input] [Number fall_capacitance $fall]]
    if {[dict exists $measured idle $pin]} {
        set power {}
        foreach kind {fall_power rise_power} {
            set values [lindex [Rows [list 0 [dict get $measured idle $pin $kind]]] 0]
            lappend power [Table $kind power_inputs_1 $grid [list $values]]
        }
        lappend pinItems [Group internal_power "" $power]
    }
    lappend pinItems [Number max_transition $maxTransition] \
        [Text related_ground_pin VGND] [Text related_power_pin VPWR] \
        [Number rise_capacitance $rise]
    return $pinItems
}

# Output pin group of the arcs ARCS, each a dict of pin, tables, when (the
# when items, or none), condition (its items) and type (timing sense and
# type items).
proc char::OutputPin {grid output function arcs} {
    set pinItems [list [Text direction output] [Text function $function]]
    set timings {}
    set slowest 0.0
    foreach arc $arcs {
        set pin [dict get $arc pin]
        set tables [dict get $arc tables]
        set power {}
        foreach kind {fall_power rise_power} {
            lappend power [Table $kind power_outputs_1 $grid [Rows [dict get $tables $kind]]]
        }
        lappend pinItems [Group internal_power "" [concat [lrange $power 0 0] \
            [list [Text related_pin $pin]] [lrange $power 1 1] [dict get $arc when]]]

        set timing {}
        foreach kind {cell_fall cell_rise fall_transition} {
            lappend timing [Table $kind [Template $grid] $grid [Rows [dict get $tables $kind]]]
        }
        lappend timing [Text related_pin $pin] \
            [Table rise_transition [Template $grid] $grid [Rows [dict get $tables rise_transition]]]
        lappend timing {*}[dict get $arc condition] {*}[dict get $arc type]
        lappend timings [Group timing "" $timing]
        foreach kind {rise_transition fall_transition} {
            foreach row [Rows [dict get $tables $kind]] {
                set slowest [expr {max($slowest, [tcl::mathfunc::max {*}$row])}]
            }
        }
    }
    lappend pinItems [Number max_capacitance [lindex [dict get $grid loads] end]] \
        [Number max_transition $slowest] \
        [Text power_down_function "(!VPWR + VGND)"] \
        [Text related_ground_pin VGND] [Text related_power_pin VPWR] {*}$timings
    return [Group pin $output $pinItems]
}

# Cell group of one characterised cell.
proc char::cellGroup {cell measured grid} {
    set items [Heading $cell $measured $grid]
    lappend items {*}[SupplyPins $cell]
    foreach pin [dict get $cell inputs] {
        lappend items [Group pin $pin [InputItems $cell $measured $grid $pin false]]
    }

    # Every side state keeps its own table, because a table holding only
    # the slowest one would make hold checks optimistic.
    set arcs [dict get $measured arcs]
    set described {}
    foreach arc $arcs {
        set pin [dict get $arc pin]
        set shared 0
        foreach other $arcs {
            incr shared [expr {[dict get $other pin] eq $pin}]
        }
        set condition {}
        set when {}
        if {$shared > 1} {
            set when [list [Text when [deck::when [dict get $arc side]]]]
            set condition [concat [list [Text sdf_cond [deck::sdf [dict get $arc side]]]] $when]
        }
        lappend described [dict create pin $pin tables [dict get $arc tables] when $when condition $condition \
            type [list [Text timing_sense [dict get $arc sense]] [Text timing_type combinational]]]
    }
    lappend items [OutputPin $grid [dict get $cell output] [dict get $cell function] $described]
    return [Group cell [dict get $cell name] $items]
}

# Names of a latch's constraint templates, as the kit names its own.
proc char::ConstraintTemplates {constraints} {
    set related [llength [dict get $constraints related]]
    set constrained [llength [dict get $constraints constrained]]
    set pulse [llength [dict get $constraints pulse]]
    return [list vio_${related}_${constrained}_1 constraint_${pulse}_0_1]
}

# Constraint table group over the related slews, and the constrained ones
# where given.
proc char::Constraint {kind template related constrained rows} {
    set items [list [list c index_1 [list [liberty::series $related]]]]
    if {$constrained ne ""} {
        lappend items [list c index_2 [list [liberty::series $constrained]]]
    }
    lappend items [list c values [lmap row $rows {liberty::series $row}]]
    return [Group $kind $template $items]
}

# Cell group of a characterised latch, in the kit's dlxtn form.
proc char::latchGroup {cell measured grid constraints} {
    set gating [dict get $cell gating]
    set data [dict get $gating data]
    set gate [dict get $gating gate]
    set open [dict get $gating open]
    lassign [ConstraintTemplates $constraints] vio pulse
    set items [Heading $cell $measured $grid]

    # State
    lappend items [list g latch [list [liberty::quote IQ] [liberty::quote IQ_N]] [list \
        [Text data_in $data] [Text enable [expr {$open ? $gate : "!$gate"}]]]]
    lappend items {*}[SupplyPins $cell]

    # Inputs: the data pin carries setup and hold against the closing
    # edge, and the gate pin the least open pulse
    set closing [expr {$open ? "falling" : "rising"}]
    set related [dict get $constraints related]
    set constrained [dict get $constraints constrained]
    foreach pin [dict get $cell inputs] {
        set pinItems [InputItems $cell $measured $grid $pin [expr {$pin eq $gate ? "true" : "false"}]]
        if {$pin eq $data && [dict exists $measured constraints setup]} {
            foreach check {setup hold} {
                set tables [dict get $measured constraints $check]
                lappend pinItems [Group timing "" [list \
                    [Constraint fall_constraint $vio $related $constrained [Rows [dict get $tables fall]]] \
                    [Text related_pin $gate] \
                    [Constraint rise_constraint $vio $related $constrained [Rows [dict get $tables rise]]] \
                    [Text timing_type ${check}_$closing]]]
            }
        }
        if {$pin eq $gate && [dict exists $measured constraints width]} {
            set kind [expr {$open ? "rise_constraint" : "fall_constraint"}]
            lappend pinItems [Group timing "" [list \
                [Constraint $kind $pulse [dict get $constraints pulse] "" [Rows [dict get $measured constraints width]]] \
                [Text related_output_pin [dict get $cell output]] [Text related_pin $gate] \
                [Text timing_type min_pulse_width]]]
        }
        lappend items [Group pin $pin $pinItems]
    }

    # Output: data arcs follow through the open latch, gate arcs load the
    # data on the opening edge
    set described {}
    foreach arc [dict get $measured arcs] {
        set pin [dict get $arc pin]
        if {$pin eq $gate} {
            set type [list [Text timing_sense non_unate] \
                [Text timing_type [expr {$open ? "rising_edge" : "falling_edge"}]]]
        } else {
            set type [list [Text timing_sense positive_unate] [Text timing_type combinational]]
        }
        lappend described [dict create pin $pin tables [dict get $arc tables] when {} condition {} type $type]
    }
    lappend items [OutputPin $grid [dict get $cell output] IQ $described]
    return [Group cell [dict get $cell name] $items]
}

# Library group of one corner holding CELLS (cell groups). CONSTRAINTS is
# the constraint grid of the latches among them, if any.
proc char::libraryGroup {corner grid cells {constraints ""}} {
    variable library
    variable maxTransition
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set counting [liberty::quote [join [lmap i [deck::Count [dict get $grid slews]] {expr {$i + 1}}] ", "]]
    set across [liberty::quote [join [lmap i [deck::Count [dict get $grid loads]] {expr {$i + 1}}] ", "]]

    set items [list \
        [list c technology [list [liberty::quote cmos]]] \
        [Text delay_model table_lookup] \
        [Text bus_naming_style {%s[%d]}] \
        [Text time_unit 1ns] \
        [Text voltage_unit 1V] \
        [Text leakage_power_unit 1nW] \
        [Text current_unit 1mA] \
        [Text pulling_resistance_unit 1kohm] \
        [list c capacitive_load_unit [list [liberty::number 1] [liberty::quote pf]]] \
        [Number default_cell_leakage_power 0] \
        [Number default_fanout_load 1] \
        [Number default_inout_pin_cap 0] \
        [Number default_input_pin_cap 0] \
        [Number default_max_transition $maxTransition] \
        [Number default_output_pin_cap 0] \
        [Number default_leakage_power_density 0] \
        [Text default_operating_conditions $name] \
        [Group operating_conditions $name [list [Number voltage $vdd] [Number process 1] \
            [Number temperature $temp] [Text tree_type balanced_tree]]]]

    # Templates
    lappend items \
        [Group power_lut_template power_inputs_1 [list \
            [Text variable_1 input_transition_time] [list c index_1 [list $counting]]]] \
        [Group power_lut_template power_outputs_1 [list \
            [Text variable_1 input_transition_time] [Text variable_2 total_output_net_capacitance] \
            [list c index_1 [list $counting]] [list c index_2 [list $across]]]] \
        [Group lu_table_template [Template $grid] [list \
            [Text variable_1 input_net_transition] [Text variable_2 total_output_net_capacitance] \
            [list c index_1 [list $counting]] [list c index_2 [list $across]]]]
    if {$constraints ne ""} {
        lassign [ConstraintTemplates $constraints] vio pulse
        set places {}
        foreach axis {related constrained pulse} {
            dict set places $axis [liberty::quote [join [lmap i [deck::Count [dict get $constraints $axis]] {expr {$i + 1}}] ", "]]
        }
        lappend items \
            [Group lu_table_template $vio [list \
                [Text variable_1 related_pin_transition] [Text variable_2 constrained_pin_transition] \
                [list c index_1 [list [dict get $places related]]] [list c index_2 [list [dict get $places constrained]]]]] \
            [Group lu_table_template $pulse [list \
                [Text variable_1 related_pin_transition] [list c index_1 [list [dict get $places pulse]]]]]
    }

    # Straight ramp whose 20-80% time is the slew, the same edge as the decks use
    if {[Ramp $grid]} {
        set ramp {}
        foreach slew [dict get $grid slews] {
            lappend ramp [liberty::series [list 0 [expr {$slew / 1.2}] [expr {$slew / 0.6}]]]
        }
        lappend items [Group lu_table_template driver_waveform_template [list \
            [Text variable_1 input_net_transition] [Text variable_2 normalized_voltage] \
            [list c index_1 [list [liberty::quote "1, 2"]]] [list c index_2 [list [liberty::quote "1, 2"]]]]]
        lappend items [Group normalized_driver_waveform driver_waveform_template [list \
            [list c index_1 [list [liberty::series [dict get $grid slews]]]] \
            [list c index_2 [list [liberty::series {0 0.5 1}]]] \
            [Text driver_waveform_name ramp] \
            [list c values $ramp]]]
    }

    # Supplies and thresholds
    foreach {port volts} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        lappend items [list c voltage_map [list [liberty::quote $port] [liberty::number $volts]]]
    }
    lappend items \
        [Text in_place_swap_mode match_footprint] \
        [Number input_threshold_pct_fall 50] \
        [Number input_threshold_pct_rise 50] \
        [Number nom_process 1] \
        [Number nom_temperature $temp] \
        [Number nom_voltage $vdd] \
        [Number output_threshold_pct_fall 50] \
        [Number output_threshold_pct_rise 50] \
        [Number slew_derate_from_library 1] \
        [Number slew_lower_threshold_pct_fall 20] \
        [Number slew_lower_threshold_pct_rise 20] \
        [Number slew_upper_threshold_pct_fall 80] \
        [Number slew_upper_threshold_pct_rise 80]
    return [Group library ${library}__$name [concat $items $cells]]
}

# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

# Run folder of a cell at a corner under WORK.
proc char::folder {work cell corner} {
    return [file join $work $cell $corner]
}

# Options of plans and characterise, with their defaults:
#   -jobs N              ngspice processes at once
#   -indices {i ..}      grid subset, the same indices on both axes
#   -constraints {i ..}  latch constraint grid subset, likewise
#   -parts {..}          any of arcs, idle, leakage and constraints (latches)
#   -steps N             least steps per transient run
#   -kit PATH            tt Liberty holding the counterparts
#   -work DIR            folder of the run folders
proc char::Options {given} {
    variable root
    variable kitCorner
    set options [dict create -jobs [Cores] -indices {} -parts {arcs idle leakage constraints} \
        -kit [kitLiberty $kitCorner] -steps "" -work [file join $root build char] -constraints {}]
    foreach {key value} $given {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

# Writes one deck per cell (cell dicts) and corner (names) and returns the
# plans: dicts of folder, cell, corner, grid, runs and parts.
proc char::plans {cells corners args} {
    set options [Options $args]
    set parsed [lmap name $corners {deck::corner $name}]
    set counterparts [lsort -unique [lmap cell $cells {dict get $cell kit}]]
    set kit [liberty::read [dict get $options -kit] {*}$counterparts]
    set parts [dict get $options -parts]

    set plans {}
    foreach cell $cells {
        set counterpart [liberty::cell $kit [dict get $cell kit]]
        set grid [reduce [grid $counterpart [dict get $cell output]] [dict get $options -indices]]
        dict set grid ramp [kitRamp $kit]
        set constraints ""
        if {[Latch $cell]} {
            set constraints [reduceConstraints [constraintGrid $counterpart [dict get $cell gating]] \
                [dict get $options -constraints]]
            set runs [deck::latchPlan [dict get $cell gating] [dict get $grid slews] [dict get $grid loads] \
                $constraints $parts]
        } else {
            set runs [deck::plan [dict get $cell inputs] [dict get $cell function] \
                [dict get $grid slews] [dict get $grid loads] $parts]
        }
        if {[dict get $options -steps] ne ""} {
            set runs [lmap run $runs {dict set run steps [dict get $options -steps]}]
        }
        foreach corner $parsed {
            set folder [folder [dict get $options -work] [dict get $cell name] [dict get $corner name]]
            if {[Latch $cell]} {
                set text [deck::latchText $cell $corner $runs [lindex [dict get $grid slews] 0] \
                    [expr {"leakage" in $parts}]]
            } else {
                set text [deck::text $cell $corner $runs [expr {"leakage" in $parts}]]
            }
            prepare $folder $text
            lappend plans [dict create folder $folder cell $cell corner $corner grid $grid \
                constraints $constraints runs $runs parts $parts]
        }
    }
    return $plans
}

# Measured figures of each plan from the pool's OUTPUTS, as
# corner -> cell name -> dict of cell, grid and measured.
proc char::gather {plans outputs} {
    set found {}
    foreach plan $plans {
        dict with plan {}
        set label "[dict get $cell name] at [dict get $corner name]"
        if {[catch {measure::parse [dict get $outputs $folder]} results]} {
            error "$label: [Where $results $runs]; see [file join $folder ngspice.log]"
        }
        if {[Latch $cell]} {
            set states [deck::latchStates [dict get $cell gating] [dict get $cell output]]
        } else {
            set states [deck::states [dict get $cell inputs]]
        }
        if {"leakage" ni $parts} {
            foreach id [deck::Count $states] {
                dict set results leakage $id 0.0
            }
        }
        if {[Latch $cell]} {
            set measured [collectLatch $cell $corner $runs $results [lindex [dict get $grid slews] 0]]
        } else {
            set measured [collect $cell $corner $runs $results]
        }
        dict set found [dict get $corner name] [dict get $cell name] \
            [dict create cell $cell grid $grid constraints $constraints measured $measured]
    }
    return $found
}

# Folders of PLANS, the costliest first, so that the pool does not end on
# one long process while the other workers stand idle. A plan costs its
# transients (a search counts its bisection steps) times the devices (X
# lines) of its cell's netlist, which is how the run time grows; plans of
# equal cost keep their order.
proc char::order {plans} {
    set costs {}
    foreach plan $plans {
        if {[catch {open [dict get $plan cell netlist]} handle]} {
            error "extracted netlist [dict get $plan cell netlist] is missing"
        }
        set devices [regexp -all -line -nocase {^x} [read $handle]]
        close $handle
        set transients [tcl::mathop::+ 0 {*}[lmap run [dict get $plan runs] {deck::transients $run}]]
        lappend costs [list [expr {$transients * max($devices, 1)}] [dict get $plan folder]]
    }
    return [lmap pair [lsort -integer -decreasing -index 0 $costs] {lindex $pair 1}]
}

# Characterises CELLS (cell dicts) at CORNERS (names); returns as gather.
proc char::characterise {cells corners args} {
    set plans [plans $cells $corners {*}$args]
    set outputs [pool [order $plans] [dict get [Options $args] -jobs]]
    return [gather $plans $outputs]
}

# Message with "run N" expanded into the run's point.
proc char::Where {message runs} {
    if {[regexp {^run (\d+)(.*)$} $message -> id rest] && $id < [llength $runs]} {
        return "run $id ([deck::describe [lindex $runs $id]])$rest"
    }
    return $message
}

proc char::Cores {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        return 1
    }
    return $cores
}

# Writes one Liberty file per corner into OUT and returns their paths.
proc char::write {found out} {
    variable library
    file mkdir $out
    set paths {}
    dict for {corner cells} $found {
        set groups {}
        set grid {}
        set constraints ""
        dict for {name entry} $cells {
            if {[Latch [dict get $entry cell]]} {
                lappend groups [latchGroup [dict get $entry cell] [dict get $entry measured] \
                    [dict get $entry grid] [dict get $entry constraints]]

                # The constraint templates serve every latch.
                if {$constraints ne "" && $constraints ne [dict get $entry constraints]} {
                    error "$name has another constraint grid than the latches before it"
                }
                set constraints [dict get $entry constraints]
            } else {
                lappend groups [cellGroup [dict get $entry cell] [dict get $entry measured] [dict get $entry grid]]
            }

            # The header's driver waveform and templates serve every cell.
            if {$grid ne "" && ([dict get $grid slews] ne [dict get $entry grid slews]
                    || [llength [dict get $grid loads]] != [llength [dict get $entry grid loads]])} {
                error "$name has another slew index or load count than the cells before it"
            }
            set grid [dict get $entry grid]
        }
        set path [file join $out ${library}__$corner.lib]
        liberty::write $path [libraryGroup [deck::corner $corner] $grid $groups $constraints] \
            "${library}__$corner.lib : written by char/characterise.tcl"
        lappend paths $path
    }
    return $paths
}

# Options given as --key value, checked against DEFAULTS, and the words
# left over: {options words}.
proc char::arguments {argv defaults} {
    set options $defaults
    set words {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[dict exists $options $word]} {
            if {![llength $argv]} {
                error "$word needs a value"
            }
            set argv [lassign $argv value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            error "unknown option $word"
        } else {
            lappend words $word
        }
    }
    return [list $options $words]
}

# Netlist of each cell in NAMES, from words CELL=PATH; the extracted
# netlist ("") for any cell they leave out.
proc char::Netlists {words names} {
    set found [dict create {*}[concat {*}[lmap name $names {list $name ""}]]]
    foreach word $words {
        if {![regexp {^([^=]+)=(.+)$} $word -> name path]} {
            error "--netlist takes CELL=PATH words, not '$word'"
        }
        if {$name ni $names} {
            error "--netlist names $name, which is not among the cells"
        }
        dict set found $name $path
    }
    return $found
}

proc char::main {argv} {
    lassign [arguments $argv [dict create --jobs [Cores] --corners "" --out "" --indices "" --netlist ""]] \
        options names
    if {![llength $names]} {
        error "usage: characterise.tcl --jobs N --corners \"CORNER ...\" --out DIR ?--netlist \"CELL=PATH ...\"? CELL ..."
    }
    foreach key {--corners --out} {
        if {[dict get $options $key] eq ""} {
            error "$key is required"
        }
    }
    set netlists [Netlists [dict get $options --netlist] $names]
    set cells [lmap name $names {describe $name [dict get $netlists $name]}]
    set found [characterise $cells [dict get $options --corners] \
        -jobs [dict get $options --jobs] -indices [dict get $options --indices]]
    foreach path [write $found [dict get $options --out]] {
        puts "wrote $path"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "characterise.tcl"} {
    if {[catch {char::main $argv} message]} {
        puts stderr "characterise.tcl: $message"
        exit 1
    }
}
