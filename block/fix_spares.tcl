# ----------------------------------------------------------------------------
# fix_spares.tcl : dont_touch back on and nornand2 spares fixed
# ----------------------------------------------------------------------------

set block [ord::get_db_block]

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

foreach inst $::lifted_spares {
    $inst setDoNotTouch 1
}

# ---------------------------------------------------------------------------
# nornand2 places
# ---------------------------------------------------------------------------

# Two nornand2 cells in vertically adjacent rows break HVTP spacing (hvtp.1,
# hvtp.2) at some site offsets. The spares are therefore fixed before global
# placement, nornand2_1 in the second row from the bottom at the left and
# nornand2_2 in the second row from the top at the right.

set rows [lsort -integer -index 0 [lmap row [$block getRows] {
    list [lindex [$row getOrigin] 1] $row
}]]
if {[llength $rows] < 6} {
    error "only [llength $rows] rows, too few to keep the nornand2 cells apart"
}

# Lowest free x (or highest, from the right) in a row where INST fits
# between the cells already placed, which are the taps.
proc free_x {block row inst from_right} {
    set site [[$row getSite] getWidth]
    lassign [$row getOrigin] left bottom
    set right [expr {$left + $site * [$row getSiteCount]}]
    set top [expr {$bottom + [[$row getSite] getHeight]}]
    set width [[$inst getMaster] getWidth]
    set taken {}
    foreach other [$block getInsts] {
        if {$other eq $inst || ![$other isPlaced]} {
            continue
        }
        set box [$other getBBox]
        if {[$box yMin] < $top && [$box yMax] > $bottom} {
            lappend taken [list [$box xMin] [$box xMax]]
        }
    }
    set count [expr {($right - $left - $width) / $site}]
    for {set step 0} {$step <= $count} {incr step} {
        set x [expr {$from_right ? $left + ($count - $step) * $site : $left + $step * $site}]
        set clear 1
        foreach span $taken {
            if {$x < [lindex $span 1] && $x + $width > [lindex $span 0]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "no room for [$inst getName] in row [$row getName]"
}

proc fix {block name row from_right} {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "no instance $name"
    }
    set x [free_x $block $row $inst $from_right]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
    set unit [$block getDbUnitsPerMicron]
    puts "fixed $name at [expr {double($x) / $unit}] [expr {double([lindex [$row getOrigin] 1]) / $unit}] um ([$row getOrient])"
}

fix $block spare_nornand2_1 [lindex $rows 1 1] 0
fix $block spare_nornand2_2 [lindex $rows end-1 1] 1
