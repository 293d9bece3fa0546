# ----------------------------------------------------------------------------
# values.tcl : reader of the spec sign-off's values.csv
# ----------------------------------------------------------------------------

namespace eval values {}

# Records of a values.csv text as dicts keyed by the header names.
proc values::table {text file} {
    set lines [split [string map {\r\n \n} $text] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        error "$file is empty"
    }
    set header [Fields [lindex $lines 0] "$file line 1"]
    foreach name {row where value netlist} {
        if {$name ni $header} {
            error "$file has no column $name in its header line '[lindex $lines 0]'"
        }
    }

    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [Fields $line "$file line $number"]
        if {[llength $fields] != [llength $header]} {
            error "$file line $number has [llength $fields] fields where the header names [llength $header]"
        }
        set record [dict create line $number]
        foreach name $header field $fields {
            dict set record $name $field
        }
        lappend records $record
    }
    return $records
}

# Fields of one CSV line, quoted or bare.
proc values::Fields {line where} {
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field comma rest]} {
                error "$where is not understood, a quoted field is not closed: $line"
            }
            set field [string map {\"\" \"} $field]
        } elseif {![regexp {^([^",]*)(,|$)(.*)$} $rest -> field comma rest]} {
            error "$where is not understood, a quote stands inside a field: $line"
        }
        lappend fields $field
        if {$comma eq ""} {
            return $fields
        }
    }
}
