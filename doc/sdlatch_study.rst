.. ----------------------------------------------------------------------------
.. sdlatch_study.rst : sizing study of the self-destroying latch
.. ----------------------------------------------------------------------------

==========================================
Self-destroying latch: circuit and sizing
==========================================

1 Circuit
=========

opshift_hd__sdlxtn_1 is a D latch, transparent while GATE_N is low, that
destroys its value when the supply falls below V_B. Its schematic
(cells/sdlxtn/sdlxtn.spice) holds the parts below, each polymorphic gate
a copy of the devices of opshift_hd__nornand2_1.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Part
     - Devices
     - Above V_B
     - Below V_B
   * - AO, IG
     - polymorphic gate with B tied low, then an inverter
     - GI = GATE_N
     - GI = 0
   * - ID
     - inverter
     - DB = !D
     - DB = !D
   * - GS
     - polymorphic gate of DB and GI
     - S = NOR(DB, GI)
     - S = NAND(DB, GI) = 1 while GI = 0
   * - GR
     - polymorphic gate of D and GI
     - R = NOR(D, GI)
     - R = NAND(D, GI) = 1 while GI = 0
   * - SQ, SB
     - cross-coupled plain NOR gates
     - QN = NOR(R, QBN), QBN = NOR(S, QN)
     - QN = QBN = 0
   * - IQ
     - inverter
     - Q = !QBN
     - Q = 1

Above V_B the cell is an ordinary latch: while GATE_N is low S follows D
and R its complement, and while GATE_N is high both are 0 and the NOR
pair holds. Below V_B the always-off stage forces GI to 0 whatever
GATE_N does, the gating gates turn NAND and assert S and R together, and
both storage nodes fall to 0, a state that holds no value. The storage
pair is plain NOR, as finding R24 requires, so that it never turns NAND
itself.

The always-off gate and one of the gating gates hold a ratioed NOR fight
while GATE_N is high, and one gating gate while GATE_N is low, so the
latch draws two to three times the fight current of nornand2_1.

2 Benches
=========

The store bench (benches/sdlatch_store.sp) loads 0 into one latch and 1
into another while GATE_N is low, closes them at 10 ns and holds them
from 30 ns to 1.03 us while D toggles every 50 ns, at the supply of the
row (1.80 V or 1.62 V). A latch is an error when Q or either storage node
leaves the band within 10% of its value's rail at any row of the hold, or
when it did not load. The bench also prints the least distance of those
nodes from the band's edge (store_margin) and the highest level of X of
the always-off gate (ao_x_high), the ratioed low level that keeps the
latch opaque.

The destroy bench (benches/sdlatch_destroy.sp) holds four latches: 0 and
1 stored with GATE_N frozen high, where D toggles after they close, and 0
and 1 with GATE_N frozen low. The supply falls from 1.80 V to 0.90 V in
10 ns from 30 ns. A latch is destroyed from the time both storage nodes
enter the band within 10% of ground and stay there to the end of the run
at 250 ns; t_destroy is the greatest of the four times from the ramp's
start, and a latch not destroyed within 200 ns, or not holding its value
just before the ramp, is a miss. The static currents are read at 1.80 V
just before the ramp.

The glitch bench of the latch (benches/sdlatch_glitch.sp) repeats the
drops of doc/nornand_glitch.rst (1 ns to 1 us to 0.90 V and 0.80 V, held
for 2 us) on the same four latches, beside the kit's dlxtn_1 whose D
rises once the supply has settled.

tests/sdlatch.test holds the post-processing to case files (each latch
slower in turn, the edges of the 200 ns limit and of the band, a latch
never destroyed, one that leaves the band again, one that did not hold
its value, garbled numbers, missing columns and short runs), and runs
both benches on the schematic at tt 25 C: t_destroy against ngspice
measures of the same run, the static currents against measures, and the
same runs read with the stored values swapped, which must give a miss or
an error for every latch.

3 Candidates
============

The study starts from the repaired nornand2_1 sizing, copied into each
of the three polymorphic gates, and weighs the two choices that
architecture section 12 leaves open and the buffer change that
doc/nornand_glitch.rst names for fast drops.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Candidate
     - Netlist
   * - separate
     - the size row as written: each polymorphic gate has its own NM3, CG
       and PM4
   * - shared
     - the gating gates drop their NM3, CG and PM4, and their NM2 take G
       from the always-off gate's generator
   * - separate_svt
     - separate, with the buffer pull-ups MP5 and MP6 of the three gates
       in pfet_01v8
   * - shared_svt
     - shared, with the same buffer pull-ups

The paper's own clock buffer as the always-off stage was not built as a
candidate: the stage here reuses the gate whose modes the sign-off runs
already hold.

Each candidate was run on its schematic with ``signoff sim --schematic``
at the nine binding points (store at 1.80 V and
1.62 V), over 300 mismatch samples of the destroy bench at tt 25 C,
ss -40 C and ff -40 C and of the store bench at ss -40 C and 1.62 V, and
through the glitch cases at ss -40 C. The width comes from the finger
model of tcl/fingers.tcl: each polymorphic gate in its apart floorplan,
without NM3 and PM4 where it shares G, and the storage pair and the three
inverters as two-input columns. The model leaves out CG and gives 30
sites for the drawn 43-site nornand2_1, so it ranks the candidates but
underestimates the drawn cell.

On the schematic a device of several fingers is one instance whose
mismatch the kit's model scales down by its finger count (mult), while
the extracted netlist gives every finger a mismatch of its own. For
nornand2 that difference made the extracted cell slower near threshold
in the cold (doc/design_review.rst, section 7), so the yields below may
be optimistic until the latch's layout is extracted. Under
``--schematic`` the kit's dlxtn_1 also comes from the kit's own netlist,
without wiring capacitance.

