.. ----------------------------------------------------------------------------
.. design_review.rst : findings on the opshift_hd plan and their cover
.. ----------------------------------------------------------------------------

=================================
opshift_hd design review findings
=================================

1 Findings of the plan's review
===============================

The findings of the plan's design review are tracked below. Each row gives
the failing case, the severity, the fix (or the reason there is none yet),
and the test, run or pending row that holds it. A pending row is a key of
``signoff/pending``, printed on every CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1 response in the cold
     - nornand2_1, A = 1, B = 0, 5 fF, supply 1.80 V to 0.90 V in 10 ns at
       tt and ss -40 C; an hvt PM4 leaves G near its threshold and Y rises
       after microseconds
     - serious
     - PM4 is pfet_01v8_lvt. The cold response is limited by how low G
       settles at 0.90 V. NM3 is long (0.70/2.00 um, lvt) against a PM4 of
       three 0.50/1.00 um fingers at the foot of the n-well. On the
       extracted netlists t_nand is at most 111 ns (X1) and 99 ns (X2), at
       ss -40 C, against 7.1 ns on the study's schematic with one 1.50 um
       finger. A standard-threshold PM4 of three 0.495/1.00 um fingers was
       tried on the schematic and never switched at tt or ss -40 C. The
       gate redrawn for the row edges (section 5) has NM3 of 0.59/0.70 um
       and PM4 of three 0.42/0.58 um fingers over NM2, and turns NAND in
       at most 63.7 ns (X1) and 39.3 ns (X2), at ss -40 C
     - rows response_N and recovery_N of ``signoff run
       signoff/nornand.toml``, on the extracted netlists in every CI run;
       doc/nornand_study.rst sections 4 and 6 for the schematic study
   * - R2 skewed corners
     - switch and truth rows at sf and fs, where the kit's skewed models move
       V_B out of its window
     - serious
     - binding rows at tt, ss and ff; the same window stands as stretch rows
       at sf and fs (locked in signoff/nornand.limits.toml). On the
       extracted cells the gate never turns NAND at sf, and at fs it is a
       NAND over the whole sweep from 1.80 V down at -40 C, 25 C and 100 C
     - stretch rows skew_* of ``signoff run signoff/nornand.toml``, on the
       extracted netlists in every CI run, and section 7 of each nornand2
       datasheet; doc/nornand_study.rst section 7; pending
       ``plan:case:skewed_switch_voltage``
   * - R3 one figure, two values
     - a mismatch row on a figure printed once for each input state
     - serious
     - the modes bench prints vb_ab_N and vb_ba_N, each with its own window
       and 3-sigma row (locked)
     - rows switch_ab_N, switch_ba_N, spread_ab_N and spread_ba_N of
       ``signoff run signoff/nornand.toml``, on the extracted netlists in
       every CI run; tests/benches.test compares both states with a slow
       supply ramp on a cell whose two states differ by 68 mV; benches/ramp.tcl
       repeats V_B of A = 1, B = 0 at tt 25 C with a 20 us supply ramp on
       the extracted netlist of nornand2_1 (doc/nornand_ramp.txt). On the
       drawn cell the two states give the same switch voltage, so the ramp
       catches a state with no switch (A = B) or a sweep off by a factor of
       2, not A and B exchanged
   * - R4 response measured from the ramp's end
     - recovery at every corner, where Y crosses before a 10 ns ramp ends
     - serious
     - both times run from the start of the ramp, to Y at 0.45 V and 0.90 V
     - benches/response.tcl, run on the extracted netlists by ``signoff run
       signoff/nornand.toml`` in every CI run; tests/benches.test feeds it a
       waveform that crosses before the ramp ends (3.0 ns) and one that
       never crosses (``failed``, never zero)
   * - R5 committed views compared with themselves
     - every CI run, when the build writes into the committed folders
     - serious
     - every step writes under build/views/, ``make views`` copies into cdl/,
       lef/, lib/ and verilog/, and sign-off reads the committed copies
     - the four [[rebuilt]] entries of signoff/opshift_hd.toml, judged by
       ``signoff run signoff/opshift_hd.toml`` in every CI run; CI never runs
       ``make views``
   * - R6 datasheets before their figures
     - a clean checkout writing a datasheet before the sign-off run
     - serious
     - ``make datasheets`` runs after ``signoff run`` in .ci/run, reads the
       sign-off report, and fails on a missing file or figure
     - tests/datasheet.test (committed datasheets against rebuilt ones, and a
       missing report that must fail)
   * - R7 CI time
     - CI on two cores with one ngspice process for each deck
     - serious
     - one ngspice process for each cell and corner; the benches hold both
       cells and sweep the supply inside one run; stage times printed by
       .ci/run
     - the stage table in README.md, measured on two cores
   * - R8 faults with nothing rebuilt
     - a fault patch on a recipe or a size row, with the old GDS and CDL kept
     - serious
     - ``make CELL=NAME layout cdl`` remakes one cell's views, and
       signoff/nornand.toml reads the freshly written CDL; every [[fault]]
       comes with the part that it tests
     - shift_switch_voltage in signoff/nornand.toml (build ``make
       CELL=opshift_hd__nornand2_1 cdl``, caught by spec:switch_ab_1);
       the other faults are pending ``plan:fault:*``
   * - R9 adders mapped to kit cells
     - the platform's adder map file turns full adders into kit cells
     - minor
     - the block leaves the adder map out
     - not built; pending ``plan:block``
   * - R10 resizer swapping required instances
     - repair_design replacing an added or polymorphic instance
     - minor
     - dont_touch on those instances, and a footprint of its own for nornand2
     - not built; pending ``plan:block``
   * - R11 fight current
     - the 20 uA stretch row against one minimum hvt pull-up
     - minor
     - stays a stretch row. The compact sizing keeps PM0 and PM1 at
       0.42/0.24 um so that the NAND mode holds at 0.90 V and responds in
       the cold; the fight current is 34.8 uA to 58.9 uA at the binding
       points
     - stretch rows fight_current_N printed by every CI run;
       doc/nornand_study.rst sections 4 and 6

