.. =============================================================================
.. lut.rst  Datasheet of the gm/ID tables
.. =============================================================================

================
gm/ID tables
================

The sizing tool takes its device data from gm/ID tables that it sweeps itself
with ngspice from the kit's combined model library
(libs.tech/combined/sky130.lib.spice under PDK_ROOT). Each table holds one
device at one process corner and one temperature, per micron of width, on a
fixed grid of VGS, VDS, VSB and L. ``altphase-sizer lut`` sweeps every table
that is missing or stale, and ``make test`` runs it before the tests that read
the tables.


1 Devices and grid
==================

The swept device is 5 um wide with one finger. Its diffusion is drawn as in a
single-finger layout, 0.29 um from the gate to the diffusion edge on each side,
so that AD = AS = 1.45 um2 and PD = PS = 10.58 um. The junction part of cdd
scales with that geometry, so a multi-finger device has less of it per micron.

The grid is listed in the following table.

=========== ======================================================== ===========
Axis        Points                                                   Count
=========== ======================================================== ===========
VGS         0 to 1.65 V in 25 mV steps                               67
VDS         0.05 to 1.65 V in 50 mV steps                            33
VSB         0 to 0.8 V in 0.2 V steps                                5
L, nfet     0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2 and 4 um    10
L, pfet     0.35, 0.5, 0.75, 1, 1.5, 2 and 4 um                      7
=========== ======================================================== ===========

Voltages are magnitudes. A pfet is swept with its gate and drain below its
source and its body above it. Tables are made for nfet_01v8_lvt and
pfet_01v8_lvt at the process corners tt, ss and ff and at -40, 27 and 85 C,
18 tables in all.


2 Stored quantities
===================

The stored quantities are listed in the following table. ngspice reports the
intrinsic capacitances of the kit's BSIM4 model without the overlap and
junction parts, so these are added back.

======== ====== ==============================================================
Name     Unit   From the operating point of ngspice
======== ====== ==============================================================
id       A/um   abs(id)
gm       S/um   gm
gds      S/um   gds
gmb      S/um   gmbs
cgg      F/um   cgg + cgso + cgdo + cgbo
cgs      F/um   -cgs + cgso
cgd      F/um   -cgd + cgdo
cdd      F/um   cdd + cgdo + capbd
vth      V      abs(vth)
vdsat    V      abs(vdsat)
======== ====== ==============================================================

Each table is stored as build/lut/DEVICE_CORNER_TEMP.npz in float32, about
3.7 MB for an nfet and 2.5 MB for a pfet after compression. The file also
holds its grid, the device, corner and temperature, and a SHA-256 checksum of
the model library and of every file that its corner section includes. A table
whose checksum, grid or format differs from the tool's, or which can't be read,
is swept again, and the reason is printed.


3 Sweep
=======

One ngspice run sweeps one table. Every length is placed as its own device
between the same four sources, and the run performs one nested DC sweep of VGS
and VDS for each VSB. The runs go in parallel, one ngspice thread each
(``num_threads=1``) and one run folder each under build/lut/run/, and a
progress line is printed as each table is finished. The command takes
``--device``, ``--corner`` and ``--temp`` to select tables, ``--jobs`` for the
number of runs at once (one per usable core by default) and ``--plot``.

The wall times in the following table were measured with ``make lut-timing``
(tools/time_lut.py) on 2026-12-25, on a machine with 8 usable cores and nothing
else running.

=================================== ======== ===========
Build                               Jobs     Wall time
=================================== ======== ===========
One table (nfet_01v8_lvt tt 27 C)   1        5.1 s
All 18 tables                       2        43.2 s
All 18 tables                       8        15.2 s
=================================== ======== ===========

CI starts from an empty build folder and sweeps all 18 tables, which the run
with 2 jobs stands for on a 2-core machine.


4 Look-up
=========

``Table.at`` returns a stored quantity, or gm/ID, gm/gds, fT = gm/(2 pi cgg)
or ID/W, at one L, VGS, VDS and VSB. ``Table.lookup`` takes the bias as exactly
one of VGS, gm/ID and ID/W. The interpolation works as follows.

* VDS and VSB are interpolated linearly, and VGS linearly between its grid
  points.
