# ----------------------------------------------------------------------------
# compare.tcl : opshift_hd cells beside their kit counterparts
# ----------------------------------------------------------------------------

set compareHere [file dirname [file normalize [info script]]]
source [file join $compareHere calibrate.tcl]
source [file join [file dirname $compareHere] tcl datasheet.tcl]

namespace eval compare {
    variable corners     {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
    variable typical     tt_025C_1v80
    variable slew        0.05
    variable fanout      4
    variable indices     {1 3 5}
    variable mark        1.02
    variable polymorphic nornand2

    # A kit cell's capacitance, as our decks measure it, is known only after
    # its run. Each kit arc therefore runs at two loads around four times the
    # capacitance in the kit's Liberty, and its figures are read between them.
    variable bracket     {0.95 1.2}

    # A kit latch holds each leakage state for 1 ms, in ns. The nodes
    # between its stacked off devices settle only through leakage, and
    # after the 20 ns of make lib they still charge at over a hundred times
    # the cell's leakage. Our latch's fight current settles within that.
    variable latchHold   1e6

    # Figure kinds in the order of the tables, with unit and scale from
    # Liberty units. Setup and hold may be negative on either side.
    variable kinds {
        width       {label "Width"             noun width          unit sites scale 1    format %.0f}
        capacitance {label "Input capacitance" noun capacitance    unit fF    scale 1000 format %.2f}
        delay       {label "Delay"             noun delay          unit ps    scale 1000 format %.1f}
        slew        {label "Output slew"       noun slew           unit ps    scale 1000 format %.1f}
        energy      {label "Cycle energy"      noun "cycle energy" unit fJ    scale 1000 format %.2f}
        leakage     {label "Mean leakage"      noun leakage        unit pW    scale 1000 format %.3g}
        setup       {label "Setup"             noun setup          unit ps    scale 1000 format %.1f}
        hold        {label "Hold"              noun hold           unit ps    scale 1000 format %.1f}
        standing    {label "Mean leakage"      noun leakage        unit nW    scale 1    format significant}
    }

    # Causes of figures worse than the kit's past the mark: a glob of the
    # cell, a regular expression of the figure key ("delay B to Y rise") and
    # the text. The first match is taken, and a width with no match takes the
    # family's width_reason from cells/sizes.tcl.
    variable causes {
        opshift_hd__nor2_*  {^capacitance A$}
            "A drives the pull-up whose drain is Y, where the kit's A drives the one at VPWR, so its\
            gate couples to the full output swing. B's capacitance is below the kit's for the same\
            reason."
        opshift_hd__nor2_*  {^(delay|slew) B |^energy B$}
            "B drives the pull-up at VPWR and A the one at Y, the reverse of the kit's order, so every\
            edge on B also moves the node between the two pull-ups with Y. A is faster than the kit's A\
            and takes less energy for the same reason."
        opshift_hd__o21ai_1 {^capacitance B1$}
            "B1's pull-up is 1.00 um wide, where the kit's is 0.70 um."
        opshift_hd__o21ai_1 {^leakage$}
            "B1's pull-up is 1.00 um wide against the kit's 0.70 um and leaks while Y is low. At 100 C\
            the larger drain and source areas of B1's own diffusion run are the likely further share."
        opshift_hd__o21ai_1 {^(delay|slew|energy) }
            "Y carries the drain of B1's 1.00 um pull-up, where the kit's is 0.70 um, and the full drain\
            areas of B1's own diffusion run. The comparison load is also heavier, because B1's larger\
            capacitance raises the cell's mean."
        {opshift_hd__[ao]21*}   {^leakage$}
            "Attributed to the junction leakage of the larger drain and source areas of B1's own\
            diffusion run, which shows at 100 C only. At tt and ff the ratio is within the 2% mark."
        opshift_hd__nornand2_* {^width$}
            "The supply-sensing devices (NM2 in sixteen fingers, NM3, PM4 in four fingers over NM2,\
            and the two-finger G capacitor CG) and the two-inverter buffer are added to a NOR2, and the\
            lvt devices are kept apart from the hvt pull-ups."
        opshift_hd__nornand2_* {^delay .* fall$}
            "Y falls only after NM0 or NM1, in series with NM2, has pulled X down against the other\
            input's conducting pull-up, and then through two inverters."
        opshift_hd__nornand2_* {^delay .* rise$}
            "Y rises after a single 0.58/0.15 um hvt pull-up (PM0 or PM1) has lifted X, and then\
            through two inverters."
        opshift_hd__nornand2_* {^energy }
            "Each cycle also swings X and XB inside the cell, and X falls in a fight with the other\
            input's pull-up."
        opshift_hd__sdlxtn_* {^width$}
            "The cell holds three polymorphic gates of 43 sites each (the always-off gate and the two\
            gating gates) and four taps of its own, because no device of so wide a cell may lie more\
            than 15 um from a tap."
        opshift_hd__sdlxtn_* {^delay D }
            "D reaches the storage pair through the polymorphic gating gates, each of which restores\
            its ratioed node X through a two-inverter buffer, and Q follows through the storage NOR\
            gates and the output inverter. A falling Q waits for ID, then for the set gate's X to be\
            pulled down against a conducting pull-up, and then for both storage gates in turn. The\
            comparison load is also heavier, because D's capacitance raises the cell's mean."
        opshift_hd__sdlxtn_* {^delay GATE_N }
            "GATE_N passes two polymorphic gates in series, the always-off gate and then a gating gate,\
            each with its ratioed node X and two-inverter buffer, with IG between them. A falling Q\
            also waits for both storage gates in turn."
        opshift_hd__sdlxtn_* {^(setup|hold) }
            "GATE_N reaches the gating gates through the always-off gate and IG, later than D reaches\
            them, so the latch shuts well after the GATE_N edge and D must be held past it. The\
            same delay makes the setup negative."
        opshift_hd__sdlxtn_* {^standing$}
            "The polymorphic gates hold the static fight current of a NOR pull-down against a\
            conducting pull-up, one gating gate in every state and the always-off gate as well while\
            GATE_N is high. Over the sign-off's binding points this is 84.3 uA to 176.7 uA\
            at 1.80 V (signoff run signoff/sdlatch.toml on cd4d008). The kit's latch draws only\
            leakage."
    }
}

# ---------------------------------------------------------------------------
# Ratios and picks
# ---------------------------------------------------------------------------

proc compare::ratio {ours kit} {
    foreach value [list $ours $kit] {
        if {![string is double -strict $value]} {
            error "ratio of '$ours' to '$kit': '$value' is no number"
        }
    }
    if {$kit <= 0} {
        error "ratio of $ours to $kit: the kit's figure is not positive"
    }
    return [expr {double($ours) / $kit}]
}

# Whether a ratio puts our figure past the mark, every figure being better
# when smaller.
proc compare::worse {ratio} {
    variable mark
    return [expr {$ratio > $mark}]
}

# Whether a setup or hold of ours exceeds the kit's by more than the mark's
# share of the kit's magnitude. Where the kit's figure is positive this is
# the ratio's own test.
proc compare::exceeds {ours kit} {
    variable mark
    foreach value [list $ours $kit] {
        if {![string is double -strict $value]} {
            error "comparison of '$ours' with '$kit': '$value' is no number"
        }
    }
    return [expr {$ours - $kit > ($mark - 1) * abs($kit)}]
}

# Whether a record puts our figure past the mark.
proc compare::past {record} {
    if {[dict exists $record excess]} {
        return [exceeds [dict get $record ours] [dict get $record kit]]
    }
    return [worse [dict get $record ratio]]
}

# Record of RECORDS with the greatest ratio; the first of equal ones.
proc compare::worst {records} {
    return [calibrate::worst $records ratio "figures to pick the worst from"]
}

# ---------------------------------------------------------------------------
# Cells and Liberty files
# ---------------------------------------------------------------------------

# Plain cells, polymorphic cells and latches of NAMES, each as its size row.
proc compare::classify {names} {
    variable polymorphic
    set plain {}
    set special {}
    set latches {}
    foreach name $names {
        set row [sizes::cell $name]
        if {![dict exists $row kit]} {
            error "$name has no kit counterpart in cells/sizes.tcl"
        }
        if {[dict exists $row latch]} {
            lappend latches $row
        } elseif {[dict get $row family] eq $polymorphic} {
            lappend special $row
        } else {
            lappend plain $row
        }
    }
    return [list $plain $special $latches]
}

proc compare::counterpart {row} {
    return [dict get $row kit]_[dict get $row drive]
}

# Our Liberty of CORNER: the one make lib built, else the committed copy.
proc compare::ourLiberty {corner folders} {
    foreach folder $folders {
        set path [file join $folder opshift_hd__$corner.lib]
        if {[file exists $path]} {
            return $path
        }
    }
    error "no Liberty of $corner in [join $folders " or "]; run make lib"
}

# ---------------------------------------------------------------------------
# Kit runs
# ---------------------------------------------------------------------------

# Mean input capacitance of a Liberty cell group, in pF.
proc compare::meanCapacitance {group inputs} {
    return [char::mean [lmap input $inputs {liberty::capacitance [liberty::pin $group $input]}]]
}

# Deck of one kit cell (a char::describeKit dict) at one corner: the
# comparison runs at row 0 and, with GRID given, the calibration grid at
# rows 1 onward. Returns the plan.
proc compare::plan {cell corner kitGroup work {grid {}}} {
    variable slew
    variable fanout
    variable bracket
    set estimate [expr {$fanout * [meanCapacitance $kitGroup [dict get $cell inputs]]}]
    set loads [lmap share $bracket {expr {$share * $estimate}}]
    set runs [deck::plan [dict get $cell inputs] [dict get $cell function] [list $slew] $loads arcs]
    if {$grid ne ""} {
        foreach run [deck::plan [dict get $cell inputs] [dict get $cell function] \
                [dict get $grid slews] [dict get $grid loads] arcs] {
            dict incr run row
            lappend runs $run
        }
    }
    set folder [char::folder $work [dict get $cell name] $corner]
    set parsed [deck::corner $corner]
    char::prepare $folder [deck::text $cell $parsed $runs 1]
    return [dict create folder $folder cell $cell corner $parsed runs $runs loads $loads grid $grid]
}

# Cell dict of a kit latch, its gating read from the latch group of its
# Liberty.
proc compare::describeLatch {name group} {
    set state [liberty::group $group latch]
    set entry {}
    foreach {key attribute} {enable enable data data_in} {
        set value [liberty::attribute $state $attribute ""]
        if {$value eq ""} {
            error "kit latch $name has no $attribute in its latch group"
        }
        dict set entry $key $value
    }
    set cell [char::describeKit $name $group]
    dict set cell gating [deck::gating $entry]
    dict set cell dont_use 0
    return $cell
}

# Constraint point of our latch GROUP: the centre of its setup table's
# slews, and the lightest load and the first slew of its delay tables,
# which our searches and lead-up edges took.
proc compare::latchPoint {group gating output label} {
    set data [dict get $gating data]
    set gate [dict get $gating gate]
    set type setup_[expr {[dict get $gating open] ? "falling" : "rising"}]
    set found ""
    foreach timing [liberty::timings [liberty::pin $group $data] $gate] {
        if {[liberty::attribute $timing timing_type ""] eq $type} {
            set found [liberty::table $timing rise_constraint]
        }
    }
    if {$found eq "" || ![dict exists $found index_2]} {
        error "$label has no $type table on $data"
    }
    set delays ""
    foreach timing [liberty::timings [liberty::pin $group $output] $data] {
        set delays [liberty::table $timing cell_rise]
    }
    if {$delays eq ""} {
        error "$label has no timing from $data to $output"
    }
    return [dict create related [liberty::Middle [dict get $found index_1]] \
        constrained [liberty::Middle [dict get $found index_2]] \
        load [lindex [dict get $delays index_2] 0] quick [lindex [dict get $delays index_1] 0]]
}

# Deck of one kit latch at one corner: both arcs and the quiet runs at the
# comparison point, and one capture search for each data edge at POINT (as
# from latchPoint). Returns the plan.
proc compare::latchPlan {cell corner kitGroup work point} {
    variable slew
    variable fanout
    variable bracket
    variable latchHold
    set gating [dict get $cell gating]
    set estimate [expr {$fanout * [meanCapacitance $kitGroup [dict get $cell inputs]]}]
    set loads [lmap share $bracket {expr {$share * $estimate}}]
    set constraints [dict create related [list [dict get $point related]] \
        constrained [list [dict get $point constrained]] pulse {}]
    set runs [concat [deck::latchPlan $gating [list $slew] $loads {} {arcs idle}] \
        [deck::latchPlan $gating {} [list [dict get $point load]] $constraints constraints]]
    set folder [char::folder $work [dict get $cell name] $corner]
    set parsed [deck::corner $corner]
    char::prepare $folder [deck::latchText $cell $parsed $runs [dict get $point quick] 1 $latchHold]
    return [dict create folder $folder cell $cell corner $parsed runs $runs loads $loads grid {} \
        constraints $constraints quick [dict get $point quick]]
}

# Tables of MEASURED kept to rows FIRST to LAST, renumbered from 0.
proc compare::Slice {measured first last} {
    set arcs {}
    foreach arc [dict get $measured arcs] {
        set tables {}
        dict for {kind table} [dict get $arc tables] {
            dict for {row columns} $table {
                if {$row >= $first && $row <= $last} {
                    dict set tables $kind [expr {$row - $first}] $columns
                }
            }
        }
        dict set arc tables $tables
        lappend arcs $arc
    }
    dict set measured arcs $arcs
    return $measured
}

# Figures of each plan from the pool's OUTPUTS, as name -> corner -> dict
# of group (a Liberty cell group at the comparison runs, a latch's with its
# one constraint point) and, where the plan held a grid, calibration
# (char::collect figures on that grid).
proc compare::gather {plans outputs} {
    variable slew
    set found {}
    foreach plan $plans {
        set cell [dict get $plan cell]
        set corner [dict get $plan corner]
        set folder [dict get $plan folder]
        set label "[dict get $cell name] at [dict get $corner name]"
        if {[catch {measure::parse [dict get $outputs $folder]} results]} {
            error "$label: [char::Where $results [dict get $plan runs]]; see [file join $folder ngspice.log]"
        }
        set grid [dict create slews [list $slew] loads [dict get $plan loads]]
        if {[char::Latch $cell]} {
            set measured [char::collectLatch $cell $corner [dict get $plan runs] $results [dict get $plan quick]]
            dict set found [dict get $cell name] [dict get $corner name] \
                [dict create group [char::latchGroup $cell $measured $grid [dict get $plan constraints]]]
            continue
        }
        set measured [char::collect $cell $corner [dict get $plan runs] $results]
        set entry [dict create group [char::cellGroup $cell [Slice $measured 0 0] $grid]]
        if {[dict get $plan grid] ne ""} {
            dict set entry calibration [Slice $measured 1 [llength [dict get $plan grid slews]]]
        }
        dict set found [dict get $cell name] [dict get $corner name] $entry
    }
    return $found
}

# ---------------------------------------------------------------------------
# Figures at the comparison point
# ---------------------------------------------------------------------------

# Value of table KIND of GROUP at SLEW and LOAD, which must lie inside the
# table's index so that nothing is extrapolated.
proc compare::At {group kind slew load label} {
    set table [liberty::table $group $kind]
    foreach axis {index_1 index_2} value [list $slew $load] {
        set index [dict get $table $axis]
        set low [tcl::mathfunc::min {*}$index]
        set high [tcl::mathfunc::max {*}$index]
        if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
            error "$label: $kind is read at [format %.6g $value], outside its $axis $low to $high"
        }
    }
    return [liberty::at $table $slew $load]
}

