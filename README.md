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
| opshift_hd__nornand2_1 | Y = !(A \| B), and !(A & B) below V_B | 23 | 3 (nor2_1) |
| opshift_hd__nornand2_2 | Y = !(A \| B), and !(A & B) below V_B | 24 | 5 (nor2_2) |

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
falls. Above the switch voltage V_B the pull-down wins and the gate is a
NOR. Below it G turns NM2 off and the gate is a NAND. Two inverters
restore the ratioed node X and drive Y, and the drive 2 cell doubles the
output inverter. NM2, NM3 and PM4 are lvt devices. The layout
(cells/nornand2/nornand2.tcl) places, left to right, NM3, NM2 with PM4
standing over it in a locally lowered n-well, the hvt inputs and the
buffer, with G on met1 under the VPWR rail, and is 23 sites wide for X1
and 24 for X2. The size rows give the drawn fingers: NM2 in ten fingers
of 0.42 um and PM4 in three of 0.42/0.58 um, so that the schematic and the
layout simulate the same devices (finding R18). The modes bench sweeps the
supply from 1.80 V down to 0.70 V and prints the NAND floor, the lowest
supply down to which every NAND vector holds below V_B (finding R21).
`benches/ramp.tcl` repeats the switch voltage of the sign-off run with a
slow supply ramp on the extracted netlist and writes doc/nornand_ramp.txt.

The first release's sizing came from `make study` (benches/study.tcl). It
draws core sizings at random with a fixed seed, with NM2 and NM3 in
nfet_01v8 or nfet_01v8_lvt, runs both specification benches over tt, ss,
ff, sf and fs at -40 C, 25 C and 100 C, gives each short-listed candidate
a mismatch run of its own, and picks the narrowest candidate by a finger
model of the row template (tcl/fingers.tcl). It writes
doc/nornand_study.rst with its front and transfer-curve plots. The
committed size rows come from a later search for the row edges and the
cold NAND floor, made with scratch drivers over the study's procedures
that are not in the repository; section 5 of doc/design_review.rst
describes it. `make spread` runs the committed size rows
for 300 mismatch samples through `signoff sim` and writes
doc/nornand_spread.rst. The benches in benches/ print the figures that
signoff/nornand.limits.toml names, with post-processing in Tcl.

The cells of the plan that are not built yet stand in `signoff/pending`
under `plan:` keys.

## 3 Routed block

`make block` builds a registered 16-bit adder with an equality comparator
(block/adder16.v) with OpenROAD-flow-scripts on the sky130hd platform,
with the row cells' LEF, GDS and typical Liberty from build/. Yosys maps
the logic onto the opshift_hd cells, with the kit's flip-flops, inverters,
buffers, taps, fill and tie cells allowed and the platform's adder map left
out. block/spares.tcl then adds one instance of every row cell that the
mapping did not use (so far the two nornand2 cells, which are never
inferred), fed from the input registers and observed at an extra output,
`spare`, and marks them dont_touch, with one instance of each row cell
that the mapping did use, so that resizing cannot swap the last of a
drive away. The placer places the nornand2 cells like any other, since
they abut every cell of the row (finding R17). The results are in build/block/,
and `signoff run signoff/opshift_hd.toml` checks the routed GDS and
database with its routed check.

block/report.tcl times the routed block with OpenSTA at tt_025C_1v80 and
ss_100C_1v60 and writes build/block/report.txt, committed as
doc/block_report.txt. In the run of `make block` that wrote that copy,
the same as the one in the measuring CI run of commit d45aca0, the
clock of 5.0 ns left 3.024 ns of setup slack at tt and 1.621 ns at ss,
and all 209 combinational instances with two or more inputs are
opshift_hd cells. The kit cells that remain are flip-flops, inverters and
buffers, which the library does not have.

## 4 Kit comparison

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
0.70 um.

## 5 Set-up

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

`make study` reruns the sizing study of the polymorphic gate and `make
spread` its 300-sample mismatch runs. Neither is part of CI, and the study
needs matplotlib for its plots. The study writes each stage under
build/study/, and `tclsh benches/study.tcl --saved "draw FILE refine FILE
spreads FILE"` reads those stages back instead of running them again.

`make views` copies the views from build/views/ into the committed folders
(cdl/, lef/, lib/, verilog/ and doc/datasheets/), the block report into
doc/block_report.txt and the kit comparison into doc/comparison.rst. CI never runs it, so a
stale committed view fails the rebuilt check. `make CELL=NAME layout cdl`
remakes one cell.

## 6 Folders

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| cells/ | size table, and one folder for each family with its schematic template and layout recipe |
| tcl/ | row template and device procs, CDL, Verilog, Liberty and datasheet writers |
| char/ | characteriser and kit calibration |
| benches/ | specification benches of the polymorphic gate, their post-processing and the sizing study |
| block/ | the routed adder block: RTL, constraints, flow set-up, spare-cell and report scripts |
| signoff/ | sign-off configuration, locked limits copies, pending list |
| cdl/, lef/, lib/, verilog/ | committed views, each generated |
| doc/ | datasheets, design review findings, block report, kit comparison |
| tests/ | tcltest suites, cases/ and fixtures/ |

## 7 CI

`.ci/run` installs what it needs, rebuilds every cell from source,
characterises, builds the routed block, runs `signoff run signoff/opshift_hd.toml` and
`signoff run signoff/nornand.toml` whole, writes the datasheets and the kit comparison, runs the tests through `make test`, prints `signoff/pending`,
and prints the time of each stage.

The stage times below were measured by `.ci/run` on a fresh clone of
commit d45aca0, with the whole run pinned to two cores (`taskset -c 0,1`)
and an empty HOME. That commit holds every cell, bench and check of the
first release: the fourteen cells, the routed block and the kit
comparison, with the nornand sign-off on the extracted netlists. The
characteriser runs one ngspice process for each cell and corner, and a
three-input cell has an arc for each side state of its inputs, so the six
a21oi and o21ai cells take more than half of that stage. The kit
comparison runs one process for each kit counterpart and corner, each at
the comparison point only, with the 3 x 3 calibration subset in the tt
one. Earlier measuring runs found the machines that run CI to differ by up
to 1.7 times (147 s and 251 s for the same characterisation, in the runs
of commits c2bc3a1 and d23c1c5), so the last column scales each stage by
that factor.

| Stage | Measured (s) | At 1.7 times (min) |
|---|---|---|
| install | 0 | 0.0 |
| layouts, CDL, LEF | 5 | 0.1 |
| extraction | 24 | 0.7 |
| characterisation | 680 | 19.3 |
| verilog | 0 | 0.0 |
| routed block | 131 | 3.7 |
| signoff run opshift_hd | 156 | 4.4 |
| signoff run nornand | 372 | 10.5 |
| calibration, datasheets, ramp | 40 | 1.1 |
| kit comparison | 249 | 7.1 |
| tests | 79 | 2.2 |
| total | 1736 | 49.2 |

The run takes 29 minutes here and would take 49 minutes on a machine 1.7
times slower, inside the 60 minute limit. The characterisation is the
stage to shorten first.
