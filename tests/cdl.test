# ----------------------------------------------------------------------------
# cdl.test : CDL writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl cdl.tcl]

set template "* test template\n\n.subckt {cell} A VGND Y\nXM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w={M0.w} l={M0.l} m={M0.nf}\n.ends {cell}\n"
set row {name t_inv_1 devices {M0 {0.42 0.15 2}}}

test cdl-render {sizes land in the template} -body {
    cdl::render $row $template cells/t/t.spice
} -result "* t_inv_1.cdl : written by tcl/cdl.tcl from cells/t/t.spice\n\n.subckt t_inv_1 A VGND Y\nXM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2\n.ends t_inv_1\n"

test cdl-unknown-device {a template device with no size row fails} -body {
    cdl::render {name t_inv_1 devices {M1 {0.42 0.15 1}}} $template cells/t/t.spice
} -returnCodes error -match glob -result "*no value for {M0.w}*"

test cdl-garbled-size {a size that is no number fails} -body {
    cdl::render {name t_inv_1 devices {M0 {0.42 wide 1}}} $template cells/t/t.spice
} -returnCodes error -match glob -result "*needs {W L fingers ?flavour?}*"

test cdl-short-size {a size row with two fields fails} -body {
    cdl::render {name t_inv_1 devices {M0 {0.42 0.15}}} $template cells/t/t.spice
} -returnCodes error -match glob -result "*needs {W L fingers ?flavour?}*"

set flavoured "* test template\n\n.subckt {cell} A VGND Y\nXM0 Y A VGND VGND sky130_fd_pr__{M0.flavour} w={M0.w} l={M0.l} m={M0.nf}\n.ends {cell}\n"

test cdl-flavour {the flavour of a size row names the model} -body {
    regexp -inline -line {^XM0 .*$} [cdl::render {name t_inv_1 devices {M0 {0.42 0.15 1 nfet_01v8_lvt}}} $flavoured cells/t/t.spice]
} -result {{XM0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1}}

test cdl-flavour-missing {a template that asks for a flavour the row lacks fails} -body {
    cdl::render $row $flavoured cells/t/t.spice
} -returnCodes error -match glob -result "*no value for {M0.flavour}*"

test cdl-flavour-unknown {a flavour that is no kit device fails} -body {
    cdl::render {name t_inv_1 devices {M0 {0.42 0.15 1 nfet_lowvt}}} $flavoured cells/t/t.spice
} -returnCodes error -match glob -result "*no kit flavour 'nfet_lowvt'*"

test cdl-no-subckt {a template without its .subckt line fails} -body {
    cdl::render $row "* nothing\n" cells/t/t.spice
} -returnCodes error -match glob -result "*no .subckt line*"

test cdl-no-row {a cell with no size row fails} -body {
    cdl::netlist opshift_hd__nokit_1
} -returnCodes error -match glob -result "*no size row*"

test cdl-library {every listed cell is written, with the size table's widths and its fingers as m and mult} -body {
    set found {}
    foreach name [sizes::cells] {
        set text [cdl::netlist $name]
        dict for {device size} [dict get [sizes::cell $name] devices] {
            lassign $size w l nf
            if {![regexp -line "^X$device \[^\\n\]* w=$w l=$l m=$nf mult=$nf\$" $text]} {
                lappend found "$name $device"
            }
        }
    }
    set found
} -result {}

cleanupTests
