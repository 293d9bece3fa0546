# ----------------------------------------------------------------------------
# fingers.test : finger model of the width estimate and its drawn strip
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sizes.tcl]
source [file join $root tcl fingers.tcl]
source [file join $root benches study.tcl]

proc um {value} {
    return [format %.3f $value]
}

# Buffer and inputs of a nornand2 size row, with the core devices given.
proc nornand2 {core} {
    return [dict merge {
        PM0 {0.42 0.30 1} PM1 {0.42 0.30 1} NM0 {0.65 0.15 1} NM1 {0.65 0.15 1}
        MP5 {0.84 0.15 1} MN5 {0.42 0.15 1} MP6 {1.00 0.15 1} MN6 {0.65 0.15 1}
    } $core]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

test run-pitch {two standard fingers: 2 x 0.42 um, two cuts and the spacing} -body {
    um [fingers::run {MN0 {0.65 0.15 1} MN1 {0.65 0.15 1}} {MN0 MN1} 0]
} -result 1.360

test run-lvt-pitch {two lvt fingers sit 10 nm further apart each} -body {
    um [fingers::run {NM2 {0.65 0.15 2 nfet_01v8_lvt}} {NM2} 0]
} -result 1.380

test run-long {a 1 um gate adds its length to the pitch} -body {
    um [fingers::run {NM3 {0.65 1.00 1}} {NM3} 0]
} -result 1.790

test strip-n-past {0.65 um is one n finger and 0.66 um two} -body {
    list [fingers::count {0.65 0.15 1} 0.65] [fingers::count {0.66 0.15 1} 0.65]
} -result {1 2}

test strip-p-past {1.00 um is one p finger and 1.01 um two} -body {
    list [um [fingers::run {MP0 {1.00 0.15 1}} {MP0} 0]] [um [fingers::run {MP0 {1.01 0.15 1}} {MP0} 0]]
} -result {0.940 1.360}

test lvt-below-past {below an hvt pull-up an lvt finger holds 0.45 um and 0.46 um needs two} -body {
    list [um [fingers::run {NM2 {0.45 0.15 1 nfet_01v8_lvt}} {NM2} 1]] \
        [um [fingers::run {NM2 {0.46 0.15 1 nfet_01v8_lvt}} {NM2} 1]] \
        [um [fingers::run {NM2 {0.46 0.15 1 nfet_01v8_lvt}} {NM2} 0]]
} -result {0.950 1.380 0.950}

test lvt-below-standard {the shorter finger holds only lvt devices} -body {
    um [fingers::run {NM2 {0.65 0.15 1 nfet_01v8}} {NM2} 1]
} -result 0.940

# ---------------------------------------------------------------------------
# Columns and floorplans
# ---------------------------------------------------------------------------

test column-longer-side {a column is as wide as its longer side, in either order} -body {
    set devices {MN0 {0.65 0.15 2} MP0 {1.00 0.15 1}}
    list [um [fingers::columns $devices {{n {{MN0}} p {{MP0}}}}]] \
        [um [fingers::columns {MN0 {0.65 0.15 1} MP0 {1.00 0.15 2}} {{n {{MN0}} p {{MP0}}}}]]
} -result {1.360 1.360}

test column-below {a column marked below holds its lvt fingers to 0.45 um} -body {
    set devices {NC {0.60 0.15 1 nfet_01v8_lvt} PB {1.00 0.15 1}}
    list [um [fingers::columns $devices {{n {{NC}} p {{PB}}}}]] \
        [um [fingers::columns $devices {{n {{NC}} p {{PB}} below 1}}]]
} -result {0.950 1.380}

# Apart: inputs max(1.36, 1.66), middle max(1.38 + 1.50, 1.35), buffer
# 1.36, 5.90 um. Shared: n 1.36 + 1.81 (three 0.45 um NM2 fingers) + 2.48
# (two NM3 fingers) + 1.36, 7.01 um.
test nornand2-apart {a wide lvt NM2 is narrower in a column of its own} -body {
    set found [fingers::nornand2 [nornand2 {
        NM2 {1.30 0.15 1 nfet_01v8_lvt} NM3 {0.60 0.70 1 nfet_01v8_lvt} PM4 {0.75 0.55 1}}]]
    list [um [dict get $found apart]] [um [dict get $found shared]] [um [dict get $found width]]
} -result {5.900 7.010 5.900}

# Apart: max(1.78, 1.66) + max(1.49, 1.80) + 1.36, 4.94 um. Shared: n
# 1.78 + 1.49 + 1.36 = 4.63, p 1.66 + 1.80 + 1.36 = 4.82 um.
test nornand2-shared {a long PM4 over standard NM2 and NM3 packs along the strip} -body {
    set found [fingers::nornand2 [nornand2 {
        NM2 {0.65 0.15 1 nfet_01v8} NM3 {0.65 0.70 1 nfet_01v8} PM4 {0.75 1.00 1}}]]
    list [um [dict get $found apart]] [um [dict get $found shared]] [um [dict get $found width]]
} -result {4.940 4.820 4.820}

test nornand2-pm4-lvt {PM4 is taken as lvt whatever its row says} -body {
    set plain [fingers::nornand2 [nornand2 {NM2 {0.65 0.15 1 nfet_01v8} NM3 {0.65 0.70 1 nfet_01v8} PM4 {0.75 0.55 1}}]]
    set named [fingers::nornand2 [nornand2 {NM2 {0.65 0.15 1 nfet_01v8} NM3 {0.65 0.70 1 nfet_01v8} PM4 {0.75 0.55 1 pfet_01v8_lvt}}]]
    expr {[dict get $plain width] == [dict get $named width]}
} -result 1

test sites-past {1.38 um is 3 sites and 1.39 um 4} -body {
    list [fingers::sites 1.38] [fingers::sites 1.39]
} -result {3 4}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test garbled-size {a size that is no number fails} -body {
    fingers::run {NM0 {0.65 wide 1}} {NM0} 0
} -returnCodes error -match glob -result "*not {W L fingers}*"

test garbled-fingers {a finger count of zero fails} -body {
    fingers::count {0.65 0.15 0} 0.65
} -returnCodes error -match glob -result "*not {W L fingers}*"

test unknown-flavour {a flavour the model does not know fails} -body {
    fingers::run {NM2 {0.65 0.15 1 nfet_g5v0d10v5}} {NM2} 0
} -returnCodes error -match glob -result "*no finger model for flavour*"

test missing-device {a nornand2 row without NM3 fails} -body {
    fingers::nornand2 [dict remove [nornand2 {NM2 {0.65 0.15 1 nfet_01v8} PM4 {0.75 0.55 1}}] NM3]
} -returnCodes error -match glob -result "*key \"NM3\" not known*"

test unknown-family {a family without a model fails} -body {
    fingers::width {name x family a21oi devices {}}
} -returnCodes error -match glob -result "*no finger model for family a21oi*"

# ---------------------------------------------------------------------------
# Drawn layouts
# ---------------------------------------------------------------------------

test drawn-nand2 {the model's sites match the drawn nand2_1 and nand2_4} -body {
    lmap name {opshift_hd__nand2_1 opshift_hd__nand2_4} {
        set row [sizes::cell $name]
        list [fingers::sites [fingers::width $row]] [dict get $row sites]
    }
} -result {{3 3} {9 9}}

# Sites drawn, sites of the model and Magic's DRC errors of a strip script.
proc strip {script} {
    lassign [study::strip $script [makeDirectory strip_[file rootname [file tail $script]]]] \
        drawn sites model modelSites errors
    return [list $sites $modelSites $errors]
}

test drawn-strip {the drawn lvt strip is clean in Magic's DRC at the model's width} -body {
    strip [file join $root benches strip.tcl]
} -result {12 12 0}

test drawn-strip-tall {a 0.52 um lvt finger below an hvt pull-up fails Magic's DRC} -body {
    lassign [strip [file join $root tests cases strip_tall.tcl]] sites model errors
    expr {$errors > 0}
} -result 1

cleanupTests