* id, gm, gds and gmb are interpolated as logarithms, because they span
  decades across VGS. A straight line through two weak-inversion points of the
  current itself is about 6% high at the midpoint.
* L is interpolated in log L. Between two lengths the curves are blended at
  equal VGS - VTH, and VTH follows a monotone cubic (PCHIP) in log L through
  every length. VTH of the pfet rises by 72 mV from 0.35 to 0.5 um, and a
  blend at equal VGS was 3% off in gm/ID and 4% off in ID/W against ngspice
  at L = 0.42 um and gm/ID 12 (a probe of the earlier look-up on 2026-12-25,
  not kept). The cubic is within 1 mV of the model's VTH at 0.38, 0.42, 0.46,
  0.6 and 0.8 um, where a straight line in log L is 7 mV off at 0.42 um.
* gm/ID is inverted on the strong-inversion side of its peak. A gm/ID above
  the peak, or below the value at VGS = 1.65 V, is refused with the range that
  the device reaches.

A request outside the grid in any axis is refused with the axis, its value and
the table's range, and nothing is extrapolated. The same holds for a missing,
truncated or garbled table, a table without a quantity, with nan, or with a
current or conductance of zero or less, a missing
ngspice, an unset PDK_ROOT and a kit other than sky130.


5 Cross-check with ngspice
==========================

The test tests/test_lut_kit.py compares one grid point per table with a
separate ngspice deck at the same bias. id comes from the drain source's
current, gm, gds and gmb from central differences of that current over 2 mV,
and cgg, cgs, cgd and cdd from the imaginary part of the gate and drain
currents in an AC analysis at 1 MHz, with the gate, drain or source driven. The
points are L = 0.5 um, VGS = 0.6 V, VDS = 0.45 V and VSB = 0.2 V for the nfet,
and L = 0.75 um, VGS = 0.65 V, VDS = 0.35 V and VSB = 0.4 V for the pfet. Two
more points lie between the grid lines in L, VDS and VSB at tt and 27 C. Their
VGS is taken from the table's gm/ID, and the deck's gm/ID and ID/W are compared
with the table.

The largest deviations over the 18 tables are listed in the following table,
from the run of ``make test`` on 2026-12-25, which writes every compared value
to build/lut/crosscheck.txt.

============ =============== ========= ========== ======================
Device       Quantity        Limit     Largest    Where
============ =============== ========= ========== ======================
nfet_01v8    id              1%        0.00%      every table
nfet_01v8    gm, gds, gmb    1%        0.37%      gds at ff 85 C
nfet_01v8    cgg, cgs, cdd   2%        0.33%      cgs at ff 85 C
nfet_01v8    cgd             10%       0.04%      ff 85 C
pfet_01v8    id              1%        0.00%      every table
pfet_01v8    gm, gds, gmb    1%        0.51%      gm at ff 85 C
pfet_01v8    cgg, cgs, cdd   2%        0.46%      cgs at ff 85 C
pfet_01v8    cgd             10%       3.97%      ff 85 C
nfet_01v8    gm/ID 15        2%        0.31%      L 1.2 um, tt 27 C
nfet_01v8    ID/W            3%        1.06%      L 1.2 um, tt 27 C
pfet_01v8    gm/ID 12        2%        0.29%      L 0.42 um, tt 27 C
pfet_01v8    ID/W            3%        0.84%      L 0.42 um, tt 27 C
============ =============== ========= ========== ======================

The stored gm, gds and gmb are the model's own values, and they lie up to
0.5% above the differences of the terminal current at ff and 85 C, where the
current is largest. The differences are taken from currents printed with 12
digits, so the rounding of the print adds less than 0.01%.

The pfet's cgd is held to 10%, because its overlap part is a tenth of the
nfet's and the AC gate current also carries the model's body resistor network.
That still catches a factor of 2 or a sign error in the overlap term.

The look-up at VSB = 0.6 V is tested on the pfet's ss -40 C table, and VSB =
0.9 V is refused there.


6 Charts
========

``altphase-sizer lut --plot`` writes one chart per table to build/lut/plots/,
with gm/ID against ID/W, fT and gm ro for every length at VDS = 0.75 V and
VSB = 0. Each curve is drawn from the gm/ID peak upward in VGS, between gm/ID
2 and 30.
