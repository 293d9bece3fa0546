# opshift_hd

opshift_hd is a SKY130 standard-cell library that drops into
sky130_fd_sc_hd blocks. Its cells sit on the kit's unithd site, abut the
kit's cells in both flips, carry the kit's pin names, and are timed on the
kit's Liberty corners, so a cell can replace its kit counterpart in a
netlist. The library exists for its supply-polymorphic gate, a NOR at the
nominal supply that becomes a NAND when the supply is pulled below its
switch voltage, so that voltage tampering corrupts state instead of reading
it out.

Every cell is generated from source: a schematic template and a Magic Tcl
layout recipe for each family, and one row of the size table
(`cells/sizes.tcl`) for each cell. The CDL comes from the template, the
layout and LEF from the recipe, and the Liberty from the project's own
characteriser run on the netlist that `signoff extract` writes.

## 1 Cells

The cells built so far are listed below. The datasheets in doc/datasheets/
give their figures at each corner.

| Cell | Function | Width (sites) | Kit counterpart width (sites) |
|---|---|---|---|
| opshift_hd__nand2_1 | Y = !(A & B) | 3 | 3 |
| opshift_hd__nand2_2 | Y = !(A & B) | 5 | 5 |
| opshift_hd__nand2_4 | Y = !(A & B) | 9 | 9 |
| opshift_hd__nor2_1 | Y = !(A \| B) | 3 | 3 |
| opshift_hd__nor2_2 | Y = !(A \| B) | 5 | 5 |
| opshift_hd__nor2_4 | Y = !(A \| B) | 9 | 9 |
| opshift_hd__a21oi_1 | Y = !((A1 & A2) \| B1) | 4 | 4 |
| opshift_hd__a21oi_2 | Y = !((A1 & A2) \| B1) | 8 | 7 |
| opshift_hd__a21oi_4 | Y = !((A1 & A2) \| B1) | 14 | 13 |
| opshift_hd__o21ai_1 | Y = !((A1 \| A2) & B1) | 5 | 4 |
| opshift_hd__o21ai_2 | Y = !((A1 \| A2) & B1) | 8 | 7 |
| opshift_hd__o21ai_4 | Y = !((A1 \| A2) & B1) | 14 | 13 |
| opshift_hd__nornand2_1 | Y = !(A \| B), and !(A & B) below V_B | 43 | 3 (nor2_1) |
| opshift_hd__nornand2_2 | Y = !(A \| B), and !(A & B) below V_B | 44 | 5 (nor2_2) |
| opshift_hd__sdlxtn_1 | Q = D while GATE_N = 0, held while 1; storage cleared below V_B | 148 | 12 (dlxtn_1) |

The cells of the plan that are not built yet stand in `signoff/pending`
under `plan:` keys.

A drive is a size row: the recipes draw as many fingers as the row gives,
each input's fingers side by side and joined by one poly bar under its
pin. The nand2 and nor2 recipes put B on the left and A on the right and
share their outline and strips (tcl/layout.tcl). The a21oi and o21ai
recipes put the two A inputs in one run and B1 in a run of its own, which
makes each one site wider than its kit counterpart, and share that outline
and the series strips of nand2 and nor2. The a21oi recipe draws its single
finger apart, with B1, A1 and A2 on shared strips in the kit's four sites.

The polymorphic gates opshift_hd__nornand2_1 and _2 are signed off with
the others by `signoff run signoff/opshift_hd.toml`, as NOR2 cells that no
tool may map or swap (dont_use, dont_touch, a footprint of their own), and
against their specification on the extracted netlists by
`signoff run signoff/nornand.toml`. They follow the kit at the row edges
(a full-width HVTP band at the top, LVTN kept off every edge), so that they
abut the kit's cells and themselves in every direction (findings R17 and
R19 of doc/design_review.rst).

## 2 Polymorphic NOR/NAND

