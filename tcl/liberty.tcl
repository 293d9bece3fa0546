# ----------------------------------------------------------------------------
# liberty.tcl : Liberty reader, writer and table look-ups
# ----------------------------------------------------------------------------

# A group is the list {g TYPE ARGS ITEMS}. Each item is such a group, a
# simple attribute {a NAME VALUE} or a complex attribute {c NAME ARGS}.
# Values and arguments are kept as written, quotes included, so that a file
# read and written again is unchanged.

namespace eval liberty {
    variable tokens   {}
    variable position 0
    variable count    0
    variable cleaned  {}
    variable origin   text
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Library group of PATH; with CELLS given, only those cells are parsed.
proc liberty::read {path args} {
    if {![file readable $path]} {
        error "Liberty file $path is missing or unreadable"
    }
    set handle [open $path]
    set whole [::read $handle]
    close $handle
    if {[llength $args] == 0} {
        return [parse $whole $path]
    }

    # Header up to the first cell, then each named cell on its own.
    if {![regexp -indices {\n\s*cell\s*\(} $whole first]} {
        error "$path: no cell group found"
    }
    set header [string range $whole 0 [lindex $first 0]]
    set library [parse "$header\}" $path]
    set cells {}
    foreach name $args {
        set pattern "\\n\\s*cell\\s*\\(\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*\\)"
        if {![regexp -indices $pattern $whole found]} {
            error "$path has no cell $name"
        }
        set start [expr {[lindex $found 0] + 1}]
        set stop [Closing $whole $start $path]
        if {[catch {parse [string range $whole $start $stop] $path} piece]} {
            regexp {line (\d+):} $piece -> line
            set line [expr {$line + [Line $whole $start] - 1}]
            error [regsub {line \d+:} $piece "line $line:"]
        }
        lappend cells $piece
    }
    lassign $library tag type arguments items
    return [list g $type $arguments [concat $items $cells]]
}

# Group parsed from TEXT, which holds exactly one top-level group.
proc liberty::parse {source {name text}} {
    variable tokens
    variable position
    variable count
    variable cleaned
    variable origin $name

    # Comments and line continuations become blanks, keeping line breaks.
    set clean $source
    foreach span [lreverse [regexp -all -inline -indices {/\*.*?\*/} $clean]] {
        lassign $span from to
        set blank [regsub -all {[^\n]} [string range $clean $from $to] " "]
        set clean [string replace $clean $from $to $blank]
    }
    set clean [regsub -all {\\\s*?\n} $clean " \n"]
    set cleaned $clean
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+|\S} $clean]
    set count [llength $tokens]
    set position 0

    if {$count == 0} {
        Fail "no Liberty group"
    }
    set items [Statements 0]
    if {[llength $items] != 1 || [lindex $items 0 0] ne "g"} {
        Fail "not exactly one top-level group"
    }
    return [lindex $items 0]
}

proc liberty::Statements {depth} {
    variable tokens
    variable position
    variable count
    set items {}
    while {$position < $count} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            if {$depth == 0} {
                Fail "a '\}' closes no group"
            }
            incr position
            return $items
        }
        if {[string match {[(){}:;,"]*} $token]} {
            Fail "'$token' stands where a name belongs"
        }
        set name $token
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            lappend items [list a $name [Value $name]]
        } elseif {$next eq "("} {
            incr position
            set arguments [Arguments $name]
            set next [lindex $tokens $position]
            if {$next eq "\{"} {
                incr position
                lappend items [list g $name $arguments [Statements [expr {$depth + 1}]]]
            } elseif {$next eq ";"} {
                incr position
                lappend items [list c $name $arguments]
            } else {
                Fail "no ';' or '\{' after $name (...)"
            }
        } else {
            Fail "'$next' follows $name where ':' or '(' belongs"
        }
    }
    if {$depth > 0} {
        Fail "$depth group(s) still open at the end (unbalanced braces)"
    }
    return $items
}

proc liberty::Value {name} {
    variable tokens
    variable position
    variable count
    set words {}
    while {$position < $count} {
        set token [lindex $tokens $position]
        if {$token eq ";"} {
            if {[llength $words] == 0} {
                Fail "attribute $name has no value"
            }
            incr position
            return [join $words " "]
        }
        if {$token in {"\{" "\}" ":" "(" ")"} || $token eq "\""} {
            Fail "attribute $name has no value or no closing ';'"
        }
        lappend words $token
        incr position
    }
    Fail "the file ends inside attribute $name"
}