# Figures of a Liberty cell group at the comparison slew and four times its
# own mean input capacitance: dict of load, capacitance (pin -> pF), arcs
# (pin -> edge -> delay, slew and when), energy (pin -> pJ and when) and
# leakage (nW). Arcs and energies of a pin with several side states are
# those of the slowest state and of the state that takes the most.
proc compare::figures {group inputs output vdd label} {
    variable slew
    variable fanout
    set load [expr {$fanout * [meanCapacitance $group $inputs]}]
    set found [dict create load $load leakage [liberty::leakage $group]]
    set pin [liberty::pin $group $output]
    foreach input $inputs {
        dict set found capacitance $input [liberty::capacitance [liberty::pin $group $input]]
        foreach edge {rise fall} {
            set slowest {}
            foreach timing [liberty::timings $pin $input] {
                set delay [At $timing cell_$edge $slew $load "$label, $input to $output"]
                if {$slowest eq "" || $delay > [dict get $slowest delay]} {
                    set slowest [dict create delay $delay when [liberty::attribute $timing when ""] \
                        slew [At $timing ${edge}_transition $slew $load "$label, $input to $output"]]
                }
            }
            if {$slowest eq ""} {
                error "$label has no timing from $input to $output"
            }
            dict set found arcs $input $edge $slowest
        }
        set most {}
        foreach power [liberty::groups $pin internal_power] {
            if {[liberty::attribute $power related_pin ""] ne $input} {
                continue
            }
            set energy [expr {$load * $vdd * $vdd}]
            foreach kind {rise_power fall_power} {
                set energy [expr {$energy + [At $power $kind $slew $load "$label, $input to $output"]}]
            }
            if {$most eq "" || $energy > [dict get $most energy]} {
                set most [dict create energy $energy when [liberty::attribute $power when ""]]
            }
        }
        if {$most eq ""} {
            error "$label has no internal power from $input to $output"
        }
        dict set found energy $input $most
    }
    return $found
}