The gate has a NAND pull-up network (PM0, PM1) and a NOR pull-down network
(NM0, NM1) whose foot NM2 is driven by a node G. NM3 holds G a threshold
below the supply and PM4 (pfet_01v8_lvt) discharges it when the supply
falls. CG, an nfet_01v8_lvt MOS capacitor with its gate on VPWR and its
source and drain on G, couples G to the supply, so that a fast drop of the
supply takes G down with it; PM4 alone discharges G slowly in the cold. Above the switch voltage V_B the
pull-down wins and the gate is a NOR. Below it G turns NM2 off and the
gate is a NAND. Two inverters restore the ratioed node X and drive Y, and
the drive 2 cell doubles the output inverter. NM2, NM3, CG and PM4 are lvt
devices, and the pull-ups hvt. The layout (cells/nornand2/nornand2.tcl)
places, left to right, NM3 and CG in a notch of the n-well, NM2 with PM4
standing over it in a locally lowered n-well, the hvt inputs and the
buffer, with G on met1 under the VPWR rail, and is 43 sites wide for X1
and 44 for X2. The size rows give the drawn fingers: NM2 in sixteen
fingers of 0.42/0.18 um, PM4 in four of 0.42/0.64 um and CG in two of
1.36/2.50 um, so that the schematic and the layout simulate the same
devices (finding R18). The modes bench rides a
1 mV/ms supply ramp from 1.80 V down to 0.70 V, read at every 2 mV, and
prints the NAND floor, the lowest supply down to which every NAND vector
holds below V_B (finding R21). The response bench drops the supply to
0.90 V in 10 ns and times both input states in one run, with a second copy
of each cell whose inputs are swapped (t_nand_N and t_nand_ba_N). The
glitch bench (benches/glitch.sp) drops the supply from 1.80 V to a level
in 1 ns to 1 us, holds it for 2 us and times both states of both drives
to Y within 10% of the rail, beside the kit's inv_1 and dlxtn_1 whose
inputs switch once the supply has settled. `make glitch` runs it at the
binding points and over 300 mismatch samples and writes the tables of
doc/nornand_glitch.rst; no row reads it yet.
`benches/ramp.tcl` repeats the switch voltage of the sign-off run with a
slow supply ramp on the extracted netlist and writes doc/nornand_ramp.txt.

The first release's sizing came from `make study` (benches/study.tcl). It
draws core sizings at random with a fixed seed, with NM2 and NM3 in
nfet_01v8 or nfet_01v8_lvt, runs both specification benches over tt, ss,
ff, sf and fs at -40 C, 25 C and 100 C, gives each short-listed candidate
a mismatch run of its own, and picks the narrowest candidate by a finger
model of the row template (tcl/fingers.tcl). It writes
doc/nornand_study.rst with its front and transfer-curve plots. The
committed size rows come from later searches for the row edges and the
cold NAND floor, and then for the cold response of every mismatch sample,
made with scratch drivers that are not in the repository; sections 5 and 7
of doc/design_review.rst describe them. `make spread` runs the drawn
cells, extracted, for 300 mismatch samples through `signoff sim` and
writes doc/nornand_spread.rst; the committed copy comes from its run on
the tree of 376472b. The benches in benches/ print the figures that
signoff/nornand.limits.toml names, with post-processing in Tcl.

## 3 Self-destroying latch

The self-destroying latch opshift_hd__sdlxtn_1 is a D latch that is
transparent while GATE_N is low and destroys its value when the supply
falls below V_B. An always-off stage, a polymorphic gate with its B
input tied low followed by an inverter, gives the internal gate signal
GI: GATE_N above V_B and 0 below it. Two polymorphic gating gates, fed
by D, its complement and GI, set and reset a cross-coupled pair of plain
NOR gates, whose complement node drives Q through an inverter. Below V_B
the gating gates turn NAND and assert set and reset together, which
drives both storage nodes to 0 whatever GATE_N does. The schematic
template is cells/sdlxtn/sdlxtn.spice, and `make sdlatch_study` compared
sizings of it (doc/sdlatch_study.rst).

