# ----------------------------------------------------------------------------
# datasheet.tcl : one-page datasheets written after sign-off
# ----------------------------------------------------------------------------

package require json
set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here liberty.tcl]
source [file join $here rst.tcl]
source [file join $here values.tcl]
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
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc datasheet::slurp {path what} {
    if {![file readable $path]} {
        error "$what $path is missing; run [dict get {report {signoff run signoff/opshift_hd.toml} calibration {make calibrate} values {signoff run signoff/nornand.toml} picture {make datasheets}} $what] first"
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

# Records of the polymorphic sign-off's values.csv: dicts of row, where,
# value and unit, from the extracted netlists only.
proc datasheet::values {path} {
    set text [slurp $path values]
    if {[lindex [split $text \n] 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set records {}
    foreach record [values::table $text $path] {
        if {![string is double -strict [dict get $record value]]} {
            error "$path line [dict get $record line] has no number: [dict get $record value]"
        }
        if {[dict get $record netlist] eq "layout"} {
            lappend records [dict remove $record line netlist]
        }
    }
    return $records
}

# Least and greatest value of one row, each with the point that gave it,
# as {least where greatest where}; empty when the row has no value.
proc datasheet::span {records row} {
    set least {}
    set greatest {}
    foreach record $records {
        if {[dict get $record row] ne $row} {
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

# ---------------------------------------------------------------------------
# Page
# ---------------------------------------------------------------------------

proc datasheet::page {row libraries report calibration {values {}}} {
    variable corners
    variable checks
    variable site
    variable height
    set polymorphic [expr {[dict get $row family] eq "nornand2"}]
    set name [dict get $row name]
    set kit [dict get $row kit]_[dict get $row drive]
    set sites [dict get $row sites]
    set kit_sites [kit_sites $kit]
    set figures {}
    foreach corner $corners {
        dict set figures $corner [figures [dict get $libraries $corner] $row]
    }
    set typical [dict get $figures tt_025C_1v80]
    set area_key $name.area_um2
    if {![dict exists $report figures $area_key]} {
        error "the sign-off report has no $area_key"
    }

    set text ".. $name.rst : written by tcl/datasheet.tcl after sign-off\n\n"
    append text "[string repeat = [string length $name]]\n[rst::title $name =]\n"

    append text [rst::title "1 Function" =] "\n"
    if {$polymorphic} {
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
    foreach {pin use} {VPWR power VGND ground VPB "n-well" VNB "p-well"} {
        lappend rows [list $pin $use "--"]
    }
    append text [rst::table "20 20 20" {Pin Direction "Capacitance (fF)"} $rows] "\n"

    append text [rst::title "3 Size" =] "\n"
    set width [format %.2f [expr {$sites * $site}]]
    append text "The cell is $sites sites wide ($width um by $height um), against $kit_sites sites for\
        its kit counterpart $kit, from ``make layout``. Its drawn area is\
        [dict get $report figures $area_key] um2, from the lvs check of\
        ``signoff run signoff/opshift_hd.toml``.\n\n"
    if {$sites > $kit_sites && [dict exists $row width_reason]} {
        append text "[dict get $row width_reason]\n\n"
    }
    if {$polymorphic} {
        append text "Its area is [format %.1f [expr {double($sites) / $kit_sites}]] times that of\
            $kit ($kit_sites sites). The layout is shown below, drawn from\
            build/gds/$name.gds by doc/layout_png.py in ``make datasheets``. G, Z and X run\
            on met1.\n\n"
        append text ".. image:: $name.png\n   :width: 100%\n\n"
    }

    append text [rst::title "4 Timing and power" =] "\n"
    append text "The figures below come from ``make lib`` (char/characterise.tcl on\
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
    }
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
        0.45 V, in each input state that fights, and the cold response rows time 100 mismatch\
        samples at ss -40 C. The fight current flows\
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
    set lib lib
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --out         {set arguments [lassign $arguments out]}
            --report      {set arguments [lassign $arguments report]}
            --calibration {set arguments [lassign $arguments calibration]}
            --values      {set arguments [lassign $arguments values]}
            --lib         {set arguments [lassign $arguments lib]}
            default       {lappend names $word}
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
    foreach name $names {
        if {[dict get [sizes::cell $name] family] eq "nornand2" && ![llength $records]} {
            set records [datasheet::values $values]
        }
    }
    foreach name $names {
        set text [page [sizes::cell $name] $libraries $report $calibration $records]
        set handle [open [file join $out $name.rst] w]
        puts -nonewline $handle $text
        close $handle
    }
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    datasheet::main $argv
}
