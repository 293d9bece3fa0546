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

A drive is a size row: the recipes draw as many fingers as the row gives,
with the B fingers on the left and the A fingers on the right, each group
joined by one poly bar under its pin.

The cells of the plan that are not built yet stand in `signoff/pending`
under `plan:` keys.

## 2 Set-up

The PDK is read from `$PDK_ROOT/sky130A`. The tools are Magic, Netgen,
ngspice, KLayout (with its Python module), Yosys, OpenSTA, Icarus Verilog,
tclsh 8.6 with tcllib, GNU make, and `signoff`.

`signoff` is a tool that the project needs. It is the project's sign-off:
it judges layouts, netlists and views, and builds nothing. Its last line is
the verdict, and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

The two set-up commands are:

    make          # every view of every listed cell, under build/
    make check    # sign-off, calibration, datasheets and tests

The test command is:

    make test

`make views` copies the views from build/views/ into the committed folders
(cdl/, lef/, lib/, verilog/ and doc/datasheets/). CI never runs it, so a
stale committed view fails the rebuilt check. `make CELL=NAME layout cdl`
remakes one cell.

## 3 Folders

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| cells/ | size table, and one folder for each family with its schematic template and layout recipe |
| tcl/ | row template and device procs, CDL, Verilog, Liberty and datasheet writers |
| char/ | characteriser and kit calibration |
| signoff/ | sign-off configuration, locked limits copies, pending list |
| cdl/, lef/, lib/, verilog/ | committed views, each generated |
| doc/ | datasheets, design review findings |
| tests/ | tcltest suites, cases/ and fixtures/ |

## 4 CI

`.ci/run` installs what it needs, rebuilds every cell from source,
characterises, runs `signoff run signoff/opshift_hd.toml` whole, writes the
datasheets, runs the tests through `make test`, prints `signoff/pending`,
and prints the time of each stage.

The stage times below were measured by `.ci/run` on a fresh clone of
commit f78ec0b, with the whole run pinned to two cores (`taskset -c 0,1`)
and an empty HOME. The projection adds the cells, block and benches of the
plan that are not built yet, counted by deck. The characteriser runs one
ngspice process for each cell and corner. The 18 processes of the six
cells built took 204 s on two cores, about half of it for each family. On
one core a three-input cell (the kit's a21oi_1, whose B1 has three side
states and so three arcs) took 31 s against 15 s for nand2_1, so a21oi and
o21ai are counted at twice the cost of nand2.

| Stage | Measured (s) | Projected for the plan (min) | Basis of the projection |
|---|---|---|---|
| install | 0 | 2 | apt-get update and tcl, tcllib, make where missing |
| layouts, CDL, LEF | 2 | 0.1 | 14 cells |
| extraction | 13 | 0.5 | 2.2 s a cell, 14 cells |
| characterisation | 204 | 11.4 | 102 s a two-input family, twice that for a21oi and o21ai, 70 s for nornand2 |
| verilog | 0 | 0.1 | 14 cells |
| routed block | not built | 8 | the plan's budget |
| signoff run opshift_hd | 38 | 6.5 | 14 cells, and the routed block's DRC and LVS (5 min, estimated) |
| signoff run nornand | not built | 9 | the plan's budget for about 130 bench runs |
| calibration, datasheets | 17 | 1.5 | one more process for each kit cell compared |
| tests | 27 | 1.5 | |
| total | 301 | 40.7 | within the 60 min limit |

The characterisation line exceeds the plan's 8 min by 3.4 min, because of
the three-input cells and the drive 4 cells. The total stays within the
limit because the sign-off run measures far below the plan's 20 min.
