.. ----------------------------------------------------------------------------
.. nornand_glitch.rst : supply drops of the polymorphic gate beside the kit
.. ----------------------------------------------------------------------------

==========================================
Polymorphic NOR/NAND under supply glitches
==========================================

1 Bench
=======

The glitch bench (benches/glitch.sp, post-processing in
benches/glitch.tcl) holds the supply at 1.80 V for 100 ns, drops it in a
straight line to 0.90 V or 0.80 V in 1 ns, 10 ns, 100 ns or 1 us, and
holds that level for 2 us. ``signoff sim`` sets the level and the length
of the drop (``--at level=0.9,0.8 --at drop=1n,10n,100n,1u``). Every run
holds the seven cases below, each driving 5 fF from the same supply.

.. list-table::
   :header-rows: 1
   :widths: 16 26 34 24

   * - Figure
     - Cell
     - Inputs
     - Timed from
   * - t_rail_N
     - opshift_hd__nornand2_N
     - A follows the supply, B = 0
     - the start of the drop
   * - t_rail_ba_N
     - opshift_hd__nornand2_N
     - A = 0, B follows the supply
     - the start of the drop
   * - t_kit_inv
     - sky130_fd_sc_hd__inv_1
     - A falls
     - the end of the drop
   * - t_kit_d_q
     - sky130_fd_sc_hd__dlxtn_1
     - GATE_N = 0, D rises
     - the end of the drop
   * - t_kit_gate_q
     - sky130_fd_sc_hd__dlxtn_1
     - Q = 0 latched at 20 ns, D = 1 from 40 ns, GATE_N falls
     - the end of the drop

Every output rises, as Y does when the gate turns NAND with unequal
inputs. A time ends where the output enters the band within 10% of the
supply for the last time, and the output must still be in that band at
the end of the hold. An output that is not prints failed, never a time.
The kit cells' inputs switch in 0.1 ns once the supply has settled, so
that their times are the kit's own delay at the held supply. The bench
also prints the time of the internal node X of each drive (t_x_N) and
the voltage of G where the supply reaches its level (g_level_N).

The gate and the kit are compared by the multiple: the gate's time after
the supply reached its level (t_rail less the drop, or zero where the
gate settled during the drop), divided by t_kit_inv of the same run. The
worst multiple of a run is the greatest over the four gate cases.

After a fast drop X climbs for hundreds of nanoseconds against NM2, and
that slow climb depends on the integrator's step control. The bench runs
Gear integration with trtol=1 and reltol=1e-4. On the nominal X1 at ss
-40 C after a 1 ns drop to 0.90 V, in copies of that run's deck with only
the options and the step changed, on the tree of 376472b, the default
tolerances gave 372.4 ns on steps of up to 2 ns and 338.9 ns on steps of
at most 0.025 ns, and the bench's options give 338.4 ns on steps of up to
2 ns and 339.4 ns on steps of at most 0.05 ns.

tests/benches.test holds the post-processing to case files (each case
slower in turn, a case that never settles, one that leaves the band
again, the edges of the band and of the hold, a garbled number, a missing
column, a short run and a supply that leaves its level), to ngspice
measures of the same run of the asymmetric test cells beside the kit's
own, and to a crossing read from the rows of that run's raw
waveform. tests/glitch.test covers the study's parsing and multiples.

2 Runs
======

All figures below come from one run of ``make glitch`` on the tree of
376472b, whose uncommitted edits were to the README and documents only
(the tables name it 376472b-dirty), with the probes and the pull-up
operating points run again by ``make glitch GLITCH_FLAGS=--saved`` on
3ab7d36, on the netlists that ``signoff extract`` gives for the drawn
opshift_hd__nornand2_1 and _2 and for the kit's inv_1 and dlxtn_1. The
nominal cells were run at the nine binding points (tt, ss and ff at
-40 C, 25 C and 100 C), and 300 mismatch samples at ss -40 C and at tt
-40 C, each with every level and drop. The samples carry signoff's own
seeds, so samples 1 to 100 are those of a sign-off row of 100 samples.
Every device instance draws its own mismatch, so the four gate cases and
the kit cells of one sample are different draws, and sample K of every
level and drop holds the same draws. The generated tables are in
section 8.

3 Binding points
================

