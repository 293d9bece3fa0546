# ----------------------------------------------------------------------------
# spares.tcl : adds the row cells that synthesis left out
# ----------------------------------------------------------------------------

set block [ord::get_db_block]
set db    [ord::get_db]

proc master_of {db name} {
    set master [$db findMaster $name]
    if {$master eq "NULL"} {
        error "no LEF for $name"
    }
    return $master
}

proc attach {inst pin net} {
    set iterm [$inst findITerm $pin]
    if {$iterm eq "NULL"} {
        error "[[$inst getMaster] getName] has no pin $pin"
    }
    $iterm connect $net
}

# ---------------------------------------------------------------------------
# Cells synthesis used
# ---------------------------------------------------------------------------

set used {}
foreach inst [$block getInsts] {
    dict incr used [[$inst getMaster] getName]
}
# Cells that no tool may map or swap: the polymorphic gates and the latch
proc polymorphic {name} {
    return [expr {[string match opshift_hd__nornand2_* $name] || [string match opshift_hd__sdlxtn_* $name]}]
}

foreach name [dict keys $used] {
    if {[polymorphic $name]} {
        error "synthesis mapped $name, which is dont_use"
    }
}

set row_cells $::env(BLOCK_ROW_CELLS)

# One instance of each row cell that synthesis used is dont_touch too, so
# that resizing cannot swap the last of them for another drive.
foreach name [lsort [dict keys $used]] {
    if {$name ni $row_cells} {
        continue
    }
    set first ""
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq $name
                && ($first eq "" || [string compare [$inst getName] [$first getName]] < 0)} {
            set first $inst
        }
    }
    $first setDoNotTouch 1
    puts "kept [$first getName]: $name"
}
foreach name {opshift_hd__nornand2_1 opshift_hd__nornand2_2 opshift_hd__sdlxtn_1} {
    if {$name ni $row_cells} {
        error "$name is not among the row cells"
    }
}

# The nornand2 cells open and close the chain, so the placement step can set
# them far apart without stretching the other spares. The latch follows the
# first of them; place_latch.tcl fixes it in a row before the taps go in.
set spares {}
foreach name $row_cells {
    if {![dict exists $used $name] && ![polymorphic $name]} {
        lappend spares $name
    }
}
set spares [list opshift_hd__nornand2_1 opshift_hd__sdlxtn_1 {*}$spares opshift_hd__nornand2_2]

# ---------------------------------------------------------------------------
# Input register outputs
# ---------------------------------------------------------------------------

set sources {}
foreach inst [$block getInsts] {
    if {![string match sky130_fd_sc_hd__df* [[$inst getMaster] getName]]} {
        continue
    }
    set net [[$inst findITerm Q] getNet]
    if {$net ne "NULL" && ![llength [$net getBTerms]]} {
        lappend sources $net
    }
}
set sources [lsort -command {apply {{left right} {
    string compare [$left getName] [$right getName]
}}} $sources]
if {[llength $sources] < 3} {
    error "only [llength $sources] register outputs to feed the spares"
}

# ---------------------------------------------------------------------------
# Spare chain
# ---------------------------------------------------------------------------

# Each spare takes the previous one's output on its first input and register
# outputs on the others. The last output is registered and leaves on port
# spare, so no step finds the chain dead.
set previous ""
set next 0
foreach name $spares {
    set master [master_of $db $name]
    set stem spare_[string range $name [string length opshift_hd__] end]
    set inst [odb::dbInst_create $block $master $stem]
    set inputs {}
    set output ""
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ne "SIGNAL"} {
            continue
        }
        if {[$mterm getIoType] eq "INPUT"} {
            lappend inputs [$mterm getName]
        } elseif {[$mterm getIoType] eq "OUTPUT"} {
            set output [$mterm getName]
        }
    }
    if {$output eq ""} {
        error "$name has no output pin"
    }
    foreach pin [lsort $inputs] {
        if {$previous ne ""} {
            attach $inst $pin $previous
            set previous ""
        } else {
            attach $inst $pin [lindex $sources [expr {$next % [llength $sources]}]]
            incr next
        }
    }
    set previous [odb::dbNet_create $block ${stem}_y]
    attach $inst $output $previous
    $inst setDoNotTouch 1
    puts "spare $stem: $name"
}

set clock [$block findNet clk]
if {$clock eq "NULL"} {
    error "no net clk"
}
set flop [odb::dbInst_create $block [master_of $db sky130_fd_sc_hd__dfxtp_1] spare_reg]
set port [odb::dbNet_create $block spare]
attach $flop D $previous
attach $flop CLK $clock
attach $flop Q $port
set bterm [odb::dbBTerm_create $port spare]
$bterm setIoType OUTPUT
$bterm setSigType SIGNAL

# Port spare gets the budgets of the other outputs.
read_sdc $::env(SDC_FILE)
