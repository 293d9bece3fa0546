# ----------------------------------------------------------------------------
# tally.tcl : cell kinds, counts and share of the adder block
# ----------------------------------------------------------------------------

namespace eval tally {
    variable minimum_share 80.0

    # Kit families by kind, matched on the name after sky130_fd_sc_hd__
    variable families {
        flop     {df*}
        inverter {inv_* clkinv_* clkinvlp_* bufinv_*}
        buffer   {buf_* bufbuf_* clkbuf_* clkdlybuf4s* dlygate4sd* dlymetal6s*}
        tap      {tap_* tapvpwrvgnd_*}
        fill     {fill_* decap_*}
        tie      {conb_*}
        diode    {diode_*}
    }

    variable reasons {
        flop     "opshift_hd has no flip-flop"
        inverter "opshift_hd has no inverter"
        buffer   "opshift_hd has no buffer"
    }
}

# ---------------------------------------------------------------------------
# Kinds
# ---------------------------------------------------------------------------

# One of opshift, latch (opshift_hd's sequential cell), flop, inverter,
# buffer, tap, fill, tie, diode, logic (any other kit cell) or foreign.
proc tally::kind {master} {
    variable families
    if {[string match opshift_hd__sdlxtn_* $master]} {
        return latch
    }
    if {[string match opshift_hd__* $master]} {
        return opshift
    }
    if {![regexp {^sky130_fd_sc_hd__(.+)$} $master -> name]} {
        return foreign
    }
    dict for {kind patterns} $families {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                return $kind
            }
        }
    }
    return logic
}

proc tally::combinational {kind} {
    return [expr {$kind in {opshift inverter buffer logic}}]
}

proc tally::reason {kind} {
    variable reasons
    if {![dict exists $reasons $kind]} {
        error "no reason for a kit cell of kind $kind in the block"
    }
    return [dict get $reasons $kind]
}

# Instance names say which step of the flow placed a kit cell.
proc tally::origin {instance} {
    foreach {pattern step} {
        spare*       "spare chain"
        clkbuf_*     "clock tree"
        clkload*     "clock tree"
        input*       "input ports"
        output*      "output ports"
        hold*        "hold repair"
        rebuffer*    "setup repair"
        split*       "setup repair"
        wire*        "wire repair"
        max_*        "wire repair"
        place*       "placement repair"
        *_DFF_*      "synthesis"
        _*_          "synthesis"
    } {
        if {[string match $pattern $instance]} {
            return $step
        }
    }
    return "other"
}

# ---------------------------------------------------------------------------
# Inventory
# ---------------------------------------------------------------------------

# Lines of "instance master inputs", with # comments. Returns a list of rows.
proc tally::inventory {path} {
    if {![file readable $path]} {
        error "no inventory at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    set seen {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} size] || $size != 3
                || ![string is integer -strict [lindex $line 2]] || [lindex $line 2] < 0} {
            error "unreadable line $number of $path: $line"
        }
        lassign $line instance master inputs
        if {[dict exists $seen $instance]} {
            error "instance $instance twice in $path (line $number)"
        }
        dict set seen $instance 1
        lappend rows [list $instance $master $inputs]
    }
    if {![llength $rows]} {
        error "no instance in $path"
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Counts and share
# ---------------------------------------------------------------------------

# A dict of masters (count by master), kinds (count by kind), origins (by
# master, count by step), wide (combinational instances of two or more
# inputs) and own (the opshift_hd ones among them).
proc tally::count {rows} {
    set masters {}
    set kinds {}
    set origins {}
    set wide 0
    set own 0
    foreach row $rows {
        lassign $row instance master inputs
        set kind [kind $master]
        if {$kind eq "foreign"} {
            error "instance $instance is a $master, from neither library"
        }
        dict incr masters $master
        dict incr kinds $kind
        dict update origins $master steps {
            dict incr steps [origin $instance]
        }
        if {[combinational $kind] && $inputs >= 2} {
            incr wide
            if {$kind eq "opshift"} {
                incr own
            }
        }
    }
    return [dict create masters $masters kinds $kinds origins $origins wide $wide own $own]
}

proc tally::share {counts} {
    set wide [dict get $counts wide]
    if {$wide == 0} {
        error "no combinational instance with two or more inputs"
    }
    return [expr {100.0 * [dict get $counts own] / $wide}]
}

proc tally::judge {share} {
    variable minimum_share
    if {$share < $minimum_share} {
        error [format "opshift_hd share %.1f %% is under %.0f %%" $share $minimum_share]
    }
    return $share
}