# Records comparing OURS and KIT (both as from figures) of one cell at one
# corner: dicts of cell, corner, kind, label, ours, kit and ratio.
proc compare::records {name corner inputs output ours kit {kinds {capacitance delay slew energy leakage}}} {
    set found {}
    foreach kind $kinds {
        set pairs {}
        switch -- $kind {
            capacitance {
                foreach input $inputs {
                    lappend pairs $input [dict get $ours capacitance $input] [dict get $kit capacitance $input]
                }
            }
            delay - slew {
                foreach input $inputs {
                    foreach edge {rise fall} {
                        lappend pairs "$input to $output $edge" \
                            [dict get $ours arcs $input $edge $kind] [dict get $kit arcs $input $edge $kind]
                    }
                }
            }
            energy {
                foreach input $inputs {
                    lappend pairs $input [dict get $ours energy $input energy] [dict get $kit energy $input energy]
                }
            }
            leakage {
                lappend pairs "" [dict get $ours leakage] [dict get $kit leakage]
            }
        }
        foreach {label mine theirs} $pairs {
            lappend found [dict create cell $name corner $corner kind $kind label $label \
                ours $mine kit $theirs ratio [ratio $mine $theirs]]
        }
    }
    return $found
}

# Setup and hold of the data pin of a latch GROUP against its closing gate
# edge at POINT, in ns: dict of setup and hold, each of rise and fall (the
# data edge).
proc compare::constraints {group gating point label} {
    set data [dict get $gating data]
    set gate [dict get $gating gate]
    set closing [expr {[dict get $gating open] ? "falling" : "rising"}]
    set found {}
    foreach timing [liberty::timings [liberty::pin $group $data] $gate] {
        set type [liberty::attribute $timing timing_type ""]
        foreach check {setup hold} {
            if {$type ne "${check}_$closing"} continue
            if {[dict exists $found $check]} {
                error "$label has two $type groups on $data"
            }
            foreach edge {rise fall} {
                dict set found $check $edge [At $timing ${edge}_constraint [dict get $point related] \
                    [dict get $point constrained] "$label, $type of $data"]
            }
        }
    }
    foreach check {setup hold} {
        if {![dict exists $found $check]} {
            error "$label has no ${check}_$closing group on $data"
        }
    }
    return $found
}