The gate changes mode during the drop, or within a few nanoseconds after
it, wherever the drop takes 10 ns or longer: the 10 ns cases settle 4.7
ns to 6.0 ns after the drop starts at every point and level, and for the
100 ns and 1 us drops Y reaches the band while the supply is still
passing V_B, 42.8 ns to 55.9 ns and 413.6 ns to 544.7 ns after the start.
Those cases have a multiple of zero. The 1 ns drops set the worst case
at every point, listed below with the kit inverter's own time.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 16 16 16

   * - Point
     - Level (V)
     - Slowest case, 1 ns drop
     - Gate after the level (ns)
     - inv_1 (ns)
     - Multiple
   * - ss, -40 C
     - 0.90
     - X1, A = 1, B = 0
     - 337.4
     - 186.2
     - 1.81
   * - ss, -40 C
     - 0.80
     - X1, both states
     - none within 2 us
     - 1298.1
     - above 1.54
   * - ss, 25 C
     - 0.80
     - X1, A = 1, B = 0
     - 83.5
     - 53.5
     - 1.56
   * - tt, -40 C
     - 0.80
     - X1, A = 1, B = 0
     - 365.3
     - 290.8
     - 1.26
   * - the other six points
     - either
     - X1, A = 1, B = 0
     - 0 to 56.7
     - 0.6 to 56.3
     - 1.11 at most

At ss -40 C and 0.80 V, after a 1 ns drop, X1 has not reached the band at
the end of the 2 us hold, X2 settles after 1,932 ns and the kit's
inverter after 1,298 ns, and neither path of the kit's dlxtn_1 settles.
The kit's latch at that point needs 570.6 ns (D) and 690.5 ns (GATE_N)
at 0.90 V.

4 Mismatch
==========

Over 300 samples every case of every drop to 0.90 V settled within the
hold at ss -40 C and at tt -40 C, and at tt -40 C every drop to 0.80 V
did too. The slowest sample of each point and level after a 1 ns drop is
listed below, beside the range of the kit inverter over the same samples
and the worst multiple, taken sample by sample.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 22 14

   * - Point
     - Level (V)
     - Slowest gate case (ns)
     - inv_1 (ns)
     - Worst multiple
   * - ss, -40 C
     - 0.90
     - 765.9 (X1, A = 1, B = 0)
     - 88.3 to 372.7
     - 7.47
   * - ss, -40 C
     - 0.80
     - 137 to 251 samples unsettled in each case
     - 600.4 to 1993.9, 23 unsettled
     - 2.15 over 2 samples
   * - tt, -40 C
     - 0.90
     - 115.0 (X1, A = 0, B = 1)
     - 20.9 to 85.0
     - 3.56
   * - tt, -40 C
     - 0.80
     - 803.3 (X1, A = 0, B = 1)
     - 139.8 to 579.8
     - 3.87

The drops of 10 ns and longer have multiples of zero: after a 10 ns
drop every case of every sample settles within 9.6 ns of the start,
before the supply reaches its level. At ss -40 C and 0.80 V, 297 of the
300 samples leave at least one gate case unsettled after a 1 ns drop,
but the kit does no better there: its inverter does not settle in 23
samples and neither path of its dlxtn_1 settles in any, after any drop.
At that point a value cannot be written into the kit's own latch within
2 us.

5 Mechanism of the slow cases
=============================

During a drop of 10 ns the supply passes V_B (1.377 V for X1 at ss
-40 C) 4.7 ns after the start, while the pull-up still carries
microamperes. X is in the band 5.3 ns after the start and Y 5.5 ns, before
the supply has settled. With drops of 100 ns and 1 us the gate turns NAND
as the supply passes V_B and Y follows the supply down inside the band.

A drop of 1 ns leaves the gate no such time. In the nominal X1 at ss
-40 C, CG takes G from 0.958 V to 0.329 V with the supply, and NM2 then
passes too little to hold X, but X starts from 0.127 V and PM1 alone must
charge it. At V_SG = 0.90 V the hvt pull-up is below its threshold of
1.03 V and carries 19.6 nA, against 42.3 uA at 1.80 V (section 8). Read
from the waveform of the same run, X reaches 0.54 V 100 ns after the
drop and enters the band after 187.9 ns. The buffer then takes another
150.6 ns in X1 and 73.8 ns in X2, whose output inverter is twice as wide,
because its pull-up MP6 is the same hvt device with the same want of
overdrive. The kit's inv_1, whose pull-up is an hvt device too, needs
186.2 ns at the same point. At 0.80 V the pull-up carries 2.57 nA, G is
at 0.256 V, X needs 1,397 ns and Y of X1 is still below the band at the
end of the hold.

The spread over the samples follows the same current. Below threshold a
shift of the hvt threshold moves the current exponentially, in the gate's
pull-ups as in the kit's: at ss -40 C the kit inverter after a 1 ns drop
to 0.90 V ranges over a factor of 4.2 (88.3 ns to 372.7 ns), and the
slowest gate case, X1 with A = 1, B = 0, reached 765.9 ns. The two times
of one sample come from different devices, so their ratio spreads wider
than either.

