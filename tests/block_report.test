# ----------------------------------------------------------------------------
# block_report.test : cell kinds, counts and share of the block report
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block tally.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc counted {name} {
    return [tally::count [tally::inventory [case $name]]]
}

# ---------------------------------------------------------------------------
# Kinds
# ---------------------------------------------------------------------------

test kind-families {each kit family falls in its kind and the rest is logic} -body {
    lmap master {
        opshift_hd__nornand2_2 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__clkinvlp_4 sky130_fd_sc_hd__bufinv_8
        sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__dlygate4sd3_1
        sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__decap_4
        sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__diode_2 sky130_fd_sc_hd__nand2_1
        sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__fa_1
        sky130_fd_sc_hs__inv_1
    } {tally::kind $master}
} -result {opshift flop flop inverter inverter inverter buffer buffer buffer tap fill fill tie diode logic logic logic logic foreign}

test kind-latch {the latch is opshift_hd's but sequential, so it stays out of the share} -body {
    set counts [tally::count {{u0 opshift_hd__sdlxtn_1 2} {u1 opshift_hd__nand2_1 2} {u2 sky130_fd_sc_hd__nand2_1 2}}]
    list [tally::kind opshift_hd__sdlxtn_1] [dict get $counts own] [dict get $counts wide]
} -result {latch 1 2}

test kind-no-reason {kit logic other than flip-flops, inverters and buffers has no reason} -body {
    tally::reason [tally::kind sky130_fd_sc_hd__xor2_1]
} -returnCodes error -match glob -result "*no reason for a kit cell of kind logic*"

test origin-steps {instance names give the step that placed the cell} -body {
    lmap instance {clkbuf_2_0__f_clk input12 output40 hold3 spare_reg {a_q[0]$_DFF_P_} _291_ FILLER_0_1} {
        tally::origin $instance
    }
} -result {{clock tree} {input ports} {output ports} {hold repair} {spare chain} synthesis synthesis other}

# ---------------------------------------------------------------------------
# Counts
# ---------------------------------------------------------------------------

test counts-more-own {three opshift_hd and one kit nand2 give 75 %} -body {
    set counts [counted block_more_own.txt]
    list [dict get $counts masters] [dict get $counts own] [dict get $counts wide] [tally::share $counts]
} -result {{opshift_hd__nand2_1 3 sky130_fd_sc_hd__nand2_1 1} 3 4 75.0}

test counts-more-kit {one opshift_hd and three kit nand2 give 25 %} -body {
    set counts [counted block_more_kit.txt]
    list [dict get $counts masters] [dict get $counts own] [dict get $counts wide] [tally::share $counts]
} -result {{sky130_fd_sc_hd__nand2_1 3 opshift_hd__nand2_1 1} 1 4 25.0}

test counts-kinds {flip-flops, single-input cells, taps, fill and ties stay out of the share} -body {
    set counts [counted block_share_under.txt]
    list [dict get $counts kinds] [dict get $counts wide]
} -result {{opshift 39 logic 10 flop 6 inverter 4 buffer 2 tap 1 fill 1 tie 1} 49}

test counts-origins {each master keeps the steps that placed its instances} -body {
    dict get [counted block_share_under.txt] origins sky130_fd_sc_hd__dfxtp_1
} -result {synthesis 6}

# ---------------------------------------------------------------------------
# Share
# ---------------------------------------------------------------------------

test share-under {39 of 49 (79.6 %) fails} -body {
    tally::judge [tally::share [counted block_share_under.txt]]
} -returnCodes error -match glob -result "*share 79.6 % is under 80 %*"

test share-over {41 of 51 (80.4 %) passes} -body {
    format %.1f [tally::judge [tally::share [counted block_share_over.txt]]]
} -result 80.4

test share-exact {exactly 80 % passes} -body {
    tally::judge 80.0
} -result 80.0

test share-none {a block with no wide combinational instance has no share} -body {
    tally::share [counted block_flops.txt]
} -returnCodes error -match glob -result "*no combinational instance with two or more inputs*"

# ---------------------------------------------------------------------------
# Unreadable inventories
# ---------------------------------------------------------------------------

test inventory-missing {a missing inventory fails} -body {
    tally::inventory [case block_absent.txt]
} -returnCodes error -match glob -result "*no inventory at*block_absent.txt*"

test inventory-garbled {an input count that is no number fails} -body {
    tally::inventory [case block_garbled.txt]
} -returnCodes error -match glob -result "*unreadable line 3 of*"

test inventory-short {a line without its input count fails} -body {
    tally::inventory [case block_short.txt]
} -returnCodes error -match glob -result "*unreadable line 3 of*"

test inventory-twice {an instance listed twice fails} -body {
    tally::inventory [case block_twice.txt]
} -returnCodes error -match glob -result "*instance _1_ twice*"

test inventory-empty {an inventory without instances fails} -body {
    tally::inventory [case block_empty.txt]
} -returnCodes error -match glob -result "*no instance in*"

test inventory-foreign {a cell from neither library fails} -body {
    counted block_foreign.txt
} -returnCodes error -match glob -result "*is a sky130_fd_sc_hs__nand2_1, from neither library*"

cleanupTests
