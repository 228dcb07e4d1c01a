.. ==============================================================================
.. cells.rst  Drawn cells of the transconductance stage
.. ==============================================================================

=========================================
Drawn cells of the transconductance stage
=========================================

1 Design
========

The transconductance stage's input pair is the first cell drawn by the tool's
gdstk generator. It is a single diffusion row in which two matched devices are
placed in units of two fingers that share a drain, in the order A B B A, so
both devices have their centroid at the centre of the cell and
every region that the two devices share is the common source. A dummy gate
closes each end of the row and is tied, with its outer diffusion, to the ring.
The sources and drains are carried on met2 buses over the row, and the gates on
met1 bars above and below it.

The sizes are kept in src/altphase_sizer/params.py, from which the sizing
takes the pair. They are listed in the following table.

============== ============== ======= ====== ======= =================================
Cell           Device         W (um)  L (um) Fingers Guard ring
============== ============== ======= ====== ======= =================================
allpass_pair   pfet_01v8_lvt  24      0.5    4       n-well ring to vdd, p+ ring to vss
============== ============== ======= ====== ======= =================================

The schematics in cells/ are written by ``altphase-sizer netlist`` from the same
sizes, one instance per finger, and apart from the layout code.

2 Ports
=======

The ports of the cell are listed in the following table. Every port is
labelled on metal in the top cell.

============== ======= ===== ==============================================
Cell           Port    Metal Function
============== ======= ===== ==============================================
allpass_pair   inp     met1  Gate of device A
allpass_pair   inn     met1  Gate of device B
allpass_pair   dp      met2  Drain of device A
allpass_pair   dn      met2  Drain of device B
allpass_pair   tail    met2  Common source
allpass_pair   vdd     met1  n-well ring, body of both devices and dummies
allpass_pair   vss     met1  Outer p+ ring, the substrate
============== ======= ===== ==============================================

The pair's dummies are off devices between tail and vdd, so they appear in the
schematic.

An NMOS mirror cell (allpass_mirror, a diode-connected device A and a copy B)
was drawn beside the pair and passed DRC and LVS, but no schematic used it.
Every matched NMOS mirror of the section is the bottom pair of a low-voltage
cascode mirror, whose shared gate is the cascode's drain and not device A's
own drain, so the cell was dropped from the build. The stage's mirrors are
drawn with the section's layout.

3 Sign-off
==========

``signoff run signoff/allpass.toml`` (signoff 1.6c) on 2026-12-25 gave the
following results for the cell. DRC runs the kit's KLayout deck and Magic's
full rules, and LVS extracts with Magic and compares with Netgen.

============== ============ ============ =========== ============
Cell           DRC          LVS          Area (um2)  Wiring (fF)
============== ============ ============ =========== ============
allpass_pair   no violation 10 devices   158.44      33.0
============== ============ ============ =========== ============

DRC of both cells took 3 to 4 s and LVS under 1 s in that run, when the
mirror cell was still drawn (93.81 um2, 10.5 fF of wiring).

4 Input pair operating point
============================

The study bench benches/pair_gmid.sp biases the pair with 40 uA into tail,
both gates at 0.5 V and both drains at 0.3 V, and prints each side's current
and gm/ID, the latter from a 10 kHz AC run. It is not used by any row and runs
with ``signoff sim signoff/allpass.toml pair_gmid``. The figures in the
following table are from that run on the extracted netlist on 2026-12-25.

=================== ======= ======= ===== ======= ==============
Corner              ID (uA) gm (uS) gm/ID VSG (V) VDD - V(tail)
=================== ======= ======= ===== ======= ==============
tt                  20.0    249.9   12.50 0.580   0.420
slow                20.0    225.1   11.26 0.552   0.298
fast                20.0    299.4   14.97 0.621   0.529
slow_passives_low   20.0    230.5   11.53 0.598   0.552
=================== ======= ======= ===== ======= ==============

The second computation, benches/pair_opgm.sp, sums the gm of device A's four
fingers from ngspice's operating point on the schematic and gives gm/ID of
12.53 at tt, 11.29 at slow, 15.02 at fast and 11.56 at slow_passives_low, within
0.5% of the AC figures.

Note that at the slow corner only 0.30 V is left between vdd and the common
source at a 0.5 V input level, which is the headroom of the tail source that
the section's bias must work in.
