# ----------------------------------------------------------------------------
# rst.tcl : reStructuredText titles and list tables
# ----------------------------------------------------------------------------

namespace eval rst {}

proc rst::title {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc rst::table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach entry $row {
            lappend lines "   [expr {$first ? "*" : " "}] - $entry"
            set first 0
        }
    }
    return "[join $lines \n]\n"
}