proc liberty::Arguments {name} {
    variable tokens
    variable position
    variable count
    set arguments {}
    set expecting 1
    while {$position < $count} {
        set token [lindex $tokens $position]
        incr position
        if {$token eq ")"} {
            if {$expecting && [llength $arguments] > 0} {
                Fail "empty value in $name (...)"
            }
            return $arguments
        }
        if {$token eq ","} {
            if {$expecting} {
                Fail "empty value in $name (...)"
            }
            set expecting 1
            continue
        }
        if {$token in {"\{" "\}" ":" ";" "("} || $token eq "\""} {
            Fail "'$token' inside $name (...)"
        }
        if {$expecting} {
            lappend arguments $token
            set expecting 0
        } else {
            lset arguments end "[lindex $arguments end] $token"
        }
    }
    Fail "the file ends inside $name (...)"
}

# The error message names the file and the line of the current token.
proc liberty::Fail {message} {
    variable origin
    variable cleaned
    variable position
    set spans [regexp -all -inline -indices {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+|\S} $cleaned]
    set at [lindex $spans [expr {min($position, [llength $spans] - 1)}] 0]
    if {$at eq ""} {
        set at 0
    }
    error "$origin line [Line $cleaned $at]: $message"
}

proc liberty::Line {text index} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$index - 1}]]] + 1}]
}

# Index of the '}' that closes the first group opened at or after START.
proc liberty::Closing {text start path} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        error "$path line [Line $text $start]: Liberty group has no '\{'"
    }
    set depth 0
    set at $open
    while {[regexp -indices -start $at {/\*.*?\*/|"[^"]*"|[{}]} $text span]} {
        set at [expr {[lindex $span 1] + 1}]
        set character [string index $text [lindex $span 0]]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [lindex $span 1]
            }
        }
    }
    error "$path line [Line $text $start]: Liberty group never closes (unbalanced braces)"
}

# ---------------------------------------------------------------------------
# Navigation
# ---------------------------------------------------------------------------

# Text without its surrounding quotes.
proc liberty::bare {value} {
    if {[string index $value 0] eq "\"" && [string index $value end] eq "\""} {
        return [string range $value 1 end-1]
    }
    return $value
}

# Type of GROUP, and its first argument unquoted.
proc liberty::type {group} {
    return [lindex $group 1]
}

proc liberty::name {group} {
    return [bare [lindex $group 2 0]]
}

# Child groups of GROUP of TYPE, optionally only those called NAME.
proc liberty::groups {group type {name *}} {
    set found {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "g" && [lindex $item 1] eq $type
                && [string match $name [bare [lindex $item 2 0]]]} {
            lappend found $item
        }
    }
    return $found
}

# The one child group of TYPE (and NAME); fails if there is none.
proc liberty::group {group type {name *}} {
    set found [groups $group $type $name]
    if {[llength $found] == 0} {
        set label [expr {$name eq "*" ? $type : "$type $name"}]
        error "Liberty [type $group] [name $group] has no $label"
    }
    return [lindex $found 0]
}

# Unquoted value of a simple attribute; fails unless it exists or a default is given.
proc liberty::attribute {group name args} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "a" && [lindex $item 1] eq $name} {
            return [bare [lindex $item 2]]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "Liberty [type $group] [name $group] has no attribute $name"
}

# Unquoted arguments of a complex attribute; fails if it is missing.
proc liberty::complex {group name} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "c" && [lindex $item 1] eq $name} {
            return [lmap argument [lindex $item 2] {bare $argument}]
        }
    }
    error "Liberty [type $group] [name $group] has no $name (...)"
}

