# ----------------------------------------------------------------------------
# glitch_study.tcl : supply drop cases of the drawn nornand2 cells
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl rst.tcl]
source [file join $here glitch.tcl]
source [file join $here modes.tcl]

namespace eval glitchstudy {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable config   signoff/nornand.toml
    variable out      build/glitch
    variable samples  300
    variable corners  {tt ss ff}
    variable temps    {-40 25 100}
    variable levels   {0.9 0.8}
    variable drops    {1n 10n 100n 1u}
    variable mismatch {{ss -40} {tt -40}}
    variable gates    {t_rail_1 t_rail_ba_1 t_rail_2 t_rail_ba_2}
    variable kit      {t_kit_inv t_kit_d_q t_kit_gate_q}

    # Probes on copies of the extracted netlists at ss -40 C: a name, the
    # devices as model, w and l, and what they become
    variable probes {
        nm2_nfet_01v8     {nfet_01v8_lvt 0.42 0.18}  {model nfet_01v8}
        pullup_pfet_01v8  {pfet_01v8_hvt 0.58 0.15}  {model pfet_01v8}
        output_pfet_01v8  {pfet_01v8_hvt 0.57 0.15 pfet_01v8_hvt 1 0.15}  {model pfet_01v8}
        cg_double         {nfet_01v8_lvt 1.36 2.5}   {w 2.72}
    }
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Output of one signoff sim run into FOLDER. The command exits 1 when a row
# misses, which still counts as a finished run once it has printed its last
# line.
proc glitchstudy::sim {bench folder arguments} {
    variable root
    variable config
    set saved [pwd]
    cd $root
    set failed [catch {exec signoff sim $config $bench --out $folder {*}$arguments 2>@1} output options]
    cd $saved
    set code [expr {$failed ? [lindex [dict get $options -errorcode] end] : 0}]
    if {$code ni {0 1} || ![regexp -line {^Not a sign-off\.} $output]} {
        error "signoff sim $bench $arguments failed: [string range $output end-400 end]"
    }
    return $output
}

proc glitchstudy::cases {} {
    variable levels
    variable drops
    return [list --at level=[join $levels ,] --at drop=[join $drops ,]]
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

# Corner, drop, level, temperature and sample (0 for the nominal run) of a
# run folder's name, such as ss_drop_1n_level_0.8_temp_-40.0_sample_12.
proc glitchstudy::key {name} {
    if {![regexp {^([a-z]+)_drop_([0-9]+[nu])_level_([0-9.]+)_temp_(-?[0-9.]+)(?:_sample_([0-9]+))?$} \
            $name -> corner drop level temp sample]} {
        error "run folder $name names no corner, drop, level and temperature"
    }
    return [list $corner $drop [format %.2f $level] [expr {round($temp)}] [expr {$sample eq "" ? 0 : $sample}]]
}

# Figures of one post.log. Every figure of the bench must be there, each a
# number or failed.
proc glitchstudy::figures {path} {
    variable gates
    variable kit
    set found [waveform::figures $path glitch.tcl]
    foreach name [concat $gates $kit t_x_1 t_x_2 g_level_1 g_level_2] {
        if {![dict exists $found $name]} {
            error "[file tail [file dirname $path]]: no $name in post.log"
        }
    }
    return $found
}

# Key -> figures for every run folder of a glitch run.
proc glitchstudy::collect {folder} {
    set runs [glob -nocomplain -type d [file join $folder spec glitch *]]
    if {![llength $runs]} {
        error "no glitch runs under $folder"
    }
    set found [dict create]
    foreach run $runs {
        dict set found [key [file tail $run]] [figures [file join $run post.log]]
    }
    return $found
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc glitchstudy::nanoseconds {drop} {
    return [dict get {1n 1 10n 10 100n 100 1u 1000} $drop]
}

# Time of a gate figure after the supply has reached its level, never below
# zero, or failed.
proc glitchstudy::after {value drop} {
    if {$value eq "failed"} {
        return failed
    }
    return [expr {max(double($value) - [nanoseconds $drop], 0.0)}]
}

# Greatest time after the level over the four gate cases of one run, as a
# multiple of the kit inverter's time in the same run: the multiple and the
# case, "failed" with the case where a gate or the inverter failed.
proc glitchstudy::multiple {figures drop} {
    variable gates
    set inverter [dict get $figures t_kit_inv]
    set worst {}
    foreach gate $gates {
        set time [after [dict get $figures $gate] $drop]
        if {$time eq "failed" || $inverter eq "failed"} {
            return [list failed $gate]
        }
        set ratio [expr {double($time) / $inverter}]
        if {$worst eq "" || $ratio > [lindex $worst 0]} {
            set worst [list $ratio $gate]
        }
    }
    return $worst
}

# The greater of two multiples, where failed is above any number.
proc glitchstudy::worse {first second} {
    if {$first eq ""} {
        return $second
    }
    if {[lindex $first 0] eq "failed"} {
        return $first
    }
    if {[lindex $second 0] eq "failed" || [lindex $second 0] > [lindex $first 0]} {
        return $second
    }
    return $first
}

proc glitchstudy::shown {value {format %.1f}} {
    if {$value eq "failed"} {
        return none
    }
    return [format $format $value]
}

proc glitchstudy::label {gate} {
    return [dict get {t_rail_1 "X1, A = 1" t_rail_ba_1 "X1, B = 1" t_rail_2 "X2, A = 1" t_rail_ba_2 "X2, B = 1"} $gate]
}

# ---------------------------------------------------------------------------
# Probes
# ---------------------------------------------------------------------------

# Extracted netlist with the probe's devices changed. Each device line of
# the given model, w and l gets the new model or width.
proc glitchstudy::edit {text devices change} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        foreach {model w l} $devices {
            if {[regexp "^X\\S+ .* sky130_fd_pr__$model .*\\mw=$w l=$l\\M" $line]} {
                lassign $change what value
                if {$what eq "model"} {
                    regsub "sky130_fd_pr__$model " $line "sky130_fd_pr__$value " line
                } else {
                    regsub "\\mw=$w " $line "w=$value " line
                }
                incr count
            }
        }
        lappend lines $line
    }
    if {!$count} {
        error "no device $devices in the extracted netlists"
    }
    return [join $lines \n]
}

# Copies a run folder, changes its cells and runs ngspice in it as signoff
# sim does, with the start-up file of the run that made it.
proc glitchstudy::rerun {from to devices change init} {
    file delete -force $to
    file mkdir [file dirname $to]
    file copy $from $to
    foreach name [glob -nocomplain -directory $to *.txt post.log] {
        file delete $name
    }
    set path [file join $to cells.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[llength $devices]} {
        set text [edit $text $devices $change]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set saved [pwd]
    cd $to
    set ::env(SPICE_USERINIT_DIR) $init
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    unset ::env(SPICE_USERINIT_DIR)
    cd $saved
    if {$failed} {
        error "ngspice failed in $to: $message"
    }
}

# Glitch and modes figures at ss -40 C of the drawn cells and of each probe:
# name -> {glitch level -> figures} {modes figures}.
proc glitchstudy::probe {root} {
    variable probes
    variable out
    set folder [file join $root $out]
    set glitchRuns [file join $folder nominal_ss spec glitch]
    set modesRun [file join $folder modes_ss spec modes ss_temp_-40.0]
    set found [dict create]
    foreach {name devices change} [concat {drawn {} {}} $probes] {
        set runs [dict create]
        foreach level {0.90 0.80} {
            set source [file join $glitchRuns ss_drop_1n_level_[expr {$level == 0.9 ? 0.9 : 0.8}]_temp_-40.0]
            set target [file join $folder probes ${name}_glitch_$level]
            rerun $source $target $devices $change [file join $folder nominal_ss spice]
            dict set runs $level [glitch::figures $target]
        }
        set target [file join $folder probes ${name}_modes]
        rerun $modesRun $target $devices $change [file join $folder modes_ss spice]
        dict set found $name [list $runs [modes::figures $target]]
    }
    return $found
}

# Threshold and drain current of one pull-up (pfet_01v8_hvt of 0.58/0.15
# um) at V_SG = V and V_SD = V/2, for each supply V, at a corner and
# -40 C, with the models of that corner's nominal glitch run: supply ->
# {vth id}.
proc glitchstudy::pullup {root corner} {
    variable out
    set folder [file join $root $out pullup_$corner]
    file delete -force $folder
    file mkdir $folder
    set source [file join $root $out nominal_$corner spec glitch ${corner}_drop_1n_level_0.9_temp_-40.0 run.sp]
    set handle [open $source]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match ".include cells.spice*" $line]} {
            break
        }
        lappend lines $line
    }
    close $handle
    set device @m.xp.msky130_fd_pr__pfet_01v8_hvt
    lappend lines \
        "xp drain 0 source source sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15" \
        "vsource source 0 1.8" "vdrain drain 0 0.9" ".control" "foreach supply 1.8 0.9 0.8" \
        "alter vsource dc \$supply" "let half = \$supply / 2" "alter vdrain dc half" "op" \
        "echo supply \$supply" "print $device\[vth\] $device\[id\]" "end" ".endc" ".end"
    set handle [open [file join $folder pullup.sp] w]
    puts $handle [join $lines \n]
    close $handle

    set saved [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) [file join $root $out nominal_$corner spice]
    set failed [catch {exec ngspice -b pullup.sp 2>@1} output]
    unset ::env(SPICE_USERINIT_DIR)
    cd $saved
    if {$failed} {
        error "ngspice failed on the pull-up at $corner: [string range $output end-300 end]"
    }
    return [pullupFigures $output $corner]
}