6 Changes that shorten the fast-drop response
=============================================

Probes on copies of the nominal extracted netlists at ss -40 C, each with
one group of devices changed in place, are listed below with their switch
voltage, NAND floor and currents from the modes bench at the same point.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 10 10 10

   * - Probe
     - Devices changed
     - X1, X2 at 0.90 V (ns)
     - X2 at 0.80 V (ns)
     - vb_ab_1 (V)
     - Fight (uA)
   * - drawn
     - none
     - 338.4, 262.6
     - 1931.8
     - 1.377
     - 52.7
   * - output_pfet_01v8
     - MP5 and MP6 in pfet_01v8
     - 171.9, 172.9
     - 1287.3
     - 1.373
     - 52.7
   * - pullup_pfet_01v8
     - PM0 and PM1 in pfet_01v8
     - 187.9, 105.8
     - 735.9
     - 1.457
     - 75.7
   * - nm2_nfet_01v8
     - NM2 in nfet_01v8
     - 213.6, 137.3
     - 1123.9
     - 1.611
     - 52.5
   * - cg_double
     - CG 2.72 um wide
     - 308.8, 233.0
     - 1697.7
     - 1.377
     - 52.7

An output buffer with standard-threshold pull-ups (MP5 and MP6 in
pfet_01v8) halves the time of X1 after a 1 ns drop to 0.90 V and leaves
V_B, the NAND floor and the fight current unchanged. Its cost is the
leakage of standard-threshold pull-ups, which this cold probe does not
show (the bias current is 3.118 uA in every probe, set by NM3 and PM4).
Its stages are then faster than the kit's own inverter, and X sets the
time.
Standard-threshold pull-ups PM0 and PM1 shorten the climb of X itself,
but raise V_B by 80 mV to the top of its window at ss -40 C and the fight
current by 44%. An NM2 in nfet_01v8 shortens it too, at the cost of a V_B
of 1.611 V, outside the window. A CG of twice the width brings G lower
and gains only 30 ns. A gate that must answer a fast drop at 0.80 V in the
cold therefore needs the buffer change and a faster X, which the latch's
study can weigh against its area and static current.

7 Proposed glitch row
=====================

The row below is proposed for the next review to lock. Its figure is a
multiple of the kit's own delay at the attacked supply, as finding R26
asks, so that it judges the gate and not the kit's devices at the bottom
of the range.

.. list-table::
   :header-rows: 1
   :widths: 14 36 12 38

   * - Row
     - Figure
     - Limit
     - Conditions
   * - glitch_N
     - glitch.k_glitch_N: the greater of t_rail_N and t_rail_ba_N less the
       drop (zero where it settles during the drop), over t_kit_inv of the
       same run; failed where any of them does not settle
     - at most 8
     - drops of 1 ns, 10 ns, 100 ns and 1 us to 0.90 V and 0.80 V at the
       nine binding points, except 0.80 V at ss -40 C
   * - glitch_cold_N
     - the same
     - at most 8 in every sample
     - 100 mismatch samples at ss -40 C (0.90 V) and at tt -40 C (0.90 V
       and 0.80 V), drops of 1 ns and 10 ns

The measured samples leave this margin: the worst multiple at the binding
points is 1.81 (ss -40 C, 0.90 V), and over 300 samples 7.47 at ss -40 C
and 3.87 at tt -40 C, so the worst sample reaches 93% of the limit. The
ratio of two times set by subthreshold currents of different devices has
a long tail: ``make glitch`` on commit eb16528, whose drawing had CG,
NM2 and PM4 0.045 um further left and whose extracted netlist listed the
devices in another order, so that the same seeds gave other samples,
reached 5.53 at ss -40 C. A limit at a measured worst would be met by
chance, and the margin under 8 is small.
The point ss -40 C at 0.80 V stays out until a hold long enough for the
kit's own latch to settle there is set; the shorter ones answer no
question about the gate.

Two things remain before the row can be locked. The bench must print
k_glitch_N itself, and the cost must fit the CI budget: a glitch run takes
5 s to 9 s of one core, so the binding points add 71 runs, about 4 minutes
on two cores, and glitch_cold_N adds 600 runs, about 40 minutes, which
the 30-minute bound of architecture section 10 cannot hold. The sampled
row is therefore proposed for the review run of ``make glitch`` until the
budget has room. The pending row ``plan:row:glitch`` holds both.

8 Tables
========

The tables below are written by ``make glitch`` (benches/glitch_study.tcl).

.. include:: nornand_glitch_tables.rst