# Numbers of a complex attribute, all its comma-separated lists run together.
proc liberty::numbers {group name} {
    set found {}
    foreach argument [complex $group $name] {
        foreach word [split $argument ,] {
            set word [string trim $word]
            if {![string is double -strict $word]} {
                error "Liberty [type $group] [name $group]: $name holds '$word', which is no number"
            }
            lappend found $word
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# Groups whose values are times in ns, held to 1 ps beside the share.
namespace eval liberty {
    variable timeTables {cell_rise cell_fall rise_transition fall_transition}
}

# Entries where two groups of the same shape (two cells, say) differ by
# more than SHARE of the larger value, and, in the time tables, also by more
# than FLOOR ns; each as "path: a against b". Words, names and the shape
# must match exactly, or the comparison fails.
proc liberty::differences {old new {share 0.01} {floor 0.001} {path ""}} {
    variable timeTables
    lassign $old kind name arguments items
    lassign $new kind2 name2 arguments2 items2
    set label [join [lmap argument $arguments {bare $argument}] ", "]
    set here [string trimleft "$path/$name[expr {$kind eq "g" ? "($label)" : ""}]" /]
    if {$kind ne $kind2 || $name ne $name2} {
        error "$here: [string map {g group a attribute c attribute} $kind] $name against $name2"
    }
    set found {}
    switch -- $kind {
        g {
            if {$arguments ne $arguments2} {
                error "$here: group $name ($arguments) against ($arguments2)"
            }
            if {[llength $items] != [llength $items2]} {
                error "$here: [llength $items] items against [llength $items2]"
            }
            foreach a $items b $items2 {
                lappend found {*}[differences $a $b $share $floor $here]
            }
        }
        a - c {
            set words [regexp -all -inline {[^\s,"()]+} [join $arguments " "]]
            set words2 [regexp -all -inline {[^\s,"()]+} [join $arguments2 " "]]
            if {[llength $words] != [llength $words2]} {
                error "$here: [llength $words] values against [llength $words2]"
            }
            set time [expr {[regexp {^([A-Za-z_0-9]+)\(} [lindex [split $path /] end] -> parent]
                && $parent in $timeTables}]
            foreach a $words b $words2 {
                if {![string is double -strict $a] || ![string is double -strict $b]} {
                    if {$a ne $b} {
                        error "$here: '$a' against '$b'"
                    }
                    continue
                }
                set allowed [expr {$share * max(abs($a), abs($b))}]
                if {$time} {
                    set allowed [expr {max($allowed, $floor)}]
                }
                if {abs($a - $b) > $allowed} {
                    lappend found "$here: $a against $b"
                }
            }
        }
        default {
            error "$here: no Liberty item kind '$kind'"
        }
    }
    return $found
}

# Cell NAME of a library group.
proc liberty::cell {library name} {
    return [group $library cell $name]
}

# Pin NAME of a cell group.
proc liberty::pin {cell name} {
    return [group $cell pin $name]
}

# Timing groups of an output pin, optionally only those of RELATED.
proc liberty::timings {pin {related *}} {
    set found {}
    foreach timing [groups $pin timing] {
        if {[string match $related [attribute $timing related_pin ""]]} {
            lappend found $timing
        }
    }
    return $found
}

# Table KIND (cell_rise, rise_power ...) of GROUP as a dict of index_1, index_2 and rows.
proc liberty::table {group kind} {
    set table [group $group $kind]
    set slews [numbers $table index_1]
    set values [numbers $table values]
    set result [dict create index_1 $slews]
    if {[Holds $table index_2]} {
        set loads [numbers $table index_2]
        dict set result index_2 $loads
        set height [llength $slews]
        set width [llength $loads]
    } else {
        set height 1
        set width [llength $slews]
    }
    if {[llength $values] != $height * $width} {
        error "Liberty $kind of [name $group] [attribute $group related_pin ""]\
            holds [llength $values] values for a $height x $width index"
    }
    set rows {}
    for {set row 0} {$row < $height} {incr row} {
        lappend rows [lrange $values [expr {$row * $width}] [expr {($row + 1) * $width - 1}]]
    }
    dict set result values $rows
    return $result
}

proc liberty::Holds {group name} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "c" && [lindex $item 1] eq $name} {
            return 1
        }
    }
    return 0
}

# Entries of AXIS on either side of X and the share of the way from the first; past the ends it extrapolates.
proc liberty::Bracket {axis x} {
    set last [expr {[llength $axis] - 1}]
    if {$last == 0} {
        return {0 0 0.0}
    }
    set low 0
    while {$low < $last - 1 && $x > [lindex $axis [expr {$low + 1}]]} {
        incr low
    }
    set high [expr {$low + 1}]
    set a [lindex $axis $low]
    set b [lindex $axis $high]
    return [list $low $high [expr {($x - $a) / double($b - $a)}]]
}

# Table value at input transition SLEW and load LOAD, bilinear between grid points.
proc liberty::at {table slew {load 0}} {
    lassign [Bracket [dict get $table index_1] $slew] r0 r1 u
    set rows [dict get $table values]
    if {![dict exists $table index_2]} {
        set row [lindex $rows 0]
        return [expr {(1 - $u) * [lindex $row $r0] + $u * [lindex $row $r1]}]
    }
    lassign [Bracket [dict get $table index_2] $load] c0 c1 v
    set z00 [lindex $rows $r0 $c0]
    set z01 [lindex $rows $r0 $c1]
    set z10 [lindex $rows $r1 $c0]
    set z11 [lindex $rows $r1 $c1]
    return [expr {(1 - $u) * (1 - $v) * $z00 + (1 - $u) * $v * $z01
                  + $u * (1 - $v) * $z10 + $u * $v * $z11}]
}

# Middle of an index: its centre entry, or the mean of the two central ones.
proc liberty::Middle {axis} {
    set size [llength $axis]
    set half [expr {$size / 2}]
    if {$size % 2} {
        return [lindex $axis $half]
    }
    return [expr {([lindex $axis $half-1] + [lindex $axis $half]) / 2.0}]
}

# Table value at the centre of both its indices.
proc liberty::centre {table} {
    set slew [Middle [dict get $table index_1]]
    if {![dict exists $table index_2]} {
        return [at $table $slew]
    }
    return [at $table $slew [Middle [dict get $table index_2]]]
}

# Slowest side state from RELATED for KIND at SLEW and LOAD (else the centre): dict of when, delay, timing.
proc liberty::slowest {pin related kind {slew ""} {load ""}} {
    set best {}
    foreach timing [timings $pin $related] {
        set table [table $timing $kind]
        if {$slew eq ""} {
            set delay [centre $table]
        } else {
            set delay [at $table $slew $load]
        }
        if {$best eq "" || $delay > [dict get $best delay]} {
            set best [dict create when [attribute $timing when 1] delay $delay timing $timing]
        }
    }
    if {$best eq ""} {
        error "Liberty pin [name $pin] has no $kind table related to $related"
    }
    return $best
}

# Input pin capacitance (capacitance, rise_capacitance or fall_capacitance).
proc liberty::capacitance {pin {kind capacitance}} {
    return [attribute $pin $kind]
}

# Cell area and cell_leakage_power.
proc liberty::area {cell} {
    return [attribute $cell area]
}

proc liberty::leakage {cell} {
    return [attribute $cell cell_leakage_power]
}

# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

# Quoted text, and a number in the kit's fixed format.
proc liberty::quote {text} {
    return "\"$text\""
}

proc liberty::number {value} {
    if {$value != 0 && abs($value) < 1e-6} {
        return [format %.6e $value]
    }
    return [format %.10f $value]
}

# Quoted comma-separated list of numbers.
proc liberty::series {values} {
    return [quote [join [lmap value $values {number $value}] ", "]]
}

# Text of GROUP at indent LEVEL.
proc liberty::text {group {level 0}} {
    set pad [string repeat "    " $level]
    lassign $group tag type arguments items
    set lines [list "$pad$type ([join $arguments ", "]) \{"]
    set inner "$pad    "
    foreach item $items {
        switch -- [lindex $item 0] {
            a {
                lappend lines "$inner[lindex $item 1] : [lindex $item 2];"
            }
            c {
                set joint [expr {[lindex $item 1] eq "values" && [llength [lindex $item 2]] > 1 ? ", \\\n$inner    " : ", "}]
                lappend lines "$inner[lindex $item 1]([join [lindex $item 2] $joint]);"
            }
            g {
                lappend lines [text $item [expr {$level + 1}]]
            }
        }
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}

# Writes GROUP to PATH with a first-line comment.
proc liberty::write {path group comment} {
    set text "/* $comment */\n[text $group]\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