# Records comparing a latch's figures, OURS and KIT (each a figures dict
# with constraints added): delays of every input, setup and hold of each
# data edge, and mean leakage in nW. Setup and hold carry their excess
# over the kit's, and a ratio only where both are positive.
proc compare::latchRecords {name corner inputs output data ours kit} {
    set found [records $name $corner $inputs $output $ours $kit delay]
    foreach check {setup hold} {
        foreach edge {rise fall} {
            lappend found [signedRecord $name $corner $check "$data $edge" \
                [dict get $ours constraints $check $edge] [dict get $kit constraints $check $edge]]
        }
    }
    lappend found [dict create cell $name corner $corner kind standing label "" \
        ours [dict get $ours leakage] kit [dict get $kit leakage] \
        ratio [ratio [dict get $ours leakage] [dict get $kit leakage]]]
    return $found
}

proc compare::signedRecord {name corner kind label ours kit} {
    foreach value [list $ours $kit] {
        if {![string is double -strict $value]} {
            error "$kind $label of $name at $corner: '$value' is no number"
        }
    }
    set ratio [expr {$ours > 0 && $kit > 0 ? double($ours) / $kit : ""}]
    return [dict create cell $name corner $corner kind $kind label $label ours $ours kit $kit \
        ratio $ratio excess [expr {$ours - $kit}]]
}

proc compare::widthRecord {row kitSites} {
    set sites [dict get $row sites]
    return [dict create cell [dict get $row name] corner all kind width label "" \
        ours $sites kit $kitSites ratio [ratio $sites $kitSites]]
}

# Fight and bias currents of a nornand2 drive at a corner, in uA, from the
# polymorphic sign-off's records at the corner's process and temperature.
proc compare::currents {records drive corner} {
    set parsed [deck::corner $corner]
    set where "[dict get $parsed process] temp=[dict get $parsed temp]"
    set found {}
    foreach figure {fight_current bias_current} {
        set values {}
        foreach record $records {
            if {[dict get $record row] eq "${figure}_$drive" && [dict get $record where] eq $where} {
                if {[dict get $record unit] ne "uA"} {
                    error "${figure}_$drive at $where is in [dict get $record unit], not uA"
                }
                lappend values [dict get $record value]
            }
        }
        if {[llength $values] != 1} {
            error "the polymorphic sign-off has [llength $values] values of ${figure}_$drive at $where, where one is read"
        }
        dict set found $figure [lindex $values 0]
    }
    return $found
}

# ---------------------------------------------------------------------------
# Causes
# ---------------------------------------------------------------------------

# Key of a record for the causes: "kind label", such as "delay B1 to Y rise".
proc compare::Key {record} {
    return [string trim "[dict get $record kind] [dict get $record label]"]
}

proc compare::cause {record} {
    variable causes
    foreach {cells figures text} $causes {
        if {[string match $cells [dict get $record cell]] && [regexp $figures [Key $record]]} {
            return $text
        }
    }
    if {[dict get $record kind] eq "width"} {
        set row [sizes::cell [dict get $record cell]]
        if {[dict exists $row width_reason]} {
            return [regsub -all {\s+} [dict get $row width_reason] " "]
        }
    }
    return ""
}

# Records past the mark, merged over corners: dicts of cell, kind, label,
# corners, ratio (the worst) or, for a setup or hold, excess (the worst)
# instead, and cause.
proc compare::pastMark {records} {
    set merged {}
    foreach record $records {
        if {![past $record]} {
            continue
        }
        set measure [expr {[dict exists $record excess] ? "excess" : "ratio"}]
        set value [dict get $record $measure]
        set key [list [dict get $record cell] [Key $record]]
        if {![dict exists $merged $key]} {
            dict set merged $key [dict create cell [dict get $record cell] kind [dict get $record kind] \
                label [dict get $record label] corners {} $measure $value cause [cause $record]]
        }
        set entry [dict get $merged $key]
        dict lappend entry corners [dict get $record corner]
        dict set entry $measure [expr {max([dict get $entry $measure], $value)}]
        dict set merged $key $entry
    }
    return [dict values $merged]
}

# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

