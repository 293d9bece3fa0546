# ----------------------------------------------------------------------------
# lift_spares.tcl : dont_touch off while the supplies are connected
# ----------------------------------------------------------------------------

# global_connect skips dont_touch instances and would leave the spares
# without supplies. fix_spares.tcl sets the flag again after the grid.
set ::lifted_spares {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isDoNotTouch]} {
        lappend ::lifted_spares $inst
        $inst setDoNotTouch 0
    }
}