The layout recipe (cells/sdlxtn/sdlxtn.tcl) places the pieces listed
below on whole sites, left to right. The three polymorphic gates are
drawn by the nornand2 recipe's own body procedure on the 43 sites of
opshift_hd__nornand2_1, with its row edges, so every junction between
pieces is one that the gate already meets beside itself, the plain cells
and the kit's tap. The latch's gates differ from nornand2_1, whose sizes
the study took for them, in their pull-ups, 0.42 um wide in place of
0.58 um, and in NM3 and the G capacitor CG, which are nfet_01v8 in place
of nfet_01v8_lvt. G then rests one standard threshold below the supply,
so after a fast drop it falls far enough to turn NM2 off even in the
cold, and the gates switch while the supply is still passing through the
ramp.

| Piece | Sites | Contents |
|---|---|---|
| tap | 1 | p tap to VGND, n tap to VPWR |
| AO | 43 | always-off gate, A is the GATE_N pin, B tied to VGND |
| tap | 1 | |
| IG | 3 | inverter AO_Y to GI |
| GS | 43 | set gate, A on DB, B on GI, output S |
| SQ, SB | 3 each | storage NOR gates |
| IQ | 3 | output inverter, Q pin |
| tap | 1 | |
| GR | 43 | reset gate, drawn mirrored, A on D, B on GI, output R |
| tap | 1 | |
| ID | 3 | inverter D to DB, its input the D pin |

The cell is 148 sites (68.08 um) wide, 12.3 times the kit's dlxtn_1
(12 sites). A cell that wide cannot take the row's taps at its ends
only, because its middle would lie over 15 um from either, so it carries
four taps of its own, which keep every device within 13 um of one. Those taps tie the wells
to the rails, so the cell has no VPB or VNB pin, as the kit's
tapvpwrvgnd_1 has none. The set and reset gates face the storage pair,
so that S and R stay short. GI, S, R and DB run on met2 tracks inside the
cell, and D on met1, so that a router via on the D pin never meets a via
of the cell's own. In a block the latch must be placed before tapcell:
block/place_latch.tcl fixes it at the left end of the middle row, and
tapcell then leaves its span free.

`signoff run signoff/sdlatch.toml` holds the extracted layout to the
latch's rows with the benches sdlatch_store.sp, sdlatch_destroy.sp and
sdlatch_drop.sp (post-processing in benches/sdlatch.tcl). The destroy
bench drops the supply to 0.90 V in 10 ns under six latches: opaque with
D changed after closing, opaque with D kept, and transparent. The drop
bench takes the four opaque latches to 0.80 V and 0.70 V in 10 ns and
holds the supply there for 2 us. In the run on cd4d008 every binding row
holds. Every latch is destroyed 4.4 ns to 5.5 ns after the start of the
drop to 0.90 V, and 4.3 ns to 5.3 ns after the drops to 0.80 V and
0.70 V, at tt, ss and ff and -40 C, 25 C and 100 C. Each of the three
yield rows destroys 100 of 100 mismatch samples, and the store yield at
ss -40 C and 1.62 V keeps 100 of 100.

The cell is signed off with the others by `signoff run
signoff/opshift_hd.toml`, as a negative-gate latch that no tool may map
or swap (dont_use, dont_touch, a footprint of its own). Its Verilog
model (verilog/opshift_hd__sdlxtn_1.v) is a plain latch whose specify
block takes the delays, setup, hold and GATE_N low pulse of the typical
Liberty, and its datasheet gives the destruction rows beside the timing.

## 4 Routed block

`make block` builds a registered 16-bit adder with an equality comparator
(block/adder16.v) with OpenROAD-flow-scripts on the sky130hd platform,
with the row cells' LEF, GDS and typical Liberty from build/. Yosys maps
the logic onto the opshift_hd cells, with the kit's flip-flops, inverters,
buffers, taps, fill and tie cells allowed and the platform's adder map left
out. block/spares.tcl then adds one instance of every row cell that the
mapping did not use (so far the two nornand2 cells and the latch, which
are never inferred), fed from the input registers and observed at an
extra output, `spare`, and marks them dont_touch, with one instance of
each row cell that the mapping did use, so that resizing cannot swap the
last of a drive away. The placer places the nornand2 cells like any
other, since they abut every cell of the row (finding R17).
block/place_latch.tcl fixes the latch in the middle row before tapcell
runs, because the gap that tapcell leaves between the taps of a row is
narrower than the latch. The results are in build/block/,
and `signoff run signoff/opshift_hd.toml` checks the routed GDS and
database with its routed check.