2 Cases from the second review
==============================

The cases below were found by reading the plan. Each was run in the
shortest simulation that shows it, where one applies.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What was run
     - Outcome
     - Cover
   * - 1 slowest side state only
     - the characteriser on the kit's a21oi_1, extracted by ``signoff
       extract``, at ff_n40C_1v95, at the second slew and load of the kit's
       index, for each sensitising state of A1 and A2 (tests/review.test)
     - holds: with B1 falling, Y rises in 41 ps with A1 = A2 = 0, against
       50 ps and 68 ps with one of them high, so a table of the slowest
       state alone is 39% slow for hold
     - fixed in the characteriser, which writes one timing group with
       ``when`` for each side state where a pin has more than one;
       tests/review.test keeps the case. The a21oi and o21ai cells are not
       built, so pending ``plan:case:side_state_hold``
   * - 2 polymorphic gates swapped for NOR2
     - nothing to simulate, since it is a property of the Liberty files
     - holds for the plan: nornand2 has the pins and function of nor2
     - the Liberty writer marks every cell of a family given ``dont_use 1``
       in cells/sizes.tcl with ``dont_use`` and ``dont_touch``
       (tests/char.test, group-dont-use); the nornand2 family is not built,
       so pending ``plan:case:nornand_dont_use``
   * - 3 characterisation budget
     - one characteriser process for each cell and corner, timed on one
       core for a two-input cell (opshift_hd__nand2_1) and for a three-input
       cell with three side states on B1 (the kit's a21oi_1), and the whole
       of .ci/run on two cores
     - does not hold for this characteriser: a process loads the models
       once and runs every arc, side state and grid point, so the 42
       processes of the plan project to 8.0 min on two cores, at the plan's
       8 min line and short of the 12.1 min that the case computes. A
       three-input cell costs twice a two-input one (31 s against 15 s,
       each a full tt characterisation with one job in a single timed run
       outside CI). The whole of CI projects to 33 min
     - the stage table of README.md, which counts processes by cell kind
       and has a line for the installs

3 Findings of the compact sizing review
=======================================

The findings below concern the width and static current of the
polymorphic gate, the two findings of the review of the compact sizing
(R15 and R16), and two found when its layout was drawn (R17 and R18).
Each row gives the failing case, the fix and the run or test that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Cover
   * - C1 width and static current
     - the first study's sizing of nornand2_1 (NM2 8 um, NM3 8/1 um): an
       estimated 64 sites, 21 times the kit's nor2_1, up to 72 uA of fight
       current and 30 uA of bias current for one gate
     - a second study draws 600 core sizings with NM2 and NM3 in either
       flavour, refines around those that hold the modes rows, and picks
       the narrowest that holds every binding row with two of its own
       mismatch sigmas. The accepted sizing has an estimated 22 sites, 34.8
       uA to 58.9 uA of fight current and 1.5 uA to 7.1 uA of bias current.
       Its fight current at ss -40 C is 0.7 uA above the first sizing's
     - ``make study`` (doc/nornand_study.rst sections 2 and 6); the
       schematic rows of signoff/nornand.toml in every CI run; pending
       ``plan:study:fight_below_first_sizing`` for the point at ss -40 C
   * - R15 finger model blind to lvt
     - the probe sizing on the kit's strip positions, where an lvt NMOS
       finger below an hvt pull-up must keep its LVTN 0.38 um from HVTP
     - tcl/fingers.tcl holds lvt fingers below the pull-ups to 0.45 um,
       places lvt gates on their own contact spacing (0.055 um, licon.11),
       and takes the narrower of a floorplan with NM2 and NM3 in a column
       apart below PM4 and one that packs every run along its strip
     - tests/fingers.test (the strip limits, the lvt pitch, both
       floorplans, nand2_1 and nand2_4 against their drawn widths, and the
       drawn test strip of benches/strip.tcl, clean in Magic's DRC at the
       model's width, with a 0.52 um lvt finger that Magic must flag);
       doc/nornand_study.rst section 3. The drawn nornand2 is 19 sites
       (X1) and 20 sites (X2), before the row-edge repair of section 5
       made it 23 and 24, against the model's 22 and 23: the model
       split NM3 into two 0.35 um fingers, under the 0.42 um least width of
       nfet_01v8_lvt, where the layout draws one 0.70 um finger, and it
       cannot see the drawn NM2 of five 0.50 um fingers
   * - R16 mismatch margin set for other devices
     - the probe sizing with NM2 and NM3 in nfet_01v8_lvt, whose switch
       voltage spreads more than the fixed 30 mV margin assumed
     - each short-listed candidate gets a 40-copy mismatch run of its own
       and is accepted only with two of its sigmas of margin. The probe
       lead measured 45 mV of sigma, not 21 mV, and is not accepted. The
       accepted sizing measured 41 mV over 40 copies and 35 mV to 37 mV
       over 300 seeds at each point of ``make spread``, where every sample
       kept both modes. Its mean -+ 3 sigma leaves the window by up to 33
       mV at ff -40 C and 25 mV at ss 100 C, outside tt, where the spread
       rows are held
     - doc/nornand_study.rst sections 4 and 8; ``make spread``
       (doc/nornand_spread.rst, 300 samples at tt, ss and ff and at the
       points of the highest and lowest switch voltage); tests/study.test
       (accepted-margin, shortfall-hand, attempt-order)
   * - R17 lvt implants at the row edges
     - two nornand2 cells in adjacent rows at some site offsets, where the
       HVTP gap over the lvt column at the top edge meets the other cell's
       HVTP sides closer than 0.38 um (hvtp.1, hvtp.2)
     - PM4 sits at the foot of the n-well, so that its LVTN keeps 0.38 um
       from the HVTP of any cell in the next row, and the LVTN of NM2 and
       NM3 reaches the bottom edge with its sides on the site grid. Kit
       cells next to it in every direction are clean. Closing the HVTP gap
       at the top edge needs a full-width HVTP band there, which leaves no
       room for a PM4 finger of the least width (0.42 um) under the 1.305
       um n-well edge
     - closed by the redrawn gate of section 5, whose abutment items of
       ``signoff run signoff/opshift_hd.toml`` pass with nornand2 beside,
       above and below itself and the kit's cells
   * - R18 drawn fingers move the switch voltage
     - the study's NM2 of one 1.80 um lvt finger redrawn as four 0.45 um
       fingers, which the row template allows below the G pad: V_B rose by
       up to 88 mV, to 1.539 V at ss 100 C, on the schematic and after
       extraction alike
     - NM2 is five 0.50 um fingers (2.50 um) and PM4 three 0.50 um
       fingers; the size rows give the drawn fingers, so the schematic and
       the layout simulate the same devices. V_B is 1.291 V to 1.451 V and
       its mean +- 3 sigma 1.26 V to 1.47 V at tt after extraction. The
       redrawn gate of section 5 keeps that rule with NM2 in ten fingers
     - rows switch_*_N and spread_*_N of ``signoff run
       signoff/nornand.toml`` in every CI run

4 Findings on the kit comparison
================================

The findings below concern the comparison of every plain cell with its
sky130_fd_sc_hd counterpart in doc/comparison.rst, written by ``make
compare`` (char/compare.tcl). Each row gives the failing case, the fix and
the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Cover
   * - R12 kit comparison at full tables
     - the twelve kit counterparts characterised at 7 x 7 over three
       corners, which adds decks that the comparison never reads and
       brings CI near its limit
     - the kit cells are simulated only at the comparison point of each
       corner (two loads round it, interpolated to four times the input
       capacitance that the same run measures) and at the 3 x 3
       calibration subset at tt, one ngspice process for each kit cell and
       corner
     - the kit comparison stage of ``.ci/run``, and the README stage table
       measured on two cores
   * - R13 calibration against states the kit does not name
     - sky130_fd_sc_hd__a21oi_1, pin B1, at tt: the kit has one timing
       group with no ``when``, where the characteriser has one group for
       each side state
     - a kit group without ``when`` is compared with each of our side
       states and the range is reported, and the median error is formed
       from single-state arcs only
     - section 5 of doc/comparison.rst; tests/compare.test (the calibration
       against states the kit does not name, the single-state median)
   * - R14 energy ratios set by the window and the sign
     - nornand2_1 against nor2_1 at tt, where the fight current after an
       edge grows with the integration window and the kit's falling-output
       internal energy is negative
     - the comparison uses the energy of a full output cycle into the
       comparison load, with each state's static current times its time
       taken out, and lists the fight and bias currents apart
     - tests/compare.test, which repeats one cycle energy of the kit's
       nand2_1 and one of nornand2_1 with a plain transient that integrates
       the supply current (within 1%, against 332 fJ with the static
       current left in)

5 Findings of the row-edge and cold-floor repair
================================================

The findings below concern the polymorphic gate after the row-edge rule
of architecture section 2 and the rows of its section 4.5 (nand_floor,
mode_yield_cold, spread_hot and spread_cold) were added to the
specification. Each row gives the failing case, the fix and the run or
test that covers it. The figures of the repaired gate come from the run of
``signoff run signoff/nornand.toml`` on the extracted netlists of the tree
that committed it, 100 mismatch samples a point with signoff's own seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Cover
   * - R17 lvt implants at the row edges
     - two nornand2 cells in adjacent rows (section 3)
     - the gate is redrawn (cells/nornand2/nornand2.tcl): a full-width HVTP
       band from y = 2.34 um to the top edge, LVTN from y = 0.19 um to 1.96
       um and from x = 0.38 um, HVTP over the hvt inputs and the buffer up
       to the right edge, so that the hole over the lvt devices reaches the
       left edge only. NM3 stands at the left, NM2's ten fingers low in the
       cell with their gates from y = 0.37 um, and PM4 in three fingers
       over NM2 under an n-well lowered to y = 1.175 um, with only lvt NMOS
       below it
     - the abutment item of ``signoff run signoff/opshift_hd.toml`` in
       every CI run, where each cell meets itself above and below and 500
       sampled side-by-side junctions. A scratch run of the kit's KLayout
       deck (sky130A_mr.drc), not in the repository, over nornand2_1 and
       _2 beside each other and themselves in all four flips and above and
       below each other at every site offset found no violation; the same
       run over the first release's drawing found 96 (hvtp.1, hvtp.2,
       lvtn.1a and lvtn.2). The routed block places the two nornand2 cells freely
   * - R19 LVTN against a kit neighbour's HVTP
     - an LVTN region 0.19 um from a side edge, next to a kit cell whose
       HVTP covers its side edge from y = 1.25 um (lvtn.9)
     - the LVTN keeps 0.38 um from the left edge and ends 0.38 um short of
       the HVTP of the input column, which reaches the right edge
     - drc and abutment items of ``signoff run signoff/opshift_hd.toml``
   * - R21 and the NAND floor in the cold
     - 300 mismatch samples of the extracted nornand2_1 of the first
       release: at ff -40 C 15 samples turned NAND below V_B and back to
       NOR above 0.80 V (architecture section 4.5)
     - the modes bench sweeps the supply down to 0.70 V, and
       benches/modes.tcl prints nand_floor_N, the lowest supply down to
       which every NAND vector holds at every 2 mV step below V_B (the
       step where a switch is first seen is left out, since Y is still
       inside its transition there), 0.70 V when none fails. The pull-ups
       PM0 and PM1 are 0.42/0.18 um, shorter than the first release's
       0.24 um, so that the hvt pull-ups still win at low supply in the
       cold. The floor is 0.70 V at all nine binding points, and all 100
       samples keep both modes at ss -40 C and at ff -40 C
     - rows nand_floor_N and mode_yield_cold_N of ``signoff run
       signoff/nornand.toml``; tests/benches.test (floor-back,
       floor-switch-step, floor-soft, floor-072, floor-080, floor-0798,
       floor-never, floor-highest, floor-equal-inputs, floor-short,
       floor-no-output, and floor-by-hand, which holds the post-processing
       to one floor read from the raw rows of a sweep of the first
       release's cell)
   * - Spread at the hot and cold ends
     - the first release's gate: mean +- 3 sigma of V_B 1.352 V to 1.538 V
       at ss 100 C and 1.181 V to 1.380 V at ff -40 C over 300 samples,
       with a sigma of 31 mV to 33 mV, most of it from NM2 and the next
       largest part from PM4 in scratch runs on the schematic
     - NM2 is ten lvt fingers of 0.42/0.15 um (4.2 um, against five of
       0.50 um), NM3 one lvt finger of 0.59/0.70 um and PM4 three lvt
       fingers of 0.42/0.58 um. The sigma of V_B is 22 mV to 27 mV, and at
       ss V_B falls with temperature (1.471 V at -40 C, 1.417 V at 100 C),
       where the first release's rose. Over 100 samples
       the mean +- 3 sigma is 1.330 V to 1.490 V at ss 100 C and 1.257 V to
       1.401 V at ff -40 C
     - rows spread_ab_hot_N, spread_ba_hot_N, spread_ab_cold_N and
       spread_ba_cold_N; ``make spread`` (doc/nornand_spread.rst), whose
       300 samples on the schematic give 1.333 V to 1.499 V at ss 100 C
       and 1.264 V to 1.411 V at ff -40 C, with every sample keeping both
       modes at all seven of its points
   * - Spread at ss in the cold, against the cold response
     - ``make spread`` at ss 25 C and ss -40 C, where the specification
       has no spread row: mean + 3 sigma of V_B reaches 1.522 V and 1.553
       V over 300 schematic samples, above the window's 1.50 V. Every
       sample keeps its NOR vectors at 1.62 V
     - none yet. The nominal V_B at ss -40 C (1.471 V) is held up for the
       cold response (below), and with a sigma of 26 mV the spread there
       fits the window only with a nominal V_B of 1.42 V or less, while
       the sizing with a V_B of 1.451 V there already took 490.8 ns to
       turn NAND
     - pending ``study:spread_ss_cold``, closed by the repair of section 7
   * - Cold response against the hot spread
     - the same gate with PM4 in two fingers: V_B is 1.451 V at ss -40 C
       and the gate turns NAND 490.8 ns (X1) and 461.9 ns (X2) after the
       start of the supply ramp there, against 200 ns. G falls only as
       fast as PM4 and the coupling of G to the falling rail allow, and
       the schematic runs of the search found the response fast only
       where V_B at ss -40 C is about 1.465 V or higher
     - PM4 in three fingers raises V_B by 20 mV to 56 mV over the binding
       points and turns the gate NAND in 63.7 ns (X1) and 39.3 ns (X2) at
       ss -40 C, but leaves 10 mV between the spread at ss 100 C and 1.50
       V, against 48 mV with two fingers. G runs on met1 under the VPWR
       rail, a coupling that sped the response in the schematic runs
     - rows response_N of ``signoff run signoff/nornand.toml``
   * - Schematic mismatch of drawn fingers
     - ``make spread`` on the committed size rows with every schematic
       template giving a device of N fingers as one instance with m = N:
       the kit's mismatch model then draws one sample for all N fingers,
       and the schematic sigma of V_B came out at 57 mV to 64 mV, against
       22 mV to 27 mV over 100 samples of the extracted netlist, where each
       finger is its own device
     - every template passes the fingers to the kit's ``mult`` parameter
       beside ``m``, which scales the model's mismatch to them. LVS passes
       as before, and the nominal figures are unchanged (V_B 1.379 V and
       59.645 uA of fight current at tt 25 C either way). A 100-sample
       schematic run at tt then gave a sigma of 24 mV to 28 mV. The
       schematic figures of the first release in R16 came from the
       netlists written the old way
     - ``make spread`` (doc/nornand_spread.rst); lvs items of both
       ``signoff run`` configurations
   * - Width and static current of the repair
     - the row-edge rule keeps the LVTN 0.38 um from the left edge and
       from the HVTP over the inputs, and the narrower spread needs twice
       NM2's fingers
     - the gate is 23 sites (X1) and 24 sites (X2), four more than the
       first release. The fight current at the nine binding points is 43.7
       uA to 81.2 uA and the bias current 2.9 uA to 14.8 uA, against 34.8
       uA to 59.3 uA and 1.5 uA to 7.3 uA for the first release's gate,
       from the shorter pull-ups and the stronger PM4
     - stretch rows fight_current_N and bias_current_N; pending
       ``plan:stretch:fight_current``, ``plan:stretch:bias_current`` and
       ``plan:study:fight_below_first_sizing``

The sizing of the repair was searched on the schematic with scratch
drivers that call the procedures of benches/study.tcl, which are not in
the repository: about 1,500 core sizings, with each finger as its own
device with its diffusion areas and, in the later rounds, the wire
capacitance of the drawn G and Z nodes, screened at the nine binding
points on the rows old and new, with 40-copy mismatch runs at four points
for the short list. Candidates from the short list were then drawn at
their least width and extracted. With PM4 in two fingers every binding
row held but the response at ss -40 C (above), and the committed sizing,
with three, holds every binding row after extraction.

6 Findings on the CI budget
===========================

The findings below concern the time of CI, findings R22 and R23 of the
plan's design review. Each row gives the failing case, the fix and the run
that covers it. The runs are ``.ci/run`` and ``signoff run
signoff/nornand.toml`` on fresh clones, pinned to two cores with an empty
HOME, on the project's machine; README.md section 8 gives the breakdown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Cover
   * - R22 mismatch points miscounted in the budget
     - the polymorphic gate's rows need 100-sample runs at ss -40 C, ss
       100 C and ff -40 C besides tt, 415 runs of the modes bench in all.
       On the tree of aa013e0, ``signoff run signoff/nornand.toml`` took
       1,758 s on two cores: a modes run took 8.0 s, as each of its 4 x
       551 DC points needed about 16 Newton iterations under the
       sign-off's HSPICE-compatible mode
     - the modes bench rides a 1 mV/ms supply ramp read at every 2 mV, at
       1.57 s a run; on the 15 nominal points and the 100 tt samples the
       switch voltages moved by 0.26 mV at most against the DC sweep and
       every other figure agreed to its printed digits. The response bench
       holds each level for 500 ns in place of 2 us. The stage took 360 s
       in the two-core run of c2e6d38. The latch's three points are not
       built (``plan:bench:sdlxtn``)
     - the stage times of README.md section 8; tests/benches.test
       (deck-modes-sweeps, modes-post-ramp, modes-post-supply-turns)
   * - R23 a machine factor taken too low
     - the README's stage table scaled the two-core run by 1.7
     - the table doubles each stage. The two-core runs of c2e6d38 and
       63e83ad took 1,322 s and 1,460 s (49 minutes at twice as slow for
       the second, whose untouched stages ran 1.25 to 1.29 times slower),
       inside the 60 minute limit and over the second release's 15
       minutes: the
       characterisation alone took 538 s after its model loads were cut
       (about 350 s of one core), since its 14,952 transients of about
       449 points are set by the 7 x 7 tables and the 400-step floor that
       the internal-power entries need to stay within 1%
     - pending ``plan:ci:two_core_budget``; tests/liberty.test
       (first-release-tables) for the unchanged Liberty tables

7 Findings of the cold-response repair
======================================

The findings below concern the polymorphic gate after the rows of
architecture section 4.6 (response_ba_N, response_cold_N,
response_ba_cold_N, spread_ab_ss_cold_N and spread_ba_ss_cold_N) were
locked, and findings R27 and R29 of the plan's review. Each row gives the
failing case, the fix and the run or test that covers it. The failing
cases of the previous gate come from ``signoff run signoff/nornand.toml``
on the extracted netlists of 89e8326 with the new rows copied in; the
figures of the repaired gate from the same command on the tree of 26ed115
(the modes figures are the same as in the run on fbbf05a), 100 mismatch
samples a point with signoff's own seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Cover
   * - R27 one input state timed
     - the previous gate at ss -40 C: 47 of 100 samples of X1 took over
       200 ns to turn NAND with A = 1, B = 0 (24 had not switched 510 ns
       after the ramp began) and 48 with A = 0, B = 1 (23 had not); 51 and
       48 of X2. At the nine nominal points both states met 200 ns, the
       slowest 60.9 ns (X1) and 37.0 ns (X2) at ss -40 C
     - the response bench holds a second copy of each cell with its inputs
       swapped and prints t_nand_ba_N from the same run; the gate is
       repaired (below)
     - rows response_ba_N and response_ba_cold_N; tests/benches.test
       (response-ab-slower, response-never-ba, response-missing-swapped,
       sim-t-nand-ba against an ngspice measure, sim-t-nand-ba-hand against
       the crossing read by hand from the rows of the raw waveform, and
       sim-t-nand-states)
   * - Cold response of every sample
     - the same run: G falls after a fast drop only as fast as PM4 and the
       wire coupling to the rail allow, and at ss -40 C PM4 is slow
     - CG, an nfet_01v8_lvt MOS capacitor of two fingers of 1.36/2.50 um
       with its gate on VPWR and its source and drain on G, drawn in a
       notch of the n-well beside NM3, takes G down with the supply. In the
       nominal extracted X1 at ss -40 C G falls from 0.958 V to 0.369 V
       over the 10 ns drop and creeps back to 0.448 V 2 us later, while
       NM2 lets the pull-up win at 0.90 V for any G below 0.517 V (G held
       by a source, A = 1, B = 0; scratch runs of the extracted netlist).
       Over 100 samples at ss -40 C every sample turned NAND within 6.8 ns
       in both states (the slowest 6.74 ns, X1 with A = 1, B = 0)
     - rows response_cold_N and response_ba_cold_N
   * - Fingers as one instance in the schematic
     - the previous sizing with CG (NM2 in fourteen fingers, PM4 in three):
       every row held on a schematic giving each device as one instance
       with m = mult = N, but 2 of the 100 sign-off samples of X2 at ss
       -40 C lost the NAND mode at 0.806 V and 0.854 V (mode_yield_cold_2
       0.98), and 11 of 400 timed states of 200 scratch samples of the
       extracted X1 took 20 ns to 172 ns, against none over 7 ns on the
       schematic with the same seeds. In the extracted netlist each finger
       is a device with a mismatch of its own; at low supply the fingers
       run near threshold, where the sum of their currents is not the
       current of one device with the averaged threshold, and the extracted
       V_B at ss -40 C was 8 mV lower on average over 200 samples
     - NM2 in sixteen fingers and PM4 in four, and CG 2.50 um long in place
       of 1.50 um. Scratch mismatch runs on a schematic with every finger
       as its own instance gave the NAND floor at ss -40 C a mean of 0.637
       V and a sigma of 33 mV over 200 samples, the highest 0.734 V,
       against 0.635 V, 38 mV and 0.838 V for the previous sizing. On the
       extracted X1 a CG of 2.00 um alone left none of the 400 timed states
       over 9.1 ns, with the same seeds as the 11 above. The drawn sizing
       with NM2 in sixteen, PM4 in four and CG of 2.00 um kept both modes in
       all of 200 scratch samples of each drive at ss -40 C (highest floor
       0.722 V for X1 and 0.760 V for X2), but 3 of its 800 timed states
       still took 64 ns to 159 ns; a CG of 2.50 um, set in the extracted
       text with the same seeds, brought the two slow ones of X1 to 37 ns
       and 7.3 ns, and one of 3.00 um to 7.0 ns and 6.4 ns
     - rows mode_yield_cold_N and response_cold_N; ``make spread``, which
       now runs the extracted cells (doc/nornand_spread.rst)
   * - Spread at ss in the cold
     - the previous gate: mean + 3 sigma of V_B at ss -40 C 1.543 V (X1,
       A = 1, B = 0) to 1.545 V (X2, A = 0, B = 1) over 100 extracted
       samples, above the window's 1.50 V, with a nominal V_B of 1.471 V
       held up there for the cold response
     - with CG the response no longer needs a high V_B, and V_B is 1.315 V
       to 1.391 V at the nine binding points (1.377 V at ss -40 C). Over 100
       samples at ss -40 C the mean +- 3 sigma is 1.300 V to 1.444 V
       (X1) and 1.296 V to 1.446 V (X2)
     - rows spread_ab_ss_cold_N and spread_ba_ss_cold_N; ``make spread``
       (doc/nornand_spread.rst), whose 300 samples of the extracted cells
       of 376472b give 1.290 V to 1.447 V at ss -40 C and 1.298 V to
       1.439 V at ss 25 C, every sample keeping both modes at all six of
       its points (the highest NAND floor 0.788 V, X2 at ss -40 C) and
       none of the 1,200 timed states at ss -40 C slower than 6.9 ns. The
       pending row ``study:spread_ss_cold`` is closed
   * - Width and currents of the repair
     - CG takes the height of the lvt column beside NM3, and the sixteen
       fingers of NM2 set the length of the column under PM4
     - the gate is 43 sites (X1) and 44 sites (X2), 20 more than the row-edge
       repair. The fight current at the nine binding points is 52.7 uA to
       113.3 uA and the bias current 3.1 uA to 16.0 uA, against 43.7 uA to
       81.2 uA and 2.9 uA to 14.8 uA before
     - stretch rows fight_current_N and bias_current_N; pending
       ``plan:stretch:fight_current``, ``plan:stretch:bias_current`` and
       ``plan:study:fight_below_first_sizing``
   * - R29 a bench left out of the budget
     - the 100 response runs at ss -40 C share nothing with the modes runs,
       and the swapped copies lengthen each run
     - both states share one deck and one model load a sample. The first
       two-core run with the new rows (fbbf05a) took 2,127 s in all, over
       the 30 minutes that architecture section 10 allows, with 851 s in
       ``signoff run signoff/nornand.toml`` (a response run 7.4 s). The
       response bench now takes steps of 0.25 ns only over the 20 ns after
       each ramp start (2.9 s a run) and the modes vectors without a fight
       steps of up to 10 ms; over a whole sign-off run every modes figure
       was unchanged and no response figure moved by more than 0.09 ns.
       In the slowest of the 300 samples of ``make spread`` the swapped
       copy of X1 took 10.43 ns, against 14.72 ns on the old steps and
       9.21 ns on steps of 0.05 ns throughout. The two-core run of
       26ed115 took 1,566 s, 500 s of it in the nornand stage
     - the stage table of README.md section 8; tests/benches.test
       (deck-response-grid, deck-modes-sweeps)

The sizing of this repair was searched with scratch drivers, not in the
repository, over the sizings of the row-edge repair: first on the
schematic at the nine binding points with linear mismatch estimates, then
with 200-sample mismatch runs at ss -40 C on schematics that give every
finger as its own instance, and last on the extracted netlists of drawn
candidates, some with a device's length or a finger added in the
extracted text to compare with the same seeds. Other leads were tried and
left: pfet capacitors from G to VPWR coupled less than the nfet_01v8_lvt
one for their area; PM4 in an n-well of its own with its body on G
(nwell.2a keeps the wells 1.27 um apart) did no better at 3.5 sigma; a
weak PM4 kept the bias current near 2 uA but let V_B fall by about 150 mV
from -40 C to 100 C; and pull-ups in pfet_01v8_hvt longer than 0.15 um
lost most of their current at 0.90 V at ss -40 C.

8 Findings of the glitch study
==============================

The findings below concern supply drops faster than the 10 ns ramp of the
response rows and levels down to the NAND floor, findings R25, R26 and R28
of the plan's review. Each row gives the failing case, the fix and the run
or test that covers it. The figures come from ``make glitch`` on the
tree of 376472b (doc/nornand_glitch.rst), on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Cover
   * - R25 drops faster than 10 ns
     - the gate before the cold-response repair took 411 ns (X1) and 381
       ns (X2) to cross half swing after a 2 ns drop to 0.90 V at ss
       -40 C. The repaired gate, timed to 90% of its rail after a 1 ns drop
       to 0.90 V, takes 338.4 ns (X1) and 262.6 ns (X2) at ss -40 C, against
       186.2 ns for the kit's inv_1 at the same supply, and up to 765.9 ns
       over 300 samples, while a 10 ns drop takes 5.5 ns
     - the glitch bench (benches/glitch.sp) drops the supply in 1 ns,
       10 ns, 100 ns and 1 us and holds it for 2 us, with both states of
       both drives and the kit's inv_1 and dlxtn_1 in the same run. The
       study proposes a glitch row as a multiple of the kit inverter's own
       time (doc/nornand_glitch.rst, section 7), and names the changes that
       shorten the fast-drop response (section 6)
     - ``make glitch``; pending ``plan:row:glitch`` until the row is
       locked; tests/benches.test (glitch-*, deck-glitch-times, and
       sim-glitch-* against ngspice measures and a reading of the raw
       waveform) and tests/glitch.test
   * - R26 response only at 0.90 V
     - after a 1 ns drop to 0.80 V at ss -40 C the nominal X1 is not in
       the band at the end of the 2 us hold and X2 takes 1,932 ns. The
       kit's inv_1 takes 1,298 ns there, and neither path of its dlxtn_1
       settles within the hold in any of 300 samples
     - the study's drops go to 0.80 V as well, and the proposed row is a
       multiple of the kit's delay at the held supply. At ss -40 C and
       0.80 V the kit itself does not answer within the hold, so the
       proposal leaves that point out of the row and keeps it a study case
     - as R25
   * - R28 half swing against the latch's full levels
     - the response rows time Y to half swing, while the latch needs full
       levels; the glitch runs show how far apart the two are in the cold:
       after a 1 ns drop to 0.90 V at ss -40 C, X of X1 is in the band after
       187.9 ns and Y after 338.4 ns
     - the glitch bench times every case to within 10% of the rail
       (t_rail_N, t_rail_ba_N) and X to the same band (t_x_N). The
       half-swing rows of the gate stay as locked, and the latch's destroy
       row keeps its full-level condition
     - the glitch bench; the latch's destroy and destroy_yield rows, pending
       as ``plan:bench:sdlxtn``

9 Findings of the latch study
=============================

The findings below concern the self-destroying latch of architecture
section 12, finding R24 of the plan's review and the study's own. The
figures come from ``signoff run signoff/sdlatch.toml`` and ``make
sdlatch_study`` on the schematic (doc/sdlatch_study.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Cover
   * - R24 a latch that keeps its value, and a yield that its gates cannot
       give
     - a storage pair of polymorphic gates would hold its value below V_B,
       and three gates each at the gate's own 0.99 leave the latch near
       0.97
     - the storage pair is two plain NOR gates, and the latch's rows judge
       the latch itself: destroy_yield at tt 25 C, ss -40 C and ff -40 C
       over 100 samples in CI, and 300 samples a point in the study. The
       study's gates were copies of opshift_hd__nornand2_1, which kept
       both modes in every one of 300 extracted samples at tt 25 C,
       ss -40 C and ff -40 C (doc/nornand_spread.rst)
     - rows destroy_yield_*; pending ``plan:study:sdlxtn_review`` for
       the 3,000-sample run
   * - Transparent while the supply falls
     - during the 10 ns ramp the always-off stage turns NAND before the
       gating gates, and an opaque latch follows D until they turn too. In
       the simulation of tests/sdlatch.test (schematic, tt 25 C) the
       latch holding 0 has its node QN above half the supply from 4.2 ns
       to 5.9 ns after the ramp's start, from 1.42 V down, before both
       nodes fall to 0. A supply held between the always-off stage's V_B
       and the gating gates' would leave an opaque latch transparent
       rather than destroyed
     - none needed for the destroy rows; the study reports it
     - tests/sdlatch.test (sim-destroy-time), doc/sdlatch_study.rst
   * - Static current of three ratioed gates
     - with GATE_N high the always-off gate and one of the gating gates
       each hold a NOR fight, so the study's latch drew 108.5 uA to
       242.5 uA at 1.80 V over the binding points, and the drawn one of
       cd4d008 draws 84.3 uA to 176.7 uA, against the 2 uA stretch row; the
       kit's Liberty gives dlxtn_1 0.0081 nW of leakage at tt, 25 C and
       1.80 V, about 4.5 pA
     - none yet; a gate whose NOR mode holds no fight is outside this
       architecture
     - stretch rows leakage_static_0 and _1; pending
       ``plan:stretch:sdlxtn_leakage``
   * - One generator for three gates
     - with the gating gates taking G from the always-off gate's NM3, CG and
       PM4, 86 of 300 samples at ss -40 C were destroyed within 200 ns,
       and two of the nine nominal points missed
     - each polymorphic gate keeps its own generator (the accepted
       separate candidate), at 13 sites of the finger model and 32 uA more
     - ``make sdlatch_study`` (doc/sdlatch_study.rst, section 4)

10 Findings of the latch layout
===============================

The findings below concern the drawn latch opshift_hd__sdlxtn_1. The
figures come from ``signoff run signoff/sdlatch.toml`` on the extracted
layout and from single ngspice runs of its destroy decks with the
extracted netlist edited as each row says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Failing case
     - Fix
     - Cover
   * - R30 wiring between the gates slows the destruction in the cold
     - with the gates drawn side by side (909a465), 51 of 100 extracted
       samples at ss -40 C were destroyed within 200 ns, against 100 of
       100 on the schematic, and the nominal latch took 141.8 ns against
       4.9 ns. On the schematic the always-off gate, IG and the set and
       reset gates all switch during the 10 ns ramp. After extraction
       GI, S and R (2 fF to 5 fF of wiring each, over runs of up to 35 um
       between the 20 um gates) and the Z strips (2.2 fF each) hold the
       chain back until the supply is near 0.90 V, where the hvt stages
       crawl: the set gate's output inverter sees its input fall at
       0.98 V and takes 80 ns more to lift S. With every wiring
       capacitance taken out of the extracted netlist, the nominal latch
       and two failing samples were destroyed within 43 ns
     - the reset gate is drawn mirrored so that both gating gates face
       the storage pair (S down from 2.1 fF to 0.6 fF of wiring), and IG
       is 1.00/0.65 um in place of 0.42/0.42 um. The gates' NM3 and CG
       are nfet_01v8 and their pull-ups 0.42 um wide (R34), so that they
       switch during the ramp. ``signoff run signoff/sdlatch.toml`` on
       cd4d008 destroyed 100 of 100 samples at ss -40 C, the slowest in
       6.8 ns
     - row destroy_yield_ss_cold
   * - R31 a cell wider than the row's tap spacing
     - the latch is 148 sites (68.08 um) wide. Between taps at its ends
       only, its middle lies about 34 um from the nearest tap, over the
       15 um of the latch-up rules, and tapcell leaves 27.5 um between
       the taps of a row, so the placer cannot fit it in a row at all
     - the cell carries four taps of its own, no more than 20 um apart,
       and has no VPB or VNB pin, as the kit's tapvpwrvgnd_1. In the block
       block/place_latch.tcl fixes the latch in a row before tapcell,
       which then leaves its span free
     - drc of both sign-offs; the routed check of ``signoff run
       signoff/opshift_hd.toml``
   * - R32 a router via beside a via of the cell
     - with D carried to the reset gate on met2, the router reached the D
       pin on that met2 and put its via closer than 0.17 um (via.2) to
       the cell's own via1 cut, which the LEF does not show
     - D runs on li1 and met1 only, from its pin to the reset gate
     - the routed check of ``signoff run signoff/opshift_hd.toml``
   * - R33 a latch run costs twice the schematic's
     - a destroy run of the extracted latch of 909a465 took 3.7 s of one
       core and a store run 4.4 s, against 1.8 s each on the schematic, as the
       extracted netlist has 107 devices a latch where the schematic has
       50 instances with fingers as m. The 472 runs of the latch's
       sign-off on cd4d008 take about 3,400 s of one core, 1,440 s of
       it the 18 runs of the drop bench, which hold the supply for 2 us
       on steps of at most 0.2 ns
     - none; the runs of the rows are the specification's. With the
       latch's characterisation, the two-core run of 18947a4 took 2,336 s,
       536 s over the 30 minutes (README.md section 8)
     - pending ``plan:ci:two_core_budget``
   * - R34 a fast drop to 0.70 V in the cold
     - at ss -40 C, opaque latches kept their values: G rested at 0.23 V,
       where the lvt NM2 outweighed the hvt pull-up
     - NM3 and CG nfet_01v8, pull-ups 0.42 um
     - rows drop_080, drop_070
