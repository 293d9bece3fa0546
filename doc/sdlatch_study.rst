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