block/report.tcl times the routed block with OpenSTA at tt_025C_1v80 and
ss_100C_1v60 and writes build/block/report.txt, committed as
doc/block_report.txt. In the run of `make block` that wrote that copy,
on the tree of 376472b, the clock of 5.0 ns left 2.995 ns of setup slack
at tt and 1.558 ns at ss, and all 209 combinational instances with two or
more inputs are opshift_hd cells. The latch spare is counted apart, as a
sequential cell. The kit cells that remain are flip-flops, inverters and
buffers, which the library does not have.

## 5 Kit comparison

`make compare` (char/compare.tcl) measures every plain cell beside its
sky130_fd_sc_hd counterpart, and each nornand2 cell beside the kit's nor2
of the same drive, and writes doc/comparison.rst. Both cells of a pair are
extracted by `signoff extract` and measured by the characteriser's decks.
Our figures come from the Liberty of `make lib`, and the kit cells are
simulated only at the comparison point of each corner (an input slew of
50 ps into four times the cell's own input capacitance) and at the 3 x 3
calibration subset at tt. The summary names the worst ratio of each
figure at each corner, and every figure where our cell is more than 2%
worse than the kit's is listed with its cause. The run fails when such a
figure has no cause. The largest are the width of o21ai_1 (5 sites
against 4), the B input of nor2 (up to 8.4% in delay and 9.0%
in output slew, because our pull-up stack is in the reverse order to the
kit's) and B1 of o21ai_1, whose pull-up is 1.00 um wide against the kit's
0.70 um. The nornand2 cells, in the comparison run on the tree of fbbf05a,
are 14.3 (X1) and 8.8 (X2) times as wide as the
kit's nor2 of the same drive, for the supply-sensing devices and the
buffer (section 2), and their Y falls 3.6 to 4.7 times later, after the
ratioed node X and two inverters.

## 6 Set-up

The PDK is read from `$PDK_ROOT/sky130A`. The tools are Magic, Netgen,
ngspice, KLayout (with its Python module), Yosys, OpenSTA, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (platform sky130hd), Icarus Verilog,
tclsh 8.6 with tcllib, GNU make, and `signoff`.

`signoff` is a tool that the project needs. It is the project's sign-off:
it judges layouts, netlists and views, and builds nothing. Its last line is
the verdict, and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

The two set-up commands are:

    make          # every view of every listed cell, under build/
    make check    # the routed block, both sign-offs, datasheets, kit comparison and tests

The test command is:

    make test

`make study` reruns the sizing study of the polymorphic gate, `make
spread` its 300-sample mismatch runs and `make glitch` the supply drops
of doc/nornand_glitch.rst; on the tree of 376472b, on eight cores, `make
spread` took 8 minutes and `make glitch` 60 minutes. `make
sdlatch_study` runs the latch's sizing study. None of them is part of
CI, and the study needs matplotlib for its plots. The study writes each
stage under build/study/, and `tclsh benches/study.tcl --saved "draw FILE
refine FILE spreads FILE"` reads those stages back instead of running them again.

`make views` copies the views from build/views/ into the committed folders
(cdl/, lef/, lib/, verilog/ and doc/datasheets/), the block report into
doc/block_report.txt and the kit comparison into doc/comparison.rst. CI never runs it, so a
stale committed view fails the rebuilt check. `make CELL=NAME layout cdl`
remakes one cell.

## 7 Folders

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| cells/ | size table, and one folder for each family with its schematic template and layout recipe |
| tcl/ | row template and device procs, CDL, Verilog, Liberty and datasheet writers |
| char/ | characteriser and kit calibration |
| benches/ | specification benches of the polymorphic gate and the latch, their post-processing and the sizing studies |
| block/ | the routed adder block: RTL, constraints, flow set-up, spare-cell and report scripts |
| signoff/ | sign-off configuration, locked limits copies, pending list |
| cdl/, lef/, lib/, verilog/ | committed views, each generated |
| doc/ | datasheets, design review findings, block report, kit comparison |
| tests/ | tcltest suites, cases/ and fixtures/ |

## 8 CI

`.ci/run` installs what it needs, rebuilds every cell from source,
characterises, builds the routed block, runs `signoff run
signoff/opshift_hd.toml`, `signoff run signoff/nornand.toml` and `signoff
run signoff/sdlatch.toml` whole, writes the ramp, the kit comparison and
the datasheets, runs the tests through `make test`, prints
`signoff/pending`, and prints the time of each stage. The latch's
sign-off runs from the start of the routed block stage on every core,
beside the stages that follow, and is waited for before the datasheets,
which read its figures.

The stage times below were measured by `.ci/run` on fresh clones of
commits 18947a4, 7f88baf and 521fec3, each with the whole run pinned to
two cores (`taskset -c 0,1`) and an empty HOME, on this project's
machine (eight cores of an Intel Xeon at 2.0 GHz, the other six idle).
18947a4 adds the latch's layout, its characterisation, its sign-off on
the extracted netlist and the block spare. 7f88baf adds the drop bench
and the destroy bench's latches whose D keeps its value, with the
latch's sign-off on one worker, and 521fec3 runs that sign-off on every
core. Architecture section 10 takes the machines that run CI to be up to
2.0 times apart, so the last column doubles the run of 521fec3.

| Stage | 18947a4 (s) | 7f88baf (s) | 521fec3 (s) | 521fec3 at 2.0 times (min) |
|---|---|---|---|---|
| install | 0 | 0 | 0 | 0.0 |
| layouts, CDL, LEF | 5 | 4 | 5 | 0.2 |
| extraction | 13 | 11 | 20 | 0.7 |
| characterisation | 759 | 931 | 819 | 27.3 |
| verilog | 1 | 0 | 1 | 0.0 |
| routed block | 221 | 143 | 200 | 6.7 |
| signoff run opshift_hd | 295 | 368 | 422 | 14.1 |
| signoff run nornand | 600 | 861 | 760 | 25.3 |
| ramp, kit comparison | 95 | 129 | 139 | 4.6 |
| signoff run sdlatch (wait) | 264 (1,475 from its start) | 2,043 (3,544 from its start) | 688 (2,209 from its start) | 22.9 |
| calibration, datasheets | 15 | 11 | 14 | 0.5 |
| tests | 68 | 67 | 75 | 2.5 |
| total | 2336 | 4568 | 3143 | 104.8 |

The run of 521fec3 took 52.4 minutes here, 1,343 s over the 30 minutes
measured that architecture section 10 allows, and would take 105 minutes
on a machine twice as slow, over the 60 minute limit. The latch's
sign-off now takes about 3,400 s of one core, twice what it took in the
run of 18947a4, and its own stages and the slower stages beside it make
up most of the growth. On every core it shares both with the
characterisation and the other sign-offs, which run slower beside it,
and leaves 688 s to wait for, against 2,043 s on one worker. Both the
bound and the second release's target of 15 minutes measured are missed
(signoff/pending, `plan:ci:two_core_budget`).

### Where the time goes

Characterisation. 42 ngspice processes (14 cells at 3 corners), two at a
time, run 14,952 transients: 224 for each two-input cell and corner (2
inputs and 2 edges over the 49 grid points, and 7 input slews with the
output held) and 532 for each three-input one, whose B1 arcs run once for
each of their three side states.
A scratch wrapper round ngspice (not in the repository) logged every
process of one `make lib` on two pinned cores while other jobs ran on the
other cores: 1,064 s of transients and 21 s of model loads over the 42
processes. A transient runs for 1.9 ns (light loads) to 4.0 ns (heavy
loads) on average and takes 449 time points, against a floor of 400 set
by its maximum step of a 400th of the run, at 68 ms to 75 ms a transient. Its
cost grows with the cell's devices: per corner, nand2_1 took 6 s, a21oi_1
20 s, nornand2_1 26 s and a21oi_4 64 s. Before this cut each process
loaded the models through `.lib sky130.lib.spice CORNER`, which ngspice
took 7.4 s to 9.1 s of one core to parse (three timed runs), against 0.3 s
to 0.5 s for the same files included one by one, so about 350 s of one
core went to model loads.

nornand sign-off. 415 runs of the modes bench (15 nominal points and 100
mismatch samples at tt 25 C, ss -40 C, ss 100 C and ff -40 C) and 109 of
the response bench (9 nominal points and 100 samples at ss -40 C, each run
timing both input states of both cells) make up its spec check. In the
two-core run of fbbf05a, the first with the rows of architecture section
4.6, the stage took 851 s, 830 s of it the spec check: from the times of
each run's files, a modes run took 2.0 s and a response run 7.4 s, two at
a time (finding R29). The response bench now puts a time point every 0.25
ns over the 20 ns after each ramp start and lets the rest of each hold take
steps of up to 5 ns, at 2.9 s a run, and the two modes vectors without a
fight (A = B) take steps of up to 10 ms, at about a quarter less time a
run. Over all 524 runs of a sign-off run on eight cores every modes figure
was unchanged and no response figure moved by more than 0.09 ns (on one
sample, closer to a run on steps of 0.05 ns than before). In the run of
aa013e0, with 415 modes runs and 9 response runs on two pinned cores, the
stage took 1,758 s: a modes run took 8.0 s, two at a time, as each of the
4 x 551 DC points of its sweeps needed about 16 Newton iterations under
the sign-off's HSPICE-compatible mode, and a response run 7.9 s over its
4.1 us. Riding a 1 mV/ms supply ramp instead took 1.57 s a run (about 2
iterations a step), and holding each response level for 500 ns in place
of 2 us 2.1 s a run.

signoff run opshift_hd. Its report.json gives, in seconds of its own
checks, many running at once: arcs 98, logic 74, abutment 55, faults 45,
routed 34, drc 27, lvs 18, pex 18, liberty 8, lef 7, rebuilt 6, original
4.

Latch sign-off. 472 runs: the destroy bench at the 9 nominal points, the
6 skewed ones and 100 samples at each of tt 25 C, ss -40 C and ff -40 C,
the store bench at 18 nominal and 12 skewed points and 100 samples at ss
-40 C and 1.62 V, the drop bench at 18 points, and the fault's 9 runs.
Timed one at a time on the extracted netlist of cd4d008, a destroy run
(six latches, 250 ns) took 5.0 s of one core and a store run 2.4 s, and
a drop run (four latches, 2 us on steps of at most 0.2 ns) 77 s to 81 s,
so the sign-off takes about 3,400 s of one core, against about 1,700 s
before the drop bench and the destroy bench's two latches whose D keeps
its value. The extracted netlist holds 107 devices a latch where the
schematic holds 50 instances with their fingers as m (finding R33). The
routed block's flow steps report 99% to 177% of one core, so one core is
mostly free while it runs.

Latch characterisation. One ngspice process for each corner: 98 table
runs with rise and fall in one transient, 14 input-power runs, one run
for the six leakage states, about 164 transients of the setup and hold
searches (9 bisection steps a point) and 12 of the pulse searches, at 25
steps a window. On the tree of 0c72c76 it took 272 s to 291 s a corner
on the extracted netlist (three at once on the eight cores), against
108 s at tt on the schematic.

Kit comparison. One process for each of the 12 kit counterparts and 3
corners at the comparison point, with the 3 x 3 calibration subset in the
tt one, now with the same model includes as the characteriser: 70 s,
against 249 s in the run of d45aca0.

The cuts left every figure of the Liberty files as it was: the files of
`make lib` are byte for byte the committed ones, and tests/liberty.test
(first-release-tables) holds nand2_1 and a21oi_1 at every corner to
within 1%, or 1 ps in the time tables, of the first release's tables in
tests/fixtures/liberty_first. The characterisation stays the largest
stage: its transients are set by the 7 x 7 tables, the side states and the
400-step floor. Floors of 200 and of 100 steps moved 198 and 345
internal-power entries of nand2_1 and a21oi_1 by more than 1% (delays and
slews stayed within 1% or 1 ps), so the floor was kept.
