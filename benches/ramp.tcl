# ----------------------------------------------------------------------------
# ramp.tcl : switch voltage of nornand2_1 from a slow supply ramp
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl values.tcl]

namespace eval ramp {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cell     opshift_hd__nornand2_1
    variable netlist  build/extracted/opshift_hd__nornand2_1.spice
    variable values   build/signoff/nornand/spec/values.csv
    variable folder   build/ramp
    variable state    "A = 1, B = 0"
    variable corner   tt
    variable temp     25
    variable top      1.8
    variable bottom   0.8
    variable hold     1e-6
    variable fall     20e-6
    variable step     10e-9
    variable load     5e-15

    # The spec row switch_ab_1 holds the figure modes.vb_ab_1.
    variable row      switch_ab_1

    # Held at 5 mV because the supply sweep resolves V_B to its 2 mV step,
    # and a ramp of 1 V in 20 us lags one five times slower by under 0.5 mV.
    # This catches a sweep scaled by 2 either way. It cannot catch vb_ba_1
    # read in place of vb_ab_1, because the sign-off figures of the two
    # states are equal at every point, so the row is picked by name.
    variable limit    0.005
}

# ---------------------------------------------------------------------------
# Spec values
# ---------------------------------------------------------------------------

# Records of a values.csv text as dicts keyed by the header names.
proc ramp::table {text file} {
    return [values::table $text $file]
}

# Value of ROW at CORNER and TEMP on the layout netlist. Every record of
# ROW must name its place as "CORNER temp=T".
proc ramp::pick {records file row corner temp} {
    set found {}
    foreach record $records {
        if {[dict get $record row] ne $row} {
            continue
        }
        set where [dict get $record where]
        set number [dict get $record line]
        if {![regexp {^(\w+) temp=(\S+)$} $where -> place degrees] || ![waveform::Number $degrees]} {
            error "$file line $number: the place '$where' of $row is not understood"
        }
        if {$place ne $corner || $degrees != $temp} {
            continue
        }
        if {[dict get $record netlist] ne "layout"} {
            error "$file line $number: $row at $corner, $temp C is from the\
                '[dict get $record netlist]' netlist, not the layout"
        }
        set value [dict get $record value]
        if {![waveform::Number $value]} {
            error "$file line $number: the value '$value' of $row at $corner, $temp C is not a number"
        }
        if {[llength $found]} {
            error "$file line $number: $row at $corner, $temp C is given twice"
        }
        set found [expr {double($value)}]
    }
    if {$found eq ""} {
        error "$file has no $row row at $corner, $temp C"
    }
    return $found
}

# Switch voltage of the supply sweep from a values.csv file.
proc ramp::sweep {path} {
    variable row
    variable corner
    variable temp
    if {![file exists $path]} {
        error "$path is missing (signoff run signoff/nornand.toml writes it)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [pick [table $text [file tail $path]] [file tail $path] $row $corner $temp]
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# The printed line when the two switch voltages agree within the limit.
proc ramp::compare {sweep ramp} {
    variable state
    variable corner
    variable temp
    variable limit
    foreach value [list $sweep $ramp] {
        if {![waveform::Number $value]} {
            error "the switch voltage '$value' is not a number"
        }
    }
    set difference [expr {abs($ramp - $sweep)}]
    set point "V_B with $state at $corner $temp C"
    set millivolts [format %g [expr {$limit * 1e3}]]
    if {$difference > $limit} {
        error [format "%s is %.4f V from the supply sweep and %.4f V from the ramp, %.1f mV apart,\
            more than the limit of %s mV" $point $sweep $ramp [expr {$difference * 1e3}] $millivolts]
    }
    return [format "ramp: %s: %.4f V from the supply sweep, %.4f V from the ramp,\
        difference %.1f mV (limit %s mV)" $point $sweep $ramp [expr {$difference * 1e3}] $millivolts]
}

# ---------------------------------------------------------------------------
# Ramp run
# ---------------------------------------------------------------------------

# Ports of CELL from the .subckt line of a netlist text.
proc ramp::ports {text cell} {
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(\[^\\n\]*)\$" $text -> rest]} {
        error "the netlist has no .subckt $cell"
    }
    return [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $rest] =]
}