# Threshold and current of each supply in the output of the pull-up run
proc glitchstudy::pullupFigures {output corner} {
    set found [dict create]
    foreach {all supply vth id} [regexp -all -inline -line \
            {^supply (\S+)\n.*\[vth\] = (\S+)\n.*\[id\] = (\S+)$} $output] {
        if {![waveform::Number $vth] || ![waveform::Number $id]} {
            error "the pull-up run at $corner printed '$vth' and '$id' at $supply V"
        }
        dict set found $supply [list $vth $id]
    }
    if {[lsort [dict keys $found]] ne {0.8 0.9 1.8}} {
        error "the pull-up run at $corner printed [dict size $found] of 3 supplies"
    }
    return $found
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc glitchstudy::nominalTable {runs} {
    variable corners
    variable temps
    variable levels
    variable drops
    variable gates
    variable kit
    set rows {}
    foreach corner $corners {
        foreach temp $temps {
            foreach level $levels {
                foreach drop $drops {
                    set figures [dict get $runs [list $corner $drop [format %.2f $level] $temp 0]]
                    set cells [list "$corner, $temp C" [format %.2f $level] [nanoseconds $drop]]
                    foreach name [concat $gates $kit] {
                        lappend cells [shown [dict get $figures $name]]
                    }
                    lassign [multiple $figures $drop] ratio
                    lappend cells [shown $ratio %.2f]
                    lappend rows $cells
                }
            }
        }
    }
    return [rst::table "9 7 7 8 8 8 8 8 8 9 9" {Point "Level (V)" "Drop (ns)" "X1, A = 1 (ns)" \
        "X1, B = 1 (ns)" "X2, A = 1 (ns)" "X2, B = 1 (ns)" "inv_1 (ns)" "dlxtn_1 D (ns)" \
        "dlxtn_1 GATE_N (ns)" "Worst multiple"} $rows]
}

# X and G of X1, A = 1, B = 0 beside its output at one point.
proc glitchstudy::mechanismTable {runs corner temp} {
    variable levels
    variable drops
    set rows {}
    foreach level $levels {
        foreach drop $drops {
            set figures [dict get $runs [list $corner $drop [format %.2f $level] $temp 0]]
            lappend rows [list [format %.2f $level] [nanoseconds $drop] [dict get $figures g_level_1] \
                [shown [dict get $figures t_x_1]] [shown [dict get $figures t_rail_1]] \
                [shown [dict get $figures t_kit_inv]]]
        }
    }
    return [rst::table "10 10 14 14 14 14" {"Level (V)" "Drop (ns)" "G at the level (V)" \
        "X settled (ns)" "Y settled (ns)" "inv_1 (ns)"} $rows]
}

# Worst multiple at each point with its case.
proc glitchstudy::worstTable {runs} {
    variable corners
    variable temps
    variable levels
    variable drops
    set rows {}
    foreach corner $corners {
        foreach temp $temps {
            set worst {}
            foreach level $levels {
                foreach drop $drops {
                    set figures [dict get $runs [list $corner $drop [format %.2f $level] $temp 0]]
                    lassign [multiple $figures $drop] ratio gate
                    set candidate [list $ratio $gate $level $drop $figures]
                    set worst [worse $worst $candidate]
                }
            }
            lassign $worst ratio gate level drop figures
            lappend rows [list "$corner, $temp C" [shown $ratio %.2f] \
                "[label $gate], [nanoseconds $drop] ns to [format %.2f $level] V" \
                [shown [after [dict get $figures $gate] $drop]] [shown [dict get $figures t_kit_inv]]]
        }
    }
    return [rst::table "12 10 30 14 14" {Point "Worst multiple" Case "Gate after the level (ns)" \
        "inv_1 (ns)"} $rows]
}

# Per point, level and drop over the samples: failures and greatest time of
# each gate case, the kit inverter's range and the worst multiple.
proc glitchstudy::mismatchTable {runs corner temp} {
    variable levels
    variable drops
    variable gates
    variable samples
    set rows {}
    foreach level $levels {
        foreach drop $drops {
            set failures [dict create]
            set greatest [dict create]
            set least ""
            set most ""
            set worst {}
            set count 0
            set unsettled 0
            set kitFailures {0 0 0}
            dict for {key figures} $runs {
                lassign $key c d l t sample
                if {$c ne $corner || $t != $temp || $d ne $drop || $l ne [format %.2f $level] || $sample == 0} {
                    continue
                }
                incr count
                foreach gate $gates {
                    set value [dict get $figures $gate]
                    if {$value eq "failed"} {
                        dict incr failures $gate
                    } elseif {![dict exists $greatest $gate] || $value > [dict get $greatest $gate]} {
                        dict set greatest $gate $value
                    }
                }
                foreach name {t_kit_inv t_kit_d_q t_kit_gate_q} index {0 1 2} {
                    if {[dict get $figures $name] eq "failed"} {
                        lset kitFailures $index [expr {[lindex $kitFailures $index] + 1}]
                    }
                }
                set inverter [dict get $figures t_kit_inv]
                if {$inverter ne "failed"} {
                    if {$least eq "" || $inverter < $least} {
                        set least $inverter
                    }
                    if {$most eq "" || $inverter > $most} {
                        set most $inverter
                    }
                }
                set candidate [multiple $figures $drop]
                if {[lindex $candidate 0] eq "failed"} {
                    incr unsettled
                } else {
                    set worst [worse $worst $candidate]
                }
            }
            if {$count != $samples} {
                error "$corner, $temp C, $drop to $level V holds $count samples, not $samples"
            }
            set cells [list [format %.2f $level] [nanoseconds $drop]]
            foreach gate $gates {
                set failed [expr {[dict exists $failures $gate] ? [dict get $failures $gate] : 0}]
                set top [expr {[dict exists $greatest $gate] ? [format %.1f [dict get $greatest $gate]] : "none"}]
                lappend cells "$failed, $top"
            }
            if {$worst eq ""} {
                set shownWorst none
            } else {
                set shownWorst [format %.2f [lindex $worst 0]]
            }
            lappend cells "[shown $least] to [shown $most]" [join $kitFailures {, }] $shownWorst $unsettled
            lappend rows $cells
        }
    }
    return [rst::table "7 7 11 11 11 11 12 10 8 8" {"Level (V)" "Drop (ns)" "X1, A = 1" "X1, B = 1" \
        "X2, A = 1" "X2, B = 1" "inv_1 (ns)" "Kit unsettled" "Worst multiple" "Samples unsettled"} $rows]
}

proc glitchstudy::pullupTable {found} {
    set rows {}
    dict for {corner supplies} $found {
        set cells [list "$corner, -40 C" [format %.3f [lindex [dict get $supplies 1.8] 0]]]
        foreach supply {1.8 0.9 0.8} {
            set current [expr {[lindex [dict get $supplies $supply] 1] * 1e9}]
            if {$current >= 100} {
                lappend cells [format %.0f $current]
            } else {
                lappend cells [format %.3g $current]
            }
        }
        lappend rows $cells
    }
    return [rst::table "14 14 14 14 14" {Point "Threshold (V)" "Current at 1.80 V (nA)" \
        "Current at 0.90 V (nA)" "Current at 0.80 V (nA)"} $rows]
}

proc glitchstudy::probeTable {found} {
    set rows {}
    dict for {name pair} $found {
        lassign $pair runs modes
        set cells [list $name]
        foreach level {0.90 0.80} {
            set figures [dict get $runs $level]
            foreach gate {t_rail_1 t_rail_2} {
                lappend cells [shown [dict get $figures $gate]]
            }
        }
        foreach figure {vb_ab_1 vb_ab_2 nand_floor_1 idd_fight_1 idd_bias_1} {
            set value [dict get $modes $figure]
            if {[string is double -strict $value]} {
                set value [format %.3f $value]
            }
            lappend cells $value
        }
        lappend rows $cells
    }
    return [rst::table "16 8 8 8 8 8 8 8 8 8" {Netlist "X1, 0.90 V (ns)" "X2, 0.90 V (ns)" \
        "X1, 0.80 V (ns)" "X2, 0.80 V (ns)" "vb_ab_1 (V)" "vb_ab_2 (V)" "NAND floor X1 (V)" \
        "Fight X1 (uA)" "Bias X1 (uA)"} $rows]
}

proc glitchstudy::report {commit written nominal mismatchRuns probes pullups} {
    variable samples
    variable mismatch
    set text ".. nornand_glitch_tables.rst : written by benches/glitch_study.tcl (make glitch)\n\n"
    append text "Runs of make glitch on commit $commit"
    if {$written ne $commit} {
        append text ", read again with GLITCH_FLAGS=--saved on commit $written, which reran the\
            probes and the pull-up operating points"
    }
    append text ".\n\n"
    append text "[rst::title {Binding points} -]\n"
    append text "Times from the start of the drop to Y within 10% of its rail, and for the kit\
        cells from their input's switch at the end of the drop. The worst multiple is the\
        greatest time of the four gate cases after the supply reached its level, over the\
        inverter's time. None marks a case that did not settle within the 2 us hold.\n\n"
    append text [nominalTable $nominal]\n
    append text "The worst case at each point is listed below.\n\n"
    append text [worstTable $nominal]\n
    append text "At ss, -40 C the node G of X1 where the supply reaches its level, and the times\
        from the start of the drop to X and to Y within 10% of the rail, with A = 1, B = 0, are\
        listed below.\n\n"
    append text [mechanismTable $nominal ss -40]\n
    foreach point $mismatch {
        lassign $point corner temp
        append text "[rst::title "$samples samples at $corner, $temp C" -]\n"
        append text "Each gate column gives the samples that did not settle within the hold and the\
            greatest time of the others (ns). The kit column counts the samples in which inv_1, the\
            D path and the GATE_N path of dlxtn_1 did not settle. The worst multiple is taken sample\
            by sample over the samples in which the inverter and all four gate cases settled, and\
            the last column counts the other samples.\n\n"
        append text [mismatchTable $mismatchRuns $corner $temp]\n
    }
    append text "[rst::title {Pull-up at the held supply} -]\n"
    append text "The threshold and drain current of one pull-up (pfet_01v8_hvt, 0.58/0.15 um)\
        with its gate at ground, its source at the supply and its drain at half the supply, from\
        an operating point of the model at -40 C, are listed below.\n\n"
    append text [pullupTable $pullups]\n
    append text "[rst::title {Probes at ss, -40 C} -]\n"
    append text "Nominal extracted cells with devices changed, after drops of 1 ns, with the modes\
        bench at the same point. The fight and bias currents are the supply currents of X1 at\
        1.80 V with A = 1, B = 0 and with A = B = 0.\n\n"
    append text [probeTable $probes]
    return $text
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc glitchstudy::main {target {saved 0}} {
    variable root
    variable out
    variable corners
    variable temps
    variable samples
    variable mismatch
    set stamp [file join $root $out commit.txt]

    # With --saved the runs of an earlier make glitch are read again, and
    # the probes rerun on them.
    if {$saved} {
        if {![file readable $stamp]} {
            error "no saved runs: $stamp is missing"
        }
        set handle [open $stamp]
        set commit [string trim [read $handle]]
        close $handle
    } else {
        set commit [string trim [exec git -C $root describe --always --dirty]]
        file delete $stamp
        foreach corner $corners {
            puts "glitch: nominal at $corner"
            sim glitch $out/nominal_$corner [concat --samples 0 --corner $corner \
                --at temp=[join $temps ,] [cases]]
        }
        puts "glitch: modes at ss, -40 C"
        sim modes $out/modes_ss {--samples 0 --corner ss --at temp=-40}
        foreach point $mismatch {
            lassign $point corner temp
            puts "glitch: $samples samples at $corner, $temp C"
            sim glitch $out/mismatch_${corner}_$temp [concat --samples $samples --corner $corner \
                --at temp=$temp [cases]]
        }
        set handle [open $stamp w]
        puts $handle $commit
        close $handle
    }

    set nominal [dict create]
    foreach corner $corners {
        set nominal [dict merge $nominal [collect [file join $root $out nominal_$corner]]]
    }
    set runs [dict create]
    foreach point $mismatch {
        lassign $point corner temp
        set runs [dict merge $runs [collect [file join $root $out mismatch_${corner}_$temp]]]
    }
    puts "glitch: probes"
    set probes [probe $root]
    set pullups [dict create]
    foreach corner $corners {
        dict set pullups $corner [pullup $root $corner]
    }

    set written [string trim [exec git -C $root describe --always --dirty]]
    set text [report $commit $written $nominal $runs $probes $pullups]
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $target"
}

if {[info exists argv0] && [file tail $argv0] eq "glitch_study.tcl"} {
    set saved [expr {[lindex $argv 0] eq "--saved"}]
    if {[catch {glitchstudy::main [lindex $argv end] $saved} message]} {
        puts stderr "glitch_study.tcl: $message"
        exit 1
    }
}
