# ----------------------------------------------------------------------------
# datasheet.tcl : one-page datasheets written after sign-off
# ----------------------------------------------------------------------------

package require json
set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here liberty.tcl]
source [file join $here rst.tcl]
source [file join $here values.tcl]
source [file join $here verilog.tcl]
namespace eval datasheet {
    variable corners  {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
    variable checks   {drc abutment lvs pex lef original logic liberty arcs rebuilt}
    variable site     0.46
    variable height   2.72
    variable kit_lef  sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

    # Rows of the polymorphic sign-off shown on a nornand2 page, by figure
    variable modes {
        switch_ab        "Switch voltage, A = 1, B = 0"              V
        switch_ba        "Switch voltage, A = 0, B = 1"              V
        spread_ab        "Mean +- 3 sigma at tt, A = 1, B = 0"       V
        spread_ba        "Mean +- 3 sigma at tt, A = 0, B = 1"       V
        spread_ab_hot    "Mean +- 3 sigma at ss 100 C, A = 1, B = 0" V
        spread_ba_hot    "Mean +- 3 sigma at ss 100 C, A = 0, B = 1" V
        spread_ab_cold   "Mean +- 3 sigma at ff -40 C, A = 1, B = 0" V
        spread_ba_cold   "Mean +- 3 sigma at ff -40 C, A = 0, B = 1" V
        spread_ab_ss_cold "Mean +- 3 sigma at ss -40 C, A = 1, B = 0" V
        spread_ba_ss_cold "Mean +- 3 sigma at ss -40 C, A = 0, B = 1" V
        nand_floor       "NAND floor"                                V
        mode_yield       "Share of samples keeping both modes at tt" --
        mode_yield_cold  "Share keeping both modes at ss, ff -40 C"  --
        response         "Response, 1.80 V to 0.90 V, A = 1, B = 0"  ns
        response_ba      "Response, 1.80 V to 0.90 V, A = 0, B = 1"  ns
        response_cold    "Response of samples at ss -40 C, A = 1, B = 0" ns
        response_ba_cold "Response of samples at ss -40 C, A = 0, B = 1" ns
        recovery         "Recovery, 0.90 V to 1.80 V"                ns
        fight_current    "Fight current, A = 1, B = 0"               uA
        bias_current     "Bias current, A = B = 0"                   uA
    }

    # Rows of the latch's specification sign-off shown on its page
    variable destruction {
        destroy               "Misses, every stored value and GATE_N level"  --
        drop_080              "Misses, opaque, 0.80 V held for 2 us"         --
        drop_070              "Misses, opaque, 0.70 V held for 2 us"         --
        response              "Response, 1.80 V to 0.90 V"                   ns
        destroy_yield_tt      "Share of samples destroyed at tt 25 C"        --
        destroy_yield_ss_cold "Share of samples destroyed at ss -40 C"       --
        destroy_yield_ff_cold "Share of samples destroyed at ff -40 C"       --
        store_yield           "Share of samples storing at ss -40 C, 1.62 V" --
    }
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc datasheet::slurp {path what} {
    if {![file readable $path]} {
        set runs {
            report         {signoff run signoff/opshift_hd.toml}
            calibration    {make calibrate}
            values         {signoff run signoff/nornand.toml}
            "latch values" {signoff run signoff/sdlatch.toml}
            picture        {make datasheets}
        }
        error "$what $path is missing; run [dict get $runs $what] first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc datasheet::report {path} {
    set text [slurp $path report]
    if {[catch {json::json2dict $text} report] || ![dict exists $report checks]} {
        error "$path is no sign-off report"
    }
    return $report
}

# Lines of "key value" written by char/calibrate.tcl.
proc datasheet::calibration {path} {
    set found {}
    foreach line [split [slurp $path calibration] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> key value]} {
            error "$path: unreadable line '$line'"
        }
        dict set found $key $value
    }
    foreach key {corner points median_error_pct} {
        if {![dict exists $found $key]} {
            error "$path has no $key"
        }
    }
    return $found
}

# Width of a kit cell in sites, from the kit's LEF.
proc datasheet::kit_sites {name} {
    variable kit_lef
    variable site
    set text [slurp [file join $::env(PDK_ROOT) $kit_lef] report]
    if {![regexp "MACRO $name\\s.*?SIZE (\\S+) BY" $text -> width]} {
        error "the kit's LEF has no size for $name"
    }
    return [expr {round($width / $site)}]
}

# Status of one check for one cell: a cell's own items decide, and a check
# with no item of the cell (abutment, rebuilt) speaks for every cell.
proc datasheet::status {report check name} {
    if {![dict exists $report checks $check]} {
        error "the sign-off report has no $check check"
    }
    set entry [dict get $report checks $check]
    set own {}
    foreach item [dict get $entry items] {
        set item_name [dict get $item name]
        if {$item_name eq $name || [string match $name/* $item_name]} {
            lappend own [dict get $item status]
        }
    }
    if {![llength $own]} {
        return [dict get $entry status]
    }
    if {"fail" in $own} {
        return fail
    }
    return pass
}

# Records of a spec sign-off's values.csv: dicts of row, where, value,
# unit and netlist.
proc datasheet::records {path what} {
    set text [slurp $path $what]
    if {[lindex [split $text \n] 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set records {}
    foreach record [values::table $text $path] {
        if {![string is double -strict [dict get $record value]]} {
            error "$path line [dict get $record line] has no number: [dict get $record value]"
        }
        lappend records [dict remove $record line]
    }
    return $records
}

# Records of the polymorphic sign-off, from the extracted netlists only.
proc datasheet::values {path} {
    set records {}
    foreach record [records $path values] {
        if {[dict get $record netlist] eq "layout"} {
            lappend records [dict remove $record netlist]
        }
    }
    return $records
}

# Records of the latch's sign-off as {netlist records}: those of the
# extracted netlist, or of the schematic while the run has none. The
# sampled rows name no netlist and go with either.
proc datasheet::latch_values {path} {
    set found {layout {} schematic {} {} {}}
    foreach record [records $path "latch values"] {
        set netlist [dict get $record netlist]
        if {![dict exists $found $netlist]} {
            error "$path names netlist $netlist, neither layout nor schematic"
        }
        dict lappend found $netlist [dict remove $record netlist]
    }
    foreach netlist {layout schematic} {
        if {[llength [dict get $found $netlist]]} {
            return [list $netlist [concat [dict get $found $netlist] [dict get $found {}]]]
        }
    }
    error "$path holds no value of a layout or schematic netlist"
}

# Least and greatest value of the rows ROWS, each with the point that gave
# it, as {least where greatest where}; empty when the rows have no value.
proc datasheet::span {records rows} {
    set least {}
    set greatest {}
    foreach record $records {
        if {[dict get $record row] ni $rows} {
            continue
        }
        set value [dict get $record value]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value [dict get $record where]]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value [dict get $record where]]
        }
    }
    if {$least eq ""} {
        return {}
    }
    return [concat $least $greatest]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc datasheet::ps {seconds_ns} {
    return [format %.1f [expr {$seconds_ns * 1000.0}]]
}

proc datasheet::figures {library row} {
    set name [dict get $row name]
    set cell [liberty::cell $library $name]
    set output [liberty::pin $cell [dict get $row output]]
    set found [dict create leakage [liberty::leakage $cell] arcs {}]
    foreach input [dict get $row inputs] {
        set pin [liberty::pin $cell $input]
        dict set found capacitance $input [liberty::capacitance $pin]
        foreach edge {rise fall} {
            set slowest [liberty::slowest $output $input cell_$edge]
            set transition [liberty::centre [liberty::table [dict get $slowest timing] ${edge}_transition]]
            dict lappend found arcs [list $input $edge [dict get $slowest delay] $transition]
        }
    }
    set table [liberty::table [lindex [liberty::timings $output] 0] cell_rise]
    dict set found slew [liberty::Middle [dict get $table index_1]]
    dict set found load [liberty::Middle [dict get $table index_2]]
    return $found
}

# Setup and hold of the data pin for each of its edges and the least open
# pulse of the enable, the greatest over the side states, in ns.
proc datasheet::latch_figures {library row} {
    set cell [liberty::cell $library [dict get $row name]]
    set data [dict get $row latch data]
    set enable [verilog::enable $row]
    set found {}
    foreach edge {rise fall} {
        foreach check {setup hold} {
            dict set found ${check}_$edge [verilog::constraint $cell $data $enable ${check}_rising ${edge}_constraint]
        }
    }
    dict set found width [verilog::constraint $cell $enable $enable min_pulse_width fall_constraint]

    # the page states the Liberty's latch group
    set latch [liberty::group $cell latch]
    set function [liberty::attribute [liberty::pin $cell [dict get $row output]] function]
    if {[liberty::attribute $latch data_in] ne $data || [liberty::attribute $latch enable] ne [dict get $row latch enable]
            || [liberty::name $latch] ne "IQ" || $function ne "IQ"} {
        error "[dict get $row name]: the Liberty latch ([liberty::name $latch], data_in\
            [liberty::attribute $latch data_in], enable [liberty::attribute $latch enable],\
            function $function) is not the size row's"
    }
    return $found
}

# ---------------------------------------------------------------------------
# Page
# ---------------------------------------------------------------------------

proc datasheet::page {row libraries report calibration {values {}}} {
    variable corners
    variable checks
    variable site
    variable height
    set polymorphic [expr {[dict get $row family] eq "nornand2"}]
    set latch [dict exists $row latch]
    set name [dict get $row name]
    set kit [dict get $row kit]_[dict get $row drive]
    if {![dict exists $row sites]} {
        error "$name has no sites in its size row, so it is not drawn yet"
    }
    set sites [dict get $row sites]
    set kit_sites [kit_sites $kit]
    set figures {}
    foreach corner $corners {
        dict set figures $corner [figures [dict get $libraries $corner] $row]
        if {$latch} {
            dict set figures $corner checks [latch_figures [dict get $libraries $corner] $row]
        }
    }
    set typical [dict get $figures tt_025C_1v80]
    set area_key $name.area_um2
    if {![dict exists $report figures $area_key]} {
        error "the sign-off report has no $area_key"
    }

    set text ".. $name.rst : written by tcl/datasheet.tcl after sign-off\n\n"
    append text "[string repeat = [string length $name]]\n[rst::title $name =]\n"

    append text [rst::title "1 Function" =] "\n"
    if {$latch} {
        append text [latch_function $row]
    } elseif {$polymorphic} {
        append text "The cell is a NOR2 of drive [dict get $row drive] at the nominal supply and\
            turns into a NAND2 once the supply falls below its switch voltage, so that a supply\
            pulled down corrupts the state it holds. Its Liberty function and Verilog model are\
            the NOR2, ``Y = [dict get $row function]``, and it is marked dont_use and dont_touch\
            with a footprint of its own, so it is placed only by name. Section 7 gives the NAND\
            mode.\n\n"
    } else {
        set family [string toupper [dict get $row family]]
        set article [expr {[string match {[AEIOU]*} $family] ? "an" : "a"}]
        append text "The cell is $article $family of drive [dict get $row drive].\
            Its Liberty function is ``Y = [dict get $row function]``.\n\n"
    }

    append text [rst::title "2 Pins" =] "\n"
    append text "The pins are listed below. Input capacitances are the mean of rise and fall at\
        tt_025C_1v80, from ``make lib``.\n\n"
    set rows {}
    foreach input [dict get $row inputs] {
        lappend rows [list $input input [format %.2f [expr {[dict get $typical capacitance $input] * 1000.0}]]]
    }
    lappend rows [list [dict get $row output] output "--"]
    set absent {}
    foreach {pin use} {VPWR power VGND ground VPB "n-well" VNB "p-well"} {
        if {![dict exists $row supplies] || $pin in [dict get $row supplies]} {
            lappend rows [list $pin $use "--"]
        } else {
            lappend absent $pin
        }
    }
    append text [rst::table "20 20 20" {Pin Direction "Capacitance (fF)"} $rows] "\n"
    if {[llength $absent]} {
        append text "The cell has no [join $absent " or "] pin, because its own taps tie the wells to the rails.\n\n"
    }

    append text [rst::title "3 Size" =] "\n"
    set width [format %.2f [expr {$sites * $site}]]
    append text "The cell is $sites sites wide ($width um by $height um), against $kit_sites sites for\
        its kit counterpart $kit, from ``make layout``. Its drawn area is\
        [dict get $report figures $area_key] um2, from the lvs check of\
        ``signoff run signoff/opshift_hd.toml``.\n\n"
    if {$sites > $kit_sites && [dict exists $row width_reason]} {
        append text "[dict get $row width_reason]\n\n"
    }
    if {$polymorphic || $latch} {
        append text "Its area is [format %.1f [expr {double($sites) / $kit_sites}]] times that of\
            $kit ($kit_sites sites). The layout is shown below, drawn from\
            build/gds/$name.gds by doc/layout_png.py in ``make datasheets``."
        if {$polymorphic} {
            append text " G, Z and X run on met1."
        }
        append text "\n\n.. image:: $name.png\n   :width: 100%\n\n"
    }

    append text [rst::title "4 Timing and power" =] "\n"
    if {$latch} {
        append text [latch_timing $row $figures]
    } else {
        append text [timing $name $figures]
    }

    append text [rst::title "5 Sign-off" =] "\n"
    append text "The checks of ``signoff run signoff/opshift_hd.toml`` on this cell are listed below.\n\n"
    set rows {}
    foreach check $checks {
        lappend rows [list $check [status $report $check $name]]
    }
    append text [rst::table "30 30" {Check Status} $rows] "\n"

    append text [rst::title "6 Characteriser calibration" =] "\n"
    append text "The characteriser was run on the kit's own nand2_1 and nor2_1 at\
        [dict get $calibration corner], at [dict get $calibration points] points of the kit's\
        index, by ``make calibrate``. Its median delay error against the kit's Liberty is\
        [dict get $calibration median_error_pct]%.\n"
    if {$polymorphic} {
        append text "\n" [modes $row $values]
    } elseif {$latch} {
        append text "\n" [destruction $values]
    }
    return $text
}

# Function of the self-destroying latch.
proc datasheet::latch_function {row} {
    set data [dict get $row latch data]
    set enable [verilog::enable $row]
    set output [dict get $row output]
    set text "The cell is a D latch of drive [dict get $row drive] that destroys the value it\
        holds when the supply falls below V_B, the switch voltage of its polymorphic gates.\
        Above V_B it is an ordinary latch, in which $output follows $data while $enable is low\
        and holds while $enable is high.\n\n"
    append text "Below V_B an always-off stage forces the internal gate signal to 0 whatever\
        $enable does, and the two gating gates turn NAND and assert set and reset together.\
        Both nodes of the storage pair, two plain NOR gates, are driven to 0, a state that\
        holds no value ($output, the inverse of the complement node, is high). When the\
        supply returns, the gating gates turn NOR while the internal gate signal is still 0,\
        so the latch takes the value on $data, whatever $enable does. Section 7 gives the\
        destruction figures.\n\n"
    append text "Its Liberty cell is a latch (IQ, IQ_N) with data_in $data and enable\
        ``[dict get $row latch enable]``, and ``$output = IQ``. The Verilog model is the same\
        plain latch, so neither shows the destruction. The cell is marked dont_use and\
        dont_touch, so it is placed only by name.\n\n"
    return $text
}

# Timing and power of the latch.
proc datasheet::latch_timing {row figures} {
    variable corners
    set name [dict get $row name]
    set output [dict get $row output]
    set data [dict get $row latch data]
    set enable [verilog::enable $row]
    set typical [dict get $figures tt_025C_1v80]
    set text "The figures below come from ``make lib`` (char/characterise.tcl on\
        build/extracted/$name.spice). Delays and output slews of $output are taken at the\
        centre of their tables, an input slew of [ps [dict get $typical slew]] ps and a load\
        of [format %.2f [expr {[dict get $typical load] * 1000.0}]] fF, in the slowest side\
        state. Setup and hold of $data against $enable rising, for each edge of $data, and\
        the least low pulse of $enable are taken at the centre of their tables, the greatest\
        over the side states.\n\n"
    set rows {}
    foreach corner $corners {
        foreach arc [dict get $figures $corner arcs] {
            lassign $arc input edge delay transition
            lappend rows [list $corner "$input to $output $edge" [ps $delay] [ps $transition]]
        }
        set checks [dict get $figures $corner checks]
        foreach check {setup hold} {
            foreach edge {rise fall} {
                lappend rows [list $corner "$check, $data $edge" [ps [dict get $checks ${check}_$edge]] "--"]
            }
        }
        lappend rows [list $corner "$enable low pulse" [ps [dict get $checks width]] "--"]
    }
    append text [rst::table "24 24 20 20" {Corner Figure "Time (ps)" "Slew (ps)"} $rows] "\n"

    append text "The leakage at each corner, the cell leakage power of the Liberty, is listed below.\n\n"
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [format %.1f [expr {[dict get $figures $corner leakage] / 1000.0}]]]
    }
    append text [rst::table "24 24" {Corner "Leakage (uW)"} $rows] "\n"
    return $text
}

# Destruction figures of the latch's page, from its specification sign-off.
proc datasheet::destruction {values} {
    variable destruction
    lassign $values netlist records
    set source [dict get {
        layout    "the netlist extracted from the layout"
        schematic "the schematic, since the run holds no values of an extracted netlist yet"
    } $netlist]
    set text [rst::title "7 Destruction" =]
    append text "\nThe figures below come from ``signoff run signoff/sdlatch.toml`` on $source, at\
        tt, ss and ff and -40 C, 25 C and 100 C. The destroy bench holds 0 and 1 in six\
        latches: opaque with D changed after closing, opaque with D kept, and transparent. It\
        drops the supply from 1.80 V to 0.90 V in 10 ns. A latch is destroyed once both storage\
        nodes are within 10% of ground and stay there. One that is not destroyed within 200 ns\
        of the start of the drop, or did not hold its value before it, is a miss. The response\
        is the time from the start of the drop to the last of the six latches being destroyed.\
        The drop bench takes the four opaque latches from 1.80 V to 0.80 V or 0.70 V in 10 ns\
        and holds the supply there for 2 us, and a latch that is not destroyed at the end of\
        the hold is a miss. The yield rows give the share of 100 mismatch samples destroyed at\
        each of their points, and the share of 100 samples at ss -40 C and 1.62 V that held 0\
        and 1 for 1 us while D toggled.\n\n"
    set rows {}
    foreach {figure label unit} $destruction {
        set span [span $records $figure]
        if {![llength $span]} {
            error "the latch's sign-off has no value of $figure"
        }
        lassign $span least low greatest high
        lappend rows [list $label $unit [format %.4g $least] $low [format %.4g $greatest] $high]
    }
    append text [rst::table "28 8 12 20 12 20" {Figure Unit Least Where Greatest Where} $rows] "\n"

    # yields under the specification's 0.99
    foreach {figure label unit} $destruction {
        if {![string match *_yield* $figure]} {
            continue
        }
        lassign [span $records $figure] least low
        if {$least < 0.99} {
            append text "[string totitle $label 0 0] is [format %.4g $least] ($low), under the\
                specification's 0.99, and the row $figure stands in signoff/pending. This is a\
                known weakness of the cell.\n\n"
        }
    }

    set static [span $records {leakage_static_0 leakage_static_1}]
    if {![llength $static]} {
        error "the latch's sign-off has no value of leakage_static_0 or leakage_static_1"
    }
    lassign $static least low greatest high
    append text "The latch draws a static current of [format %.4g $least] uA ($low) to\
        [format %.4g $greatest] uA ($high) at 1.80 V, opaque and holding either value, in the\
        same run (idd_static_0 and idd_static_1, rows leakage_static_0 and leakage_static_1),\
        against a stretch goal of 2 uA. This is a known weakness of the cell. With GATE_N high\
        the always-off gate and one gating gate each hold a ratioed NOR fight, whichever value\
        is stored.\n"
    return $text
}

# Timing and power of a combinational cell.
proc datasheet::timing {name figures} {
    variable corners
    set typical [dict get $figures tt_025C_1v80]
    set text "The figures below come from ``make lib`` (char/characterise.tcl on\
        build/extracted/$name.spice). Delays and output slews are taken at the centre of\
        the tables, an input slew of [ps [dict get $typical slew]] ps and a load of\
        [format %.2f [expr {[dict get $typical load] * 1000.0}]] fF, in the slowest side\
        state. Leakage is the mean over the input states.\n\n"
    set rows {}
    foreach corner $corners {
        foreach arc [dict get $figures $corner arcs] {
            lassign $arc input edge delay transition
            lappend rows [list $corner "$input to Y $edge" [ps $delay] [ps $transition]]
        }
        lappend rows [list $corner leakage "[format %.3g [expr {[dict get $figures $corner leakage] * 1000.0}]] pW" "--"]
    }
    append text [rst::table "24 24 20 20" {Corner Arc "Delay (ps)" "Slew (ps)"} $rows] "\n"
    return $text
}

# NAND mode of a nornand2 page, from the polymorphic sign-off.
proc datasheet::modes {row records} {
    variable modes
    set drive [dict get $row drive]
    set text [rst::title "7 NAND mode" =]
    append text "\nThe figures below come from ``signoff run signoff/nornand.toml`` on the netlist\
        extracted from the layout, at tt, ss and ff and -40 C, 25 C and 100 C. The switch\
        voltage is the supply at which Y crosses half the supply as the supply falls. The\
        NAND floor is the lowest supply down to which every NAND vector holds within 10% of\
        its rail at each 2 mV step below the one where the switch is seen, and 0.70 V, the end\
        of the sweep, where none fails. The spread and sample rows come from 100 mismatch samples at each of\
        their points, the cold samples at ss and ff -40 C, and a sample keeps both modes when\
        both truth tables hold and its NAND floor is 0.80 V or lower. The response is the time\
        from the start of a 10 ns drop of the supply from 1.80 V to 0.90 V to Y rising through\
        0.45 V, with 5 fF on Y, in each input state that fights, and the cold response rows\
        time 100 mismatch samples at ss -40 C. A heavier load on Y turns later at low supply in\
        the cold. The fight current flows\
        for as long as the inputs differ, and the bias current in every state, both at 1.80\
        V. The cell's Liberty leakage states carry them.\n\n"
    set rows {}
    foreach {figure label unit} $modes {
        set span [span $records ${figure}_$drive]
        if {![llength $span]} {
            error "the polymorphic sign-off has no value of ${figure}_$drive"
        }
        lassign $span least low greatest high
        lappend rows [list $label $unit [format %.4g $least] $low [format %.4g $greatest] $high]
    }
    append text [rst::table "28 8 12 20 12 20" {Figure Unit Least Where Greatest Where} $rows] "\n"

    # the static currents of the drawing before the G capacitor, from the run
    # of signoff run signoff/nornand.toml on the extracted netlists of 89e8326
    append text "The previous drawing (23 and 24 sites, without the G capacitor CG, with NM2 in ten\
        fingers and PM4 in three) drew, in the sign-off run of commit 89e8326, a fight current of 43.7 uA to 81.2 uA and a bias current\
        of 2.9 uA to 14.8 uA at the same nine points; the wider pull-ups and the stronger NM2 and\
        PM4 that hold the NAND floor and the cold response of the weakest mismatch samples raise\
        both (doc/design_review.rst, section 7).\n\n"

    # skewed corners, held by stretch rows only
    append text "At the skewed corners the switch point rests on fights between n and p devices\
        that the kit's models move by a few hundred millivolts. "
    set skew [span $records skew_ab_$drive]
    if {![llength $skew]} {
        append text "In the sign-off run no switch voltage was found at sf or fs: "
    } else {
        append text "In the sign-off run the switch voltage at sf and fs lay between\
            [format %.3f [lindex $skew 0]] V ([lindex $skew 1]) and [format %.3f [lindex $skew 2]] V\
            ([lindex $skew 3]) where one was found. "
    }
    set nor [span $records skew_nor_$drive]
    set nand [span $records skew_nand_$drive]
    if {![llength $nor] || ![llength $nand]} {
        error "the polymorphic sign-off has no skew_nor_$drive or skew_nand_$drive"
    }
    append text "up to [format %.0f [lindex $nor 2]] of the four NOR vectors failed at 1.80 V and\
        1.62 V ([lindex $nor 3]), and up to [format %.0f [lindex $nand 2]] of the four NAND\
        vectors at 1.10 V and 0.90 V ([lindex $nand 3]). The skewed corners are a known\
        weakness of this structure.\n"
    return $text
}

# ---------------------------------------------------------------------------
# Committed against rebuilt
# ---------------------------------------------------------------------------

# Differences between two datasheet texts: words must match, and numbers
# may differ by 1% and half a unit of their last printed digit, since the
# rebuilt check lets Liberty figures move by 1%.
proc datasheet::differences {old new} {
    set pattern {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set old_words [regsub -all -- $pattern $old #]
    set new_words [regsub -all -- $pattern $new #]
    if {$old_words ne $new_words} {
        set old_lines [split $old_words \n]
        set new_lines [split $new_words \n]
        for {set line 0} {$line < max([llength $old_lines], [llength $new_lines])} {incr line} {
            if {[lindex $old_lines $line] ne [lindex $new_lines $line]} {
                return [list "line [expr {$line + 1}] differs in its words"]
            }
        }
    }
    set found {}
    foreach a [regexp -all -inline -- $pattern $old] b [regexp -all -inline -- $pattern $new] {
        # read as decimals (a leading zero is no octal), the rounding of
        # the last printed digit allowed beside 1%
        regexp {^-?[0-9]+(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $a -> fraction exponent
        set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
        set x [scan $a %g]
        set y [scan $b %g]
        # a token past the range of a double, such as the commit name 89e8326,
        # is no figure and must stand as it was
        if {abs($x) > 1.7976931348623157e308 || abs($y) > 1.7976931348623157e308} {
            if {$a ne $b} {
                lappend found "$a against $b"
            }
            continue
        }
        set slack [expr {0.01 * max(abs($x), abs($y)) + 0.5 * 10.0 ** ($exponent - [string length $fraction])}]
        if {abs($x - $y) > $slack} {
            lappend found "$a against $b"
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc datasheet::main {arguments} {
    variable corners
    set out build/views/datasheets
    set report build/signoff/opshift_hd/report.json
    set calibration build/char/calibration.txt
    set values build/signoff/nornand/spec/values.csv
    set latch_values build/signoff/sdlatch/spec/values.csv
    set lib lib
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --out          {set arguments [lassign $arguments out]}
            --report       {set arguments [lassign $arguments report]}
            --calibration  {set arguments [lassign $arguments calibration]}
            --values       {set arguments [lassign $arguments values]}
            --latch-values {set arguments [lassign $arguments latch_values]}
            --lib          {set arguments [lassign $arguments lib]}
            default        {lappend names $word}
        }
    }
    set report [datasheet::report $report]
    set calibration [datasheet::calibration $calibration]
    set libraries {}
    foreach corner $corners {
        dict set libraries $corner [liberty::read [file join $lib opshift_hd__$corner.lib] {*}$names]
    }
    file mkdir $out
    set records {}
    set latch_records {}
    foreach name $names {
        set row [sizes::cell $name]
        if {[dict get $row family] eq "nornand2" && ![llength $records]} {
            set records [datasheet::values $values]
        }
        if {[dict exists $row latch] && ![llength $latch_records]} {
            set latch_records [datasheet::latch_values $latch_values]
        }
    }
    foreach name $names {
        set row [sizes::cell $name]
        set text [page $row $libraries $report $calibration [expr {[dict exists $row latch] ? $latch_records : $records}]]
        set handle [open [file join $out $name.rst] w]
        puts -nonewline $handle $text
        close $handle
    }
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    datasheet::main $argv
}