# Points comparing the calibration figures MEASURED (char::collect on the
# grid at INDICES) with the kit group. A kit group without when stands for
# every side state of ours with its timing sense. Returns {points uncompared}:
# points are dicts of cell, pin, side, states, kind, ours, kit and error
# (signed, in percent).
proc compare::calibrate {name measured group output indices} {
    set pin [liberty::pin $group $output]
    set points {}
    set uncompared {}
    set used {}
    set states {}
    foreach arc [dict get $measured arcs] {
        dict incr states [dict get $arc pin]
    }
    foreach arc [dict get $measured arcs] {
        set related [dict get $arc pin]
        set when [deck::when [dict get $arc side]]
        set matched {}
        foreach timing [liberty::timings $pin $related] {
            set kitWhen [liberty::attribute $timing when ""]
            if {$kitWhen ne "" ? $kitWhen eq $when
                    : [liberty::attribute $timing timing_sense ""] eq [dict get $arc sense]} {
                lappend matched $timing
            }
        }
        if {[llength $matched] != 1} {
            lappend uncompared "our $related arc with $when: [llength $matched] kit timing groups match"
            continue
        }
        set timing [lindex $matched 0]
        lappend used $timing
        foreach kind {cell_rise cell_fall} {
            set table [liberty::table $timing $kind]
            foreach index $indices row [deck::Count $indices] {
                foreach other $indices column [deck::Count $indices] {
                    if {![dict exists $arc tables $kind $row $column]} {
                        error "$name: no $kind from $related with $when was measured at grid point $index,$other"
                    }
                    set ours [dict get $arc tables $kind $row $column]
                    set kit [lindex [dict get $table values] $index $other]
                    lappend points [dict create cell $name pin $related side $when \
                        states [dict get $states $related] kind $kind ours $ours kit $kit \
                        error [expr {100.0 * ($ours - $kit) / $kit}]]
                }
            }
        }
    }
    foreach timing [liberty::timings $pin] {
        if {$timing ni $used} {
            lappend uncompared "kit timing group from [liberty::attribute $timing related_pin ""]\
                ([liberty::attribute $timing timing_sense ""]): no arc of ours matches"
        }
    }
    return [list $points $uncompared]
}

# Summary of one cell's points: dict of points, median (of absolute errors,
# single-state arcs only), worst (the same) and ranges (pin -> list of side
# state and median signed error, for pins with several states).
proc compare::calibrationSummary {points} {
    set single {}
    set byState {}
    foreach point $points {
        if {[dict get $point states] == 1} {
            lappend single [expr {abs([dict get $point error])}]
        } else {
            dict lappend byState [list [dict get $point pin] [dict get $point side]] [dict get $point error]
        }
    }
    set summary [dict create points [llength $points] median {} worst {} ranges {}]
    if {[llength $single]} {
        dict set summary median [calibrate::median $single]
        dict set summary worst [tcl::mathfunc::max {*}$single]
    }
    set ranges {}
    dict for {key errors} $byState {
        lassign $key pin side
        dict lappend ranges $pin [list $side [calibrate::median $errors]]
    }
    dict set summary ranges $ranges
    return $summary
}

# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

proc compare::Shown {kind value} {
    variable kinds
    set scaled [expr {$value * [dict get $kinds $kind scale]}]
    if {[dict get $kinds $kind format] eq "significant"} {
        return [Significant $scaled]
    }
    return [format [dict get $kinds $kind format] $scaled]
}

# Worst of a merged past-the-mark entry: its ratio, or a setup or hold's
# excess over the kit's.
proc compare::Worst {entry} {
    if {[dict exists $entry excess]} {
        set kind [dict get $entry kind]
        return "+[Shown $kind [dict get $entry excess]] [Unit $kind]"
    }
    return [Ratio [dict get $entry ratio]]
}

# A ratio in thousandths, and one of a thousand or more in three figures.
proc compare::Ratio {value} {
    if {$value eq ""} {
        return "--"
    }
    if {$value >= 1000} {
        return [regsub {e\+0*} [format %.2e $value] e]
    }
    return [format %.3f $value]
}

# A positive value to three significant figures without an exponent.
proc compare::Significant {value} {
    if {$value <= 0} {
        return [format %.3g $value]
    }
    set places [expr {max(0, 2 - int(floor(log10($value))))}]
    return [format %.${places}f $value]
}

proc compare::Unit {kind} {
    variable kinds
    return [dict get $kinds $kind unit]
}

proc compare::Label {kind} {
    variable kinds
    return [dict get $kinds $kind label]
}

# Name of a record's figure, such as "B to Y rise delay" or "Width".
proc compare::Name {record} {
    variable kinds
    set kind [dict get $record kind]
    if {[dict get $record label] eq ""} {
        return [Label $kind]
    }
    return "[dict get $record label] [dict get $kinds $kind noun]"
}

# Items joined as in a sentence: "a, b and c".
proc compare::Series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] ", "] and [lindex $items end]"
}

proc compare::Number {value} {
    return [format %.2f $value]
}

# Table of RECORDS: corner, figure, unit, ours, kit and ratio.
proc compare::Table {records} {
    set rows {}
    foreach record $records {
        set kind [dict get $record kind]
        lappend rows [list [dict get $record corner] [Name $record] [Unit $kind] \
            [Shown $kind [dict get $record ours]] [Shown $kind [dict get $record kit]] \
            [Ratio [dict get $record ratio]]]
    }
    return [rst::table "16 30 8 12 12 10" {Corner Figure Unit Ours Kit Ratio} $rows]
}

# Rows of the figures past the mark, one for each cell and cause: cell,
# figures with their worst ratios, and cause.
proc compare::PastRows {past} {
    variable corners
    set groups {}
    foreach entry $past {
        set item "[Name $entry] [Worst $entry]"
        set where [dict get $entry corners]
        if {$where ne "all" && [llength $where] < [llength $corners]} {
            append item " ([join $where " and "] only)"
        }
        dict lappend groups [list [dict get $entry cell] [dict get $entry cause]] $item
    }
    set rows {}
    dict for {key items} $groups {
        lassign $key cell cause
        lappend rows [list $cell [join $items ", "] $cause]
    }
    return $rows
}