4 Results
=========

All figures below come from ``make sdlatch_study`` (the run named at the
head of section 7); the tables are in section 7. The destruction fraction
over 300 samples, against the specification's floor of 0.99 and the aim
of 0.999, and the store yield at ss -40 C and 1.62 V are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 16 16 14 10

   * - Candidate
     - Sites (model)
     - Destroyed, tt 25 C
     - Destroyed, ss -40 C
     - Destroyed, ff -40 C
     - Stored, ss -40 C, 1.62 V
     - Static current (uA)
   * - separate
     - 101
     - 1.000 (300 of 300)
     - 1.000 (300 of 300)
     - 1.000 (300 of 300)
     - 1.000 (300 of 300)
     - 242.5
   * - shared
     - 88
     - 1.000
     - 0.287 (86 of 300)
     - 1.000
     - 1.000
     - 210.5
   * - separate_svt
     - 101
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 242.7
   * - shared_svt
     - 88
     - 1.000
     - 0.507 (152 of 300)
     - 1.000
     - 1.000
     - 210.7

A shared generator fails in the cold. One CG must then pull down the gates
of three NM2 of sixteen fingers each, so G falls less during the ramp,
and at ss -40 C most samples are not destroyed within the 200 ns; two of
the nine binding points miss even on the nominal schematic. It saves 13
sites of the model and 32 uA. The standard-threshold buffers shorten the
1 ns drop to 0.90 V at ss -40 C from 263.8 ns to 198.9 ns and to 0.80 V
from 1,852 ns to 1,401 ns, but one sample at ss -40 C then took 188.2 ns
to be destroyed after the 10 ns ramp, against 7.3 ns for the separate
candidate, close to the 200 ns limit; their static current is the same.

Zero failures in 300 samples bound the destruction yield at 0.990 with
95% confidence, the specification's floor, but not at the aim of 0.999;
the 3,000-sample review run that would show it is not run
(``plan:study:sdlxtn_review``).

The front of area against response and static current is short. The
shared candidates are smaller and draw less, but fail the destruction
yield; of the two that meet every row, separate and separate_svt have the
same width and current, and separate has the shorter worst response over
the samples.

5 Accepted sizing
=================

The accepted sizing is the separate candidate: three copies of the
nornand2_1 devices (PM0 and PM1
0.58/0.15 um hvt, NM0 and NM1 0.65/0.15 um, NM2 sixteen fingers of
0.42/0.18 um lvt, NM3 0.78/0.91 um lvt, CG two fingers of 1.36/2.50 um
lvt, PM4 four fingers of 0.42/0.64 um lvt and the buffer of nornand2_1),
minimum storage NOR gates (0.42/0.15 um), minimum inverters IG and ID and
an output inverter IQ of 1.00/0.15 um over 0.65/0.15 um. The drawn latch
has since changed its gates, after a fast drop to 0.70 V in the cold,
to pull-ups of 0.42/0.15 um and an nfet_01v8 NM3 and CG (README.md
section 3, finding R34), a sizing that this study did not run. The
accepted sizing's rows on the schematic, from ``signoff run
signoff/sdlatch.toml``, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Row
     - Limit
     - On the schematic
   * - store
     - 0 errors
     - 0 at the nine binding points, 1.80 V and 1.62 V
   * - destroy
     - 0 misses
     - 0 at the nine binding points
   * - response
     - at most 200 ns
     - 5.2 ns to 6.2 ns
   * - destroy_yield_tt, _ss_cold, _ff_cold
     - at least 0.99
     - 1.00 over 100 samples at each point
   * - store_yield
     - at least 0.99
     - 1.00 over 100 samples at ss -40 C and 1.62 V
   * - leakage_static_0, _1 (stretch)
     - 2 uA
     - 108.5 uA to 242.5 uA

Each of its polymorphic gates was a copy of nornand2_1, which kept both
modes in every one of 300 extracted samples at tt 25 C, ss -40 C and
ff -40 C (doc/nornand_spread.rst), against the 99.7% that finding R24
asks of each gate.

6 Glitch cases
==============

The accepted latch was taken through the drops of doc/nornand_glitch.rst
on its destroy row, beside the kit's dlxtn_1, whose D to Q time at the
held supply says how fast the kit's own latch could take a value there.
After drops of 10 ns and longer the latch is destroyed during the drop or
within 6.2 ns of the start, or, for drops of 100 ns and 1 us, as the
supply passes V_B. After a 1 ns drop it is destroyed before the kit's
latch would settle at every binding point: 263.8 ns against 383.0 ns at
ss -40 C and 0.90 V, 256.7 ns against 488.4 ns at tt -40 C and 0.80 V, and
at ss -40 C and 0.80 V after 1,852 ns, where the kit's latch does not
settle within the 2 us hold.

Over 300 samples at ss -40 C every latch was destroyed within the hold
after a 1 ns drop to 0.90 V, the slowest after 518.1 ns, while the kit's
latch took 227.0 ns to 872.9 ns. After a 1 ns drop to 0.80 V only 84 of
300 samples were destroyed within the 2 us hold, but the kit's latch did
not settle in 285 of them. The slow cases have the mechanism of the gate
(doc/nornand_glitch.rst, section 5): after a fast drop X of each gating
gate climbs on the subthreshold current of an hvt pull-up. The other
drops and the other points were run on the nominal schematic only.

7 Tables
========

.. include:: sdlatch_study_tables.rst
