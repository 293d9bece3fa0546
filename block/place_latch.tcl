# ----------------------------------------------------------------------------
# place_latch.tcl : fixes the latch spare in a row before tapcell
# ----------------------------------------------------------------------------

# The latch is wider than the gap that tapcell leaves between the taps of
# a row, and carries taps of its own. Placed firm at the left end of the
# middle row, it keeps tapcell off its span, and no later step moves it.
set block [ord::get_db_block]
set inst [$block findInst spare_sdlxtn_1]
if {$inst eq "NULL"} {
    error "no instance spare_sdlxtn_1 to place"
}

set rows [$block getRows]
if {![llength $rows]} {
    error "no rows to place the latch in"
}
set rows [lsort -command {apply {{left right} {
    expr {[[$left getBBox] yMin] - [[$right getBBox] yMin]}
}}} $rows]
set row [lindex $rows [expr {[llength $rows] / 2}]]
set box [$row getBBox]
set width [[$inst getMaster] getWidth]
if {[$box xMax] - [$box xMin] < $width} {
    error "row [$row getName] is narrower than the latch"
}

$inst setOrient [$row getOrient]
$inst setLocation [$box xMin] [$box yMin]
$inst setPlacementStatus FIRM
puts "placed spare_sdlxtn_1 at [$box xMin] [$box yMin] in [$row getName], [$row getOrient]"