proc ramp::deck {netlist ports models} {
    variable cell
    variable corner
    variable temp
    variable top
    variable bottom
    variable hold
    variable fall
    variable step
    variable load

    # Nodes
    set nodes [dict create A sup B 0 VGND 0 VNB 0 VPB sup VPWR sup Y y]
    set pins {}
    foreach port $ports {
        set name [string toupper $port]
        if {![dict exists $nodes $name]} {
            error "$cell has a port $port where only [join [dict keys $nodes] {, }] are expected"
        }
        lappend pins [dict get $nodes $name]
        dict unset nodes $name
    }
    if {[dict size $nodes]} {
        error "$cell lacks the ports [join [dict keys $nodes] {, }]"
    }

    set stop [expr {$hold + $fall}]
    return [join [list \
        "* ramp.sp : $cell on a falling supply, written by benches/ramp.tcl" \
        ".lib \"$models\" $corner" \
        ".include \"$netlist\"" \
        ".temp $temp" \
        "" \
        "vsup   sup  0  pwl(0 $top [format %g $hold] $top [format %g $stop] $bottom)" \
        "xcell  [join $pins] $cell" \
        "cload  y    0  [format %g $load]" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "echo @@ start" \
        "tran [format %g $step] [format %g $stop] 0 [format %g $step]" \
        "wrdata ramp.txt v(sup) v(y)" \
        "echo @@ done" \
        ".endc" \
        "" \
        ".end" ""] \n]
}

# Fails on an error line or a log that stops early.
proc ramp::log {text} {
    foreach marker {spiceinit start done} {
        if {![regexp -line "^@@ $marker\\s*\$" $text]} {
            error "ngspice stopped early (no @@ $marker line)"
        }
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|failed|aborted|too small|singular|fatal)\M} $line]} {
            error "ngspice says: [string trim $line]"
        }
    }
}

# Supply at which Y first rises through half the supply.
proc ramp::crossing {wave} {
    variable bottom
    set supply [waveform::column $wave v(sup)]
    set output [waveform::column $wave v(y)]
    set file [dict get $wave file]
    if {[lindex $output 0] >= 0.5 * [lindex $supply 0]} {
        error "$file: Y starts at [lindex $output 0] V on a [lindex $supply 0] V supply, high where a NOR gives 0"
    }
    if {[lindex $supply end] > $bottom + 1e-3} {
        error "$file: the run stops at [lindex $supply end] V, above $bottom V"
    }
    set time [waveform::cross $wave v(y) 0.5 -of v(sup) -edge rise]
    if {$time eq ""} {
        error "$file: Y never rises through half the supply between [lindex $supply 0] V and [lindex $supply end] V"
    }
    return [waveform::at $wave v(sup) $time]
}

# Waveform of one ramp run on NETLIST, in the one run folder.
proc ramp::simulate {netlist} {
    variable root
    variable folder
    variable cell
    global env

    # Inputs
    if {![file exists $netlist]} {
        error "$netlist is missing (make extract writes it)"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} {
        error "the models $models are missing"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set ports [ports $text $cell]

    # Run folder
    set work [file join $root $folder]
    file delete -force $work
    file mkdir $work
    set deck [deck [file normalize $netlist] $ports $models]
    foreach {name content} [list deck.sp $deck .spiceinit \
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\necho @@ spiceinit\n"] {
        set handle [open [file join $work $name] w]
        puts -nonewline $handle $content
        close $handle
    }

    # ngspice reads the .spiceinit of the run folder only through
    # SPICE_USERINIT_DIR, and the kit models need its ngbehavior line.
    set here [pwd]
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $work
    cd $work
    set failed [catch {exec {*}[auto_execok ngspice] -b deck.sp 2>@1} output]
    cd $here
    unset env(SPICE_USERINIT_DIR)
    array set env $saved

    set handle [open [file join $work ngspice.log] w]
    puts -nonewline $handle $output
    close $handle
    set logName [file join $folder ngspice.log]
    if {$failed} {
        error "ngspice failed, see $logName"
    }
    if {[catch {log $output} message]} {
        error "$message, see $logName"
    }
    return [waveform::load [file join $work ramp.txt]]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc ramp::main {arguments} {
    variable root
    variable netlist
    variable values
    set usage "usage: tclsh benches/ramp.tcl ?--values PATH? ?--netlist PATH? ?--out FILE?"
    set options [dict create --values [file join $root $values] --netlist [file join $root $netlist] --out ""]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option $option; $usage"
        }
        dict set options $option $value
    }

    # A stale report is removed first, because the report is written only
    # when the check passes.
    set out [dict get $options --out]
    if {$out ne ""} {
        file delete $out
    }

    set sweep [sweep [dict get $options --values]]
    set supply [crossing [simulate [dict get $options --netlist]]]
    set line [compare $sweep $supply]
    puts $line

    if {$out ne ""} {
        set handle [open $out w]
        puts $handle "# [file tail $out] : written by benches/ramp.tcl after signoff run signoff/nornand.toml"
        puts $handle $line
        close $handle
    }
}

if {[info exists argv0] && [file tail $argv0] eq "ramp.tcl"} {
    if {[catch {ramp::main $argv} message]} {
        puts stderr "ramp.tcl: $message"
        exit 1
    }
}
