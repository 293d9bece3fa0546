# ----------------------------------------------------------------------------
# all.tcl : runs every tcltest suite and sums the results
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Known misses stand in signoff/pending as tests:NAME and do not fail the run.
proc listed_misses {root} {
    set found {}
    set path [file join $root signoff pending]
    if {![file exists $path]} {
        return $found
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^tests:(\S+)} $line -> name]} {
            lappend found $name
        }
    }
    close $handle
    return $found
}

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0
set failed 0
set failures {}
set broken {}

foreach suite [lsort [glob -directory $here $pattern]] {
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $suite]
        continue
    }
    if {$skip > 0} {
        lappend broken "[file tail $suite] skipped $skip"
    }
    incr passed $pass
    incr failed $fail
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        if {$name ni $failures} {
            lappend failures $name
        }
    }
}

set listed [listed_misses $root]
set unlisted {}
foreach name $failures {
    if {$name ni $listed} {
        lappend unlisted $name
    }
}
foreach name $failures {
    puts "failed: $name[expr {$name in $listed ? " (listed in signoff/pending)" : ""}]"
}
foreach suite $broken {
    puts "suite did not finish: $suite"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