proc compare::document {plain special records polymorphic latches latchRecords latchNotes latchPoints calibration} {
    variable corners
    variable slew
    variable fanout
    variable mark
    variable indices
    variable typical
    variable kinds
    variable latchHold
    set percent [format %.0f [expr {($mark - 1) * 100}]]
    set calibrating [expr {[llength $latches] ? 6 : 5}]
    set title "opshift_hd against sky130_fd_sc_hd"
    set text ".. comparison.rst : written by char/compare.tcl\n\n"
    append text "[string repeat = [string length $title]]\n[rst::title $title =]\n"

    # Basis
    append text [rst::title "1 Basis" =] "\n"
    append text "Every plain cell of opshift_hd is compared with the sky130_fd_sc_hd cell of the same\
        function and drive, and each polymorphic cell with the kit's nor2 of the same drive. Both\
        cells of a pair are extracted by ``signoff extract signoff/opshift_hd.toml`` and measured by\
        the decks of char/deck.tcl, with the same thresholds, side states and input ramp. Our\
        figures are read from the Liberty files of ``make lib``. The kit cells are simulated by\
        ``make compare`` at the comparison point of each corner and, at $typical only, at the\
        calibration points of section $calibrating. They are never characterised over full tables.\n\n"
    append text "The comparison point is an input slew of [format %.0f [expr {$slew * 1000}]] ps and a\
        load of $fanout times the cell's own mean input capacitance at that corner. Our\
        capacitance is taken from our Liberty, and the kit cell's is measured by the same decks\
        in the same run as its other figures. Each kit arc is therefore run at two loads around\
        $fanout times the capacitance in the kit's Liberty, and its figures are interpolated\
        linearly between them. Our figures are interpolated in our Liberty tables.\n\n"
    append text "The figures are defined below. Each is given as ours, the kit's and the ratio of ours\
        to the kit's, so a ratio above 1 means that our cell is larger, slower or draws more.\n\n"
    set rows [list \
        [list [Label width] sites "cell width, ours from cells/sizes.tcl and the kit's from its LEF"] \
        [list [Label capacitance] fF "charge over swing, the mean of a rising and a falling input"] \
        [list [Label delay] ps "50% of the input to 50% of the output"] \
        [list [Label slew] ps "20% to 80% of the output, in the side state of the delay"] \
        [list [Label energy] fJ "supply energy of one rising and one falling output into the load,\
            with each state's static current times its time taken out"] \
        [list [Label leakage] pW "supply power, the mean over every input state"]]
    append text [rst::table "20 8 60" {Figure Unit Definition} $rows] "\n"
    append text "Where a pin has several side states (B1 of a21oi and o21ai), its delay and slew are\
        those of the slowest state, as in the datasheets, and its cycle energy that of the state\
        that takes the most. A single transition's internal energy is not compared, because the\
        kit's convention makes it negative for some falling outputs.\n\n"

    # Summary
    append text [rst::title "2 Summary" =] "\n"
    append text "The worst ratio of each figure over the [llength $plain] plain cells is listed below\
        for each corner, with the cell and the pin or arc that give it. Width does not depend on\
        the corner.\n\n"
    set rows {}
    foreach corner [concat all $corners] {
        foreach kind [dict keys $kinds] {
            set chosen [lmap record $records {
                if {[dict get $record corner] ne $corner || [dict get $record kind] ne $kind} continue
                set record
            }]
            if {![llength $chosen]} {
                continue
            }
            set record [worst $chosen]
            set where [dict get $record label]
            lappend rows [list $corner [Label $kind] [Ratio [dict get $record ratio]] \
                [dict get $record cell] [expr {$where eq "" ? "--" : $where}]]
        }
    }
    append text [rst::table "16 20 10 26 20" {Corner Figure "Worst ratio" Cell "Pin or arc"} $rows] "\n"

    set past [pastMark [concat $records [dict get $polymorphic records] $latchRecords]]
    if {[llength $past]} {
        append text "The figures in which our cell is worse than the kit's by more than $percent% are\
            listed below with their worst ratio over the corners and their cause. Each holds at\
            every corner unless the corners are named."
        set signed 0
        foreach entry $past {
            incr signed [dict exists $entry excess]
        }
        if {$signed} {
            append text " A setup or hold is given by the most that ours exceeds the kit's, since\
                either may be negative."
        }
        append text "\n\n"
        append text [rst::table "20 40 40" {Cell "Figures and worst ratios" Cause} [PastRows $past]] "\n"
    } else {
        append text "No figure of ours is worse than the kit's by more than $percent%.\n\n"
    }

    # Plain cells
    append text [rst::title "3 Plain cells" =] "\n"
    append text "Each plain cell is compared below with its kit counterpart at every corner.\n\n"
    set number 0
    foreach row $plain {
        set name [dict get $row name]
        append text [rst::title "3.[incr number] $name" -] "\n"
        append text "The cell is compared with [counterpart $row] in the table below.\n\n"
        append text [Table [lmap record $records {
            if {[dict get $record cell] ne $name} continue
            set record
        }]] "\n"
    }

    # Polymorphic cells
    append text [rst::title "4 Polymorphic cells" =] "\n"
    append text "The polymorphic cells are compared in their NOR mode, which is the mode of their\
        Liberty. Their input capacitance is not compared, but it sets their comparison load as for\
        the plain cells. Their cycle energy has the fight and bias currents taken out with the\
        other static currents, and those currents are listed apart at the end of this section.\n\n"
    set number 0
    foreach row $special {
        set name [dict get $row name]
        set chosen [lmap record [dict get $polymorphic records] {
            if {[dict get $record cell] ne $name} continue
            set record
        }]
        set width [lindex $chosen 0]
        append text [rst::title "4.[incr number] $name" -] "\n"
        append text "The cell is compared with [counterpart $row] in the table below. It is\
            [dict get $width ours] sites wide against [dict get $width kit], so its area is\
            [Number [dict get $width ratio]] times the kit cell's.\n\n"
        append text [Table $chosen] "\n"
    }
    append text "The static currents of the polymorphic cells are listed below beside the mean leakage\
        current of the kit's nor2. The fight current flows while A = 1 and B = 0 and the bias\
        current in every state. Both come from ``signoff run signoff/nornand.toml`` at the\
        corner's process and temperature and at 1.80 V. The kit's leakage current is its mean\
        leakage power over the supply of the corner.\n\n"
    set rows {}
    foreach entry [dict get $polymorphic currents] {
        lappend rows [list [dict get $entry cell] [dict get $entry corner] \
            [Number [dict get $entry fight_current]] [Number [dict get $entry bias_current]] \
            [dict get $entry kit] [format %.3g [expr {[dict get $entry kitLeakage] / [dict get $entry vdd] * 1e3}]]]
    }
    append text [rst::table "20 16 12 12 22 14" \
        {Cell Corner "Fight (uA)" "Bias (uA)" "Kit cell" "Kit leakage (pA)"} $rows] "\n"

    # Latches
    set number 0
    foreach row $latches {
        set name [dict get $row name]
        set chosen [lmap record $latchRecords {
            if {[dict get $record cell] ne $name} continue
            set record
        }]
        set width [lindex $chosen 0]
        set gating [deck::gating [dict get $row latch]]
        set data [dict get $gating data]
        set gate [dict get $gating gate]
        set closing [expr {[dict get $gating open] ? "falling" : "rising"}]
        set point [dict get $latchPoints $name $typical]
        foreach key {related constrained quick} {
            set $key [format %g [dict get $point $key]]
        }
        set load [format %g [expr {[dict get $point load] * 1000}]]
        if {!$number} {
            append text [rst::title "5 Self-destroying latch" =] "\n"
            append text "The latch is compared in its storing mode, above V_B, which is the mode of its\
                Liberty. Its kit counterpart is simulated by the characteriser's latch decks in one\
                process for each corner, which runs both arcs at the comparison point of section 1,\
                the quiet edges that complete its pin capacitances, one capture search for each\
                $data edge and the leakage states. The kit cell holds each leakage state for\
                [format %g [expr {$latchHold / 1e6}]] ms, against [format %g $deck::leakageHold] ns\
                in ``make lib``, because the nodes between its stacked off devices settle only\
                through leakage. Our latch's leakage is a fight current that settles within a few\
                ns. The latch is left out of the calibration of section $calibrating, which would\
                need the kit cell at every calibration point and its searches over their slews.\n\n"
        }
        append text [rst::title "5.[incr number] $name" -] "\n"
        append text "The delays from $data are those of the open latch, and those from $gate of its\
            opening edge. Setup and hold are those of $data against $gate $closing, which shuts the\
            latch, for each $data edge, at a slew of $related ns on $gate and $constrained ns on\
            $data, the centre of our constraint tables. The kit cell is searched there as ours was,\
            into the lightest load of our tables ($load fF) and with lead-up edges of $quick ns. A\
            setup or hold has a ratio only where both figures are positive, and counts as worse than\
            the kit's when ours exceeds it by more than $percent% of the kit's magnitude. The\
            leakage is given in nW, because ours holds the static fight current of the polymorphic\
            gates.\n\n"
        set notes [dict get $latchNotes $name]
        set currents [lmap corner $corners {
            format "%.1f uA to %.1f uA at %s" [dict get $notes $corner least] [dict get $notes $corner most] $corner
        }]
        append text "Its input capacitance is not compared, but it sets the comparison load as for the\
            other cells, which at $typical is [format %.1f [expr {[dict get $notes $typical ourLoad] * 1000}]]\
            fF for ours and [format %.1f [expr {[dict get $notes $typical kitLoad] * 1000}]] fF for the\
            kit's. Over its leakage states our Liberty gives the latch a supply current of\
            [Series $currents].\n\n"
        append text "The cell is compared with [counterpart $row] in the table below. It is\
            [dict get $width ours] sites wide against [dict get $width kit], so its area is\
            [Number [dict get $width ratio]] times the kit cell's.\n\n"
        append text [Table $chosen] "\n"
    }

    # Calibration
    append text [rst::title "$calibrating Characteriser calibration" =] "\n"
    set single {}
    set count 0
    set conditioned 0
    dict for {name entry} $calibration {
        incr count [llength [dict get $entry points]]
        incr conditioned [dict get $entry conditioned]
        foreach point [dict get $entry points] {
            if {[dict get $point states] == 1} {
                lappend single [expr {abs([dict get $point error])}]
            }
        }
    }
    append text "The characteriser was run on every kit counterpart at $typical at indices\
        [join $indices ", "] of the kit's own slew and load index, and its delays at those $count\
        points are compared below with the kit's Liberty tables. "
    if {$conditioned} {
        append text "$conditioned of the kit's timing groups carry a condition and are compared\
            with our side state of that condition. "
    }
    append text "A kit timing group without a condition is compared with every side state of ours\
        of the same timing sense. The median error is formed from pins with a single side state\
        only, and for a pin with several the median signed error of each state is given instead.\
        Over every kit cell the median error is [Number [calibrate::median $single]]%.\n\n"
    set rows {}
    set uncompared {}
    dict for {name entry} $calibration {
        set summary [calibrationSummary [dict get $entry points]]
        set ranges {}
        dict for {pin states} [dict get $summary ranges] {
            set sorted [lsort -real -index 1 $states]
            lassign [lindex $sorted 0] lowState low
            lassign [lindex $sorted end] highState high
            lappend ranges "$pin [format %+.1f $low]% ($lowState) to [format %+.1f $high]% ($highState)"
        }
        set median "--"
        set worst "--"
        if {[dict get $summary median] ne ""} {
            set median [Number [dict get $summary median]]
            set worst [Number [dict get $summary worst]]
        }
        lappend rows [list $name [dict get $summary points] $median $worst \
            [expr {[llength $ranges] ? [join $ranges ", "] : "--"}]]
        foreach item [dict get $entry uncompared] {
            lappend uncompared "$name: $item"
        }
    }
    append text [rst::table "26 8 12 12 42" \
        {"Kit cell" Points "Median error (%)" "Worst error (%)" "Pins with several side states"} $rows] "\n"
    if {[llength $uncompared]} {
        append text "The following were left uncompared:\n\n"
        foreach item $uncompared {
            append text "* $item\n"
        }
    } else {
        append text "Every kit timing group and every arc of ours was compared.\n"
    }
    return $text
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc compare::main {argv} {
    variable corners
    variable typical
    variable indices
    set root $char::root
    lassign [char::arguments $argv [dict create --jobs [char::Cores] \
        --out [file join $root doc comparison.rst] \
        --lib [list [file join $root build views lib] [file join $root lib]] \
        --values [file join $root build signoff nornand spec values.csv] \
        --work [file join $root build char compare]]] options names
    if {![llength $names]} {
        error "usage: compare.tcl --jobs N --out FILE CELL ..."
    }
    lassign [classify $names] plain special latches
    set all [concat $plain $special $latches]
    set counterparts [lsort -unique [lmap row [concat $plain $special] {counterpart $row}]]
    set kitLatches [lsort -unique [lmap row $latches {counterpart $row}]]

    # Inputs, every one read before the first run
    set ours {}
    set kits {}
    foreach corner $corners {
        dict set ours $corner [liberty::read [ourLiberty $corner [dict get $options --lib]] \
            {*}[lmap row $all {dict get $row name}]]
        dict set kits $corner [liberty::read [char::kitLiberty $corner] {*}$counterparts {*}$kitLatches]
    }
    set cells [lmap name $counterparts {
        char::describeKit $name [liberty::cell [dict get $kits $typical] $name]
    }]
    set kitSites {}
    foreach name [concat $counterparts $kitLatches] {
        dict set kitSites $name [datasheet::kit_sites $name]
    }

    # Our latch's constraint point at each corner, where its kit counterpart
    # runs its searches
    set latchCells {}
    set latchPoints {}
    foreach row $latches {
        set name [dict get $row name]
        set kit [counterpart $row]
        set cell [describeLatch $kit [liberty::cell [dict get $kits $typical] $kit]]
        dict set latchCells $name $cell
        foreach corner $corners {
            dict set latchPoints $name $corner [latchPoint [liberty::cell [dict get $ours $corner] $name] \
                [deck::gating [dict get $row latch]] [dict get $row output] "$name at $corner"]
        }
    }
    set values {}
    if {[llength $special]} {
        set values [datasheet::values [dict get $options --values]]
    }

    # Kit runs
    set plans {}
    foreach corner $corners {
        foreach cell $cells {
            set name [dict get $cell name]
            set grid {}
            if {$corner eq $typical} {
                set grid [char::reduce [char::grid [liberty::cell [dict get $kits $corner] $name] \
                    [dict get $cell output]] $indices]
            }
            lappend plans [plan $cell $corner [liberty::cell [dict get $kits $corner] $name] \
                [dict get $options --work] $grid]
        }
        dict for {name cell} $latchCells {
            set kit [dict get $cell name]
            lappend plans [latchPlan $cell $corner [liberty::cell [dict get $kits $corner] $kit] \
                [dict get $options --work] [dict get $latchPoints $name $corner]]
        }
    }
    set outputs [char::pool [char::order $plans] [dict get $options --jobs]]
    set measured [gather $plans $outputs]

    # Figures
    set records {}
    set polymorphic [dict create records {} currents {}]
    foreach row [concat $plain $special] {
        set name [dict get $row name]
        set kit [counterpart $row]
        set inputs [dict get $row inputs]
        set output [dict get $row output]
        set width [widthRecord $row [dict get $kitSites $kit]]
        set polymorphicRow [expr {$row ni $plain}]
        set kinds [expr {$polymorphicRow ? {delay energy} : {capacitance delay slew energy leakage}}]
        set found [list $width]
        foreach corner $corners {
            set vdd [dict get [deck::corner $corner] vdd]
            set mine [figures [liberty::cell [dict get $ours $corner] $name] $inputs $output $vdd "$name at $corner"]
            set theirs [figures [dict get $measured $kit $corner group] $inputs $output $vdd "$kit at $corner"]
            lappend found {*}[records $name $corner $inputs $output $mine $theirs $kinds]
            if {$polymorphicRow} {
                dict lappend polymorphic currents [dict merge [currents $values [dict get $row drive] $corner] \
                    [dict create cell $name corner $corner kit $kit kitLeakage [dict get $theirs leakage] vdd $vdd]]
            }
        }
        if {$polymorphicRow} {
            dict lappend polymorphic records {*}$found
        } else {
            lappend records {*}$found
        }
    }
    set latchRecords {}
    set latchNotes {}
    foreach row $latches {
        set name [dict get $row name]
        set kit [counterpart $row]
        set inputs [dict get $row inputs]
        set output [dict get $row output]
        set gating [deck::gating [dict get $row latch]]
        lappend latchRecords [widthRecord $row [dict get $kitSites $kit]]
        foreach corner $corners {
            set vdd [dict get [deck::corner $corner] vdd]
            set point [dict get $latchPoints $name $corner]
            set ourGroup [liberty::cell [dict get $ours $corner] $name]
            set found {}
            foreach who {ours theirs} group [list $ourGroup [dict get $measured $kit $corner group]] \
                    label [list "$name at $corner" "$kit at $corner"] {
                set figures [figures $group $inputs $output $vdd $label]
                dict set figures constraints [constraints $group $gating $point $label]
                dict set found $who $figures
            }
            lappend latchRecords {*}[latchRecords $name $corner $inputs $output [dict get $gating data] \
                [dict get $found ours] [dict get $found theirs]]

            # Loads, and our supply current over the leakage states in uA
            set currents [lmap state [liberty::groups $ourGroup leakage_power] {
                expr {[liberty::attribute $state value] / $vdd * 1e-3}
            }]
            if {![llength $currents]} {
                error "$name at $corner has no leakage states"
            }
            dict set latchNotes $name $corner [dict create ourLoad [dict get $found ours load] \
                kitLoad [dict get $found theirs load] least [tcl::mathfunc::min {*}$currents] \
                most [tcl::mathfunc::max {*}$currents]]
        }
    }

    # Calibration
    set calibration {}
    foreach cell $cells {
        set name [dict get $cell name]
        set group [liberty::cell [dict get $kits $typical] $name]
        lassign [calibrate $name [dict get $measured $name $typical calibration] \
            $group [dict get $cell output] $indices] points uncompared
        set conditioned 0
        foreach timing [liberty::timings [liberty::pin $group [dict get $cell output]]] {
            incr conditioned [expr {[liberty::attribute $timing when ""] ne ""}]
        }
        dict set calibration $name [dict create points $points uncompared $uncompared conditioned $conditioned]
    }

    # Figures past the mark
    set past [pastMark [concat $records [dict get $polymorphic records] $latchRecords]]
    set missing 0
    puts "figures worse than the kit past the mark: [llength $past]"
    foreach entry $past {
        set cause [dict get $entry cause]
        if {$cause eq ""} {
            incr missing
            set cause "(no cause given)"
        }
        puts [format "  %-24s %-24s %-40s %s  %s" [dict get $entry cell] [Name $entry] \
            [join [dict get $entry corners] ,] [Worst $entry] $cause]
    }
    if {$missing} {
        error "$missing figures worse than the kit past the mark have no cause in compare::causes"
    }

    set text [document $plain $special $records $polymorphic $latches $latchRecords $latchNotes $latchPoints \
        $calibration]
    set out [dict get $options --out]
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $out"
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare.tcl: $message"
        exit 1
    }
}
