# ----------------------------------------------------------------------------
# waveform.tcl : named columns of ngspice wrdata files
# ----------------------------------------------------------------------------

namespace eval waveform {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# A wave is a dict of file (name for messages), names (header order, the
# scale first), scale (its name), rows and columns (name -> values).
proc waveform::load {path} {
    if {![file exists $path]} {
        error "data file [file tail $path] is missing from [file dirname $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse $text [file tail $path]]
}

proc waveform::parse {text file} {
    set lines [split $text \n]
    set index 0
    set header {}
    foreach line $lines {
        incr index
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }

    # Header
    if {![llength $header]} {
        error "$file is empty"
    }
    if {[Number [lindex $header 0]]} {
        error "$file has no header of vector names (set wr_vecnames before wrdata)"
    }
    if {[llength $header] < 2} {
        error "$file names only its scale [lindex $header 0]"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$file names a column twice: $header"
    }

    # Rows
    set columns [dict create]
    foreach name $header {
        dict set columns $name {}
    }
    set rows 0
    set direction 0
    foreach line [lrange $lines $index end] {
        incr index
        if {[string trim $line] eq ""} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "$file line $index has [llength $values] values where the header names [llength $header]"
        }
        foreach name $header value $values {
            if {![Number $value]} {
                error "$file line $index: $name value '$value' is not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
        set x [expr {double([lindex $values 0])}]
        if {$rows > 0} {
            set step [expr {$x > $last ? 1 : ($x < $last ? -1 : 0)}]
            if {$direction == 0} {
                set direction $step
            } elseif {$step == -$direction} {
                error "$file line $index: the scale [lindex $header 0] turns back at $x"
            }
        }
        set last $x
        incr rows
    }
    if {$rows < 2} {
        error "$file holds $rows data rows, too few for a waveform"
    }
    return [dict create file $file names $header scale [lindex $header 0] \
        rows $rows columns $columns]
}

# Plain decimal or exponent forms only, because ngspice writes nan or inf
# where a solution broke down and Tcl would take those as doubles.
proc waveform::Number {text} {
    variable number
    return [expr {[regexp $number $text] && abs(double($text)) < Inf}]
}

# ---------------------------------------------------------------------------
# Columns and values
# ---------------------------------------------------------------------------

proc waveform::column {wave name} {
    if {![dict exists $wave columns $name]} {
        error "[dict get $wave file] has no column $name (it has [join [dict get $wave names] {, }])"
    }
    return [dict get $wave columns $name]
}

# Value of a column at scale point X, interpolated between the rows around it.
proc waveform::at {wave name x} {
    set scale [column $wave [dict get $wave scale]]
    set values [column $wave $name]
    set first [lindex $scale 0]
    set last [lindex $scale end]
    if {$x < min($first, $last) || $x > max($first, $last)} {
        error "[dict get $wave file] runs from $first to $last in [dict get $wave scale], not through $x"
    }
    for {set i 1} {$i < [dict get $wave rows]} {incr i} {
        set x0 [lindex $scale $i-1]
        set x1 [lindex $scale $i]
        if {($x - $x0) * ($x - $x1) <= 0} {
            set y0 [lindex $values $i-1]
            set y1 [lindex $values $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

# Scale point of the first crossing of a column with LEVEL in row order, or
# an empty string when there is none. Options:
#   -of NAME      LEVEL is a fraction of column NAME, row by row
#   -from X       crossings strictly after X
#   -to X         crossings at or before X
#   -edge EDGE    rise, fall or either (default)
proc waveform::cross {wave name level args} {
    set options [dict create -of "" -from "" -to "" -edge either]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "waveform::cross has no option $option"
        }
        dict set options $option $value
    }
    set edge [dict get $options -edge]
    if {$edge ni {rise fall either}} {
        error "waveform::cross: edge $edge is not rise, fall or either"
    }
    set from [dict get $options -from]
    set to [dict get $options -to]

    set scale [column $wave [dict get $wave scale]]
    set values [column $wave $name]
    if {[dict get $options -of] ne ""} {
        set levels [lmap reference [column $wave [dict get $options -of]] {
            expr {$level * $reference}
        }]
    } else {
        set levels [lrepeat [dict get $wave rows] $level]
    }
    set direction [expr {[lindex $scale end] >= [lindex $scale 0] ? 1 : -1}]

    set x0 [lindex $scale 0]
    set f0 [expr {[lindex $values 0] - [lindex $levels 0]}]
    for {set i 1} {$i < [dict get $wave rows]} {incr i} {
        set x1 [lindex $scale $i]
        set f1 [expr {[lindex $values $i] - [lindex $levels $i]}]
        set rises [expr {$f0 < 0 && $f1 >= 0}]
        set falls [expr {$f0 > 0 && $f1 <= 0}]
        if {($rises && $edge ne "fall") || ($falls && $edge ne "rise")} {
            set x [expr {$x0 + ($x1 - $x0) * $f0 / ($f0 - $f1)}]
            if {$to ne "" && ($x - $to) * $direction > 0} {
                return ""
            }
            if {$from eq "" || ($x - $from) * $direction > 0} {
                return $x
            }
        }
        set x0 $x1
        set f0 $f1
    }
    return ""
}

# ---------------------------------------------------------------------------
# Post scripts
# ---------------------------------------------------------------------------

# Prints the figures of the run folder in SIGNOFF_DIR as "name = value",
# each unmeasured one as "failed" with its reason on stderr. Data that is
# missing or garbled exits 1, which voids the run.
# Figures of a run's post.log as name -> value (a number or "failed").
# Lines of the post script's own notes ("TAG: ...") are passed over; any
# other line that is not "name = value" fails.
proc waveform::figures {path tag} {
    set run [file tail [file dirname $path]]
    if {![file readable $path]} {
        error "$run has no post.log"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "$tag: *" $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || !([Number $value] || $value eq "failed")} {
            error "$run: unreadable line '$line' in post.log"
        }
        dict set found $name $value
    }
    return $found
}

proc waveform::post {tag figures} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "$tag: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {$figures $env(SIGNOFF_DIR) notes} found]} {
        puts stderr "$tag: $found"
        exit 1
    }
    foreach note $notes {
        puts stderr "$tag: $note"
    }
    dict for {name value} $found {
        puts "$name = $value"
    }
}
