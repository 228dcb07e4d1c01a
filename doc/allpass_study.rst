.. =============================================================================
.. allpass_study.rst  Study of the all-pass section against its budgets
.. =============================================================================

=========================================
Study of the first-order all-pass section
=========================================

The section is a current-mode all-pass filter built from a transconductance
stage, a class-AB current conveyor, a resistor R1 and a trimmed capacitor C1
(datasheet First-order all-pass section, sections 2 and 4). This study sets
the chosen gm, R1, C1, reference level and bias against every budget of the
specification's architecture (section 3.6, Budgets) at the four locked corners
and at the two crossings that are corners of the section's sign-off (slow_cold:
ss, 1.35 V, -40 C, res and cap high; fast_hot: ff, 1.65 V, 85 C, res and cap
low), shows the design point against the sizing tool's sweep (section 9), and
records what was tried and dropped. Every figure is from the section's
schematic. The layout is not drawn yet.


1 Operation
===========

The input current is pushed into ``in``, which is the conveyor's node w. The
conveyor's error amplifier compares w with a small replica diode and drives the
gates of a common-source output pair at w, so w is a virtual ground and the
output pair carries the input current. Copies of both output devices, cascoded
as the pair at w is, take the same current out of p and out of n. A shunt from
w, a short resistor into a cascoded NMOS diode, is copied to p and n in the same way,
so its current reaches p and n with the input current and cancels there. The
shunt makes w a resistive node, which leaves the gate node as the loop's only
integrator. At DC the shunt carries only its bias, because the replica diode
that w is compared with is a fifth-size copy of the shunt's diode at a fifth
of its current. A MIM capacitor from the PMOS gate node to the NMOS one makes
the two gates move together at the loop's crossing (section 10.9).

The current out of p develops the voltage I R1 across R1, which is a Thevenin
pair of res_high_po bars to vdd and vss. The stage's pair Z turns V(p) - V(n)
into a current into n, where C1 and the conveyor's copy also meet, and its
pair C delivers the same current out of ``out``. With gm R1 = 1 the output
current is T(s) = (s - wp)/(s + wp) times the input, with wp = gm/C1. At low
frequency n swings by about 2 I R1 and p by I R1 around the reference level,
so the stage's differential input is I R1, and the stage delivers the whole
output current at every frequency.

gm is held near 1/R1 by a servo. A replica of one pair, at 1/6 of its W/L
with four times its W and L (sections 9.8 and 10.3), sees the drop of 3 uA across a
res_high_po resistor of 6.28 R1 at its gates,
and its output current is compared with the same 3 uA on a MIM capacitor. The
result sets the tail line of both pairs through a source-degenerated driver.
The conveyor and the servo take their currents from a reference without a
resistor, in which a triode NMOS takes the resistor's place, so its current
depends on the transistors and the temperature alone. A divider sets the
reference level (0.331 VDD) and the PMOS cascode gate of the error amplifier
and the servo's current sources (0.10 VDD). The stage's PMOS cascodes, and the
replica's, take their gates from one diode VSG below their own pair's tail and
sit in that tail's n-well, and the diodes' sinks copy the tail line (sections
5.8 and 9). The section is trimmed once, at 27 C: the tail of the stage's C
pair for the gain at 10 kHz, R1 for the gain at 30 MHz and a 5-bit bank of C1
units for the pole (section 10.4).

The ``tune`` port is the tail line. A current drawn from it adds to the tail
current and raises the pole, and a current pushed into it lowers both, once
the servo's own range is used up.


2 Runs
======

The figures of this study come from the runs in the following table. Runs A,
A2, B, C, F and G simulate the schematic as it was before the cascode gate
shift of section 5.8, runs H, J, N, O, R, W, Y, AA, AB, AD and AF
intermediate schematics, and run AG the committed schematic. Runs D, E, I, K,
L, M, P, Q, S, T, U, V, X, Z, AC, AE and AH were made on copies of the project
or on branches while the design was changed, and their edits are not
committed. Their figures describe the variants of sections 7, 9 and 10, not
the committed schematic.

.. list-table:: Runs
   :header-rows: 1
   :widths: 6 60 34

   * - Run
     - Command
     - Scope
   * - A
     - ``signoff sim signoff/allpass.toml op ac tran tune op_branches
       study_section study_stage study_conveyor --schematic --samples 0``
     - Every bench at the four locked corners, without mismatch
   * - A2
     - ``signoff sim signoff/allpass.toml study_section --schematic
       --samples 0`` again, after the shunt's copies were added to the
       bench's device lists
     - The same schematic as run A, at the four locked corners
   * - B
     - ``signoff run signoff/allpass.toml`` in .ci/run on a clean clone
     - The rows, with the 30 mismatch samples at tt on signoff's fixed seeds
   * - C
     - ``signoff run signoff/allpass.toml --seed 2027``
     - The same rows on 30 other samples, outside CI
   * - D
     - The benches of run A, and ``signoff sim ... ac --schematic --samples 30
       --corner tt``, on edited copies
     - The variants of section 7
   * - E
     - A copy of benches/tran.sp that also wrote V(in), V(p), V(n) and the
       conveyor's gate nodes, and a draft of the conveyor's loop bench
     - The schematic before the changes of this study
   * - F
     - ``signoff run signoff/allpass.toml -v``, after the trim search became
       a successive approximation and the pole measurement one include
       (benches/pole.inc)
     - The rows of run B. All 72 trimmed runs (ac and tran at the four
       corners and the 30 samples, tune at the four corners) kept the codes
       of run B, in 398 AC analyses of the search in place of 2304. Every
       figure of run B is unchanged but pole_tuning, which moved in the
       fourth digit (1.74662 to 1.74677 at slow_passives_low), because tune
       now measures its pole against 10 kHz as ac does, not against 100 kHz
   * - G
     - ``signoff sim signoff/allpass.toml study_section op_branches ac tran
       study_stage op --schematic --samples 0 --corner
       tt,slow,fast,slow_passives_low,slow_cold,fast_hot -j 2``
     - The schematic with the stage's cascode gates at 0.10 VDD, at the four
       locked corners and the two crossings
   * - H
     - The command of run G
     - The committed schematic, with the cascode gate shift
   * - I
     - The command of run G, or its study_section, op_branches and ac, on the
       work tree
     - The shift's variants of section 7, and the reference level moved to
       0.30 and 0.35 VDD at tt, slow and fast_hot
   * - J
     - ``signoff sim signoff/allpass.toml op op_branches ac study_conveyor
       --schematic --samples 0 -j 3``, and op_branches with two more corners
       (fast_hot_low: ff, 1.35 V, 85 C, low; fast_passives_high: ff, 1.35 V,
       -40 C, high) in a copy of the configuration
     - The conveyor's reference without a resistor, before the shift, at the
       six corners and the two crossings
   * - K
     - ``signoff sim signoff/allpass.toml op_branches study_section study_stage
       ac --schematic --samples 0 --corner tt,slow,slow_cold,slow_passives_low``
     - The pairs' bodies at their common source, on a branch
   * - L
     - ``signoff sim signoff/allpass.toml study_stage ac tran op op_branches
       --schematic --samples 0 --corner tt,slow,slow_cold,fast_hot,slow_passives_low,fast``
     - A class-AB tail of the stage at gm/ID 12.8, and a plain and a class-AB
       tail at gm/ID 15 with three pair cells per side, on a branch
   * - M
     - The benches of run N, and ac, tran, study_stage and op_branches at tt,
       slow and slow_cold on copies
     - The merged design with the level at 0.303 VDD and cascodes at gm/ID 16,
       and copies with cascodes at gm/ID 14, the level at 0.332 VDD or the
       tail at gm/ID 10
   * - N
     - ``signoff sim signoff/allpass.toml op ac tran tune op_branches
       study_section study_stage study_conveyor --schematic --samples 0``
     - The design at the chosen point with the servo's earlier compression
       factor (C_nom 5.80 pF), at the six corners
   * - O
     - ``signoff run signoff/allpass.toml -v`` in .ci/run on a clean clone
     - The committed schematic: every row at the six corners and the 30
       mismatch samples
   * - P
     - ``signoff sim signoff/allpass.toml ac op_branches --schematic --samples 0``
       on a copy with W of the drawn pair cells halved
     - The halved-pair fault at the chosen point (DR-33)
   * - Q
     - The benches of run N on a copy with the servo ratio at 1.059
     - gm R1' raised toward 0.975 at tt
   * - R
     - The command of run N, ``signoff sim signoff/allpass.toml ac tran
       --schematic --samples 30 --corner tt``, and op_branches at
       fast_hot_low and fast_passives_high in a copy of the configuration
     - The committed schematic, at the six corners, on signoff's 30 samples
       at tt and at the two crossings
   * - S
     - ``signoff sim signoff/allpass.toml op ac tran op_branches study_conveyor
       study_section --schematic --samples 0 -j 3`` on a branch, with each
       variant's netlist swapped in
     - The conveyor at slow_cold, and seven variants of it
   * - T
     - ``signoff sim signoff/allpass.toml op_branches --schematic --samples 30
       --corner tt`` on copies with ``mult=1e12`` on one group of the servo's
       devices at a time, or with that group enlarged, and the benches of run
       N with the servo's replica pair and mirror enlarged
     - The servo's gm error by group: the replica pair and its NMOS mirror
   * - U
     - ``signoff sim signoff/allpass.toml op ac tran op_branches --schematic
       --samples 0 -j 3`` on a branch, for each of 18 variants
     - The supply at slow_passives_low and fast_hot
   * - V
     - The command of run N on a copy with run L's class-AB tail
     - The class-AB tail on the committed schematic
   * - W
     - ``signoff sim signoff/allpass.toml attribution --schematic --corner tt
       --samples 30``, and the same with ``--seed 2027``
     - The gain terms by device group on run R's schematic, on both seed sets
       (section 10.2)
   * - X
     - ``python -m altphase_sizer.measure.attribution --bench thd`` on the
       header and netlist of samples 8 and 2 of run R's tran bench, by group
       and by part of the conveyor, and on copies V1 to V6 of that netlist
     - The THD under mismatch on run R's schematic, and the conveyor's
       cascode gates and output devices changed (section 10.5)
   * - Y
     - The command of run N with the attribution bench, and ``signoff sim
       signoff/allpass.toml ac tran attribution --schematic --corner tt
       --samples 30``
     - The schematic with the gain trims, the servo at 16 times the area and
       the conveyor of copy V6
   * - Z
     - The THD attribution of run X on samples 7, 17 and 20 of run Y, and ac
       and tran on copies Z1 to Z3
     - The conveyor's bottom devices' room and NMOS area (section 10.5)
   * - AA
     - The command of run Y, and ac and tran on copies AA1 and AA2
     - The conveyor's NMOS output devices at 17/1.4, committed and then
       reverted
   * - AB
     - The command of run Y, ``signoff sim ... ac tran --schematic --corner tt
       --samples 30 --seed 2027``, and the attribution on both seed sets
     - R1's trim at 2.5% a step and the NMOS output devices at 12/1, with the
       PMOS cascode gate diode at 0.42 um
   * - AC
     - The THD attribution of run X on samples 2, 6, 11, 17 and 22 of run AB,
       on copies with the PMOS cascode gate diode at 0.6 and 1 um, and the
       attribution by part of the servo on the 30 samples of run AB; ac,
       tran and study_conveyor on copies of run AD's netlist with a 9 um
       compensation capacitor, with run R's output devices and the NMOS
       cascode gate diode at 0.8 um, and with either output device of run R
     - The PMOS cascode gate, the servo's error by part (section 10.3), and
       the conveyor loop's margin (section 10.8)
   * - AD
     - The command of run AB, ``signoff sim signoff/allpass.toml attribution
       --schematic --samples 0 --at temp=27``, op_branches at tt,
       slow_passives_low and fast_hot with ``--at rb0=1 ... --at gb3=1``, and
       a copy of benches/tran.sp at 100 kHz for 12 us at tt and slow
     - The committed schematic: every bench at the six corners, both seed
       sets, the attribution on both, the drift after the trim and the supply
       with the gain trims at their tops
   * - AE
     - ``signoff sim signoff/allpass.toml op ac tran study_section
       --schematic --samples 0`` on the work tree with the replica pair and
       its mirror at eight times W and L
     - The servo at 64 times the area, dropped
   * - AF
     - ``signoff sim signoff/allpass.toml ac --schematic --samples 0``, and
       the same at tt with ``--samples 30`` on both seed sets, with the ac
       bench reading the gain at 10 kHz and 30 MHz as well as on its sweep
     - The gain error of run AD's schematic over the whole band, 0.38 dB at
       slow_cold against 0.31 dB on the sweep's points alone; the other
       figures equal run AD's
   * - AG
     - ``signoff sim signoff/allpass.toml op ac tran tune --schematic
       --samples 0`` at the ten corners, still and study_conveyor with
       ``--at csource=0,50f``, op, ac and tran with ``--at csource=50f``,
       study_section and op_branches, op, ac and tran at tt with
       ``--samples 30`` on both seed sets, op and ac on signoff's seeds with
       ``--at csource=50f``, every bench of a row and still at the crossing
       fast and hot at low supply (``--corner fast_hot --at vdd=1.35``), and
       the still bench's deck and a copy of it with a 10 uA pulse of 20 ns at
       rest on this schematic and on run AD's
     - The committed schematic, with the gate nodes' coupling capacitor
       (section 10.9)
   * - AH
     - study_conveyor's loop, ac, op and tran on copies of run AD's netlist
       at the ten corners and the crossing fast and hot at low supply, from
       an ideal source and from 50 fF, the operating point at slow with
       -20, 0 and +20 uA, op, ac and tran at tt on both seed sets on two
       copies with the shunt at 1.25 times (the capacitor written after the
       series RC, and last), tran and ac of single samples on copies, and
       the admittance of ``out`` at 10 to 30 MHz at the six corners of run AD
     - The conveyor's compensation, its variants (section 10.9), and the
       capacitance of a like section's ``out``
   * - AI
     - ``signoff sim signoff/allpass.toml ac --schematic --corner slow_cold
       --at vdd=1.5 --samples 0`` for the codes of a trim at 1.5 V, a copy
       of the ac bench's deck at slow_cold with those codes fixed, and the
       operating point of a copy of the section's deck at the ten corners
       with no input current, the gain trims at code 8 and C1 at code 16
     - Run AG's schematic trimmed at 1.5 V and run at slow_cold, and the
       level of ``in`` against 0.331 VDD
   * - AJ
     - The ac bench at the ten corners from 0, 25 and 50 fF, study_conveyor
       from 0 and 50 fF, op and tran at the ten corners, tran and ac at tt
       on signoff's seeds from 0 and 50 fF, and a copy of the conveyor
       driven at w at 27 C, on copies of run AG's netlist with the variants
       of section 10.10; tran on signoff's seeds with ``mult=1e12`` on one
       device group; op_branches and op at the crossing fast and hot at low
       supply on run AG's netlist
     - The gain from 50 fF, its cause and the conveyor variants (section
       10.10)
   * - AK
     - ``signoff sim signoff/allpass.toml op ac tran tune still --schematic
       --samples 0`` at the ten corners, op, ac and tran with ``--at
       csource=50f``, ac with ``--at csource=12f,25f,37f``, study_conveyor
       with ``--at csource=0,50f``, op, ac and tran at tt with ``--samples
       30`` on signoff's seeds, ac and tran on seed 2027, ac on seed 2027
       with ``--at csource=50f``,
       study_section and op_branches at the ten corners and at the crossing
       fast and hot at low supply, op, ac, tran and still there from 0 and 50
       fF, the ac bench at slow_cold with ``--at vdd=1.5`` and a copy of its
       deck with the codes fixed, and the level of ``in`` from a copy of the
       section's deck at the ten corners with no input current, the gain
       trims at code 8 and C1 at code 16
     - The committed schematic (section 10.10)

The study benches that no row uses are listed in the following table. Each
runs the trim search of the ac bench where it needs C1, and each takes its
bias from a full instance of the section.

.. list-table:: Study benches
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - What it measures
   * - op_branches
     - Supply current by branch, the pair's gm, gds and current, the pair's
       and the servo replica's VSD and margin over VDSAT, the cascode gate
       shifts' current, the cascode's gm, R1's Thevenin value and the level
       of ``in`` against the servo divider's tap vrc (in_offset_mv), at the
       operating point
   * - study_section
     - Excess phase of V(n)/I(in) at the pole against a single pole; the
       output resistance at n and p, with n and p driven together through
       capacitors so that the stage's input stays at zero (a copy of R1
       driven alike is subtracted at p); the capacitance on p; the stage's gm
       from p alone and gm R1'; the saturation margin of every output device
       at n and p at 20 uA peak; the reference-level window estimated from
       those margins
   * - study_stage
     - The stage's share of THD at ``out``, from a second stage with R1 and C1
       around an ideal conveyor; its tail current and peak output current
   * - study_conveyor
     - A second conveyor with p and n held at the reference level: THD of the
       conveyed currents at 20 uA peak, current gain at 10 kHz and 30 MHz, and
       the loop gain by Middlebrook's double injection at input currents of
       -20, 0 and +20 uA (loop_pm_drawn_deg, loop_pm_rest_deg and
       loop_pm_pushed_deg), with w driven from an ideal current source or,
       with ``--at csource=50f``, from one of 50 fF
   * - attribution
     - The section's gain terms at 10 kHz (gm_C R1', gm_C/gm_Z, a_p, a_n and
       their products), with the searched codes and with the gain trims at
       code 8, and the gain at 10 kHz and 30 MHz, once for every device group
       whose mismatch ``mult=1e12`` removes (section 10.1)

The window estimate assumes that the reference level can fall by the least
margin of the devices whose drain-source voltage shrinks as it falls (the
NMOS cascodes at n and p and the input pair) and rise by the least margin of
those whose voltage shrinks as it rises (the PMOS cascodes and the tail). A
margin is the least of abs(VDS) - abs(VDSAT) over the last three periods,
with VDSAT as the kit's BSIM4 model reports it. Since the stage's cascode
gates follow the tail, the pair's and its PMOS cascode's margins move by only
0.1 to 0.3 of a step in the level (section 5.8). They are kept in the lists,
so the estimate is a lower bound whenever one of them holds the least
margin. The bottom devices of the
low-voltage cascodes keep a VDS that the reference level does not move, and
their margin is listed apart.


3 Chosen values
===============

The chosen values and the budgets that set them are listed in the following
table. The sizing's own estimates are in the section's datasheet (section 2),
and the design point is set against the sizing's sweep in section 9.

.. list-table:: Chosen values
   :header-rows: 1
   :widths: 22 24 54

   * - Quantity
     - Value at tt
     - Set by
   * - gm of the stage
     - 0.357 mS (run R, study_section)
     - The servo's gm R1' of 0.930 at tt, which keeps the phase and gain rows
       at slow (section 5.2). Each pair is two drawn cells per side (W 48 um,
       L 0.5 um), sized for 32.4 uA per side at gm/ID 12.8 and held by the
       servo at 29.0 uA
   * - R1
     - 2606 ohm (run R)
     - The chosen point of section 9 (R1 2600 ohm, gm/ID 12.8), which keeps
       the phase and THD rows at the locked corners. A higher R1 saves supply
       but narrows the window and raises the THD share
   * - C1
     - 0.70 to 1.475 C_nom, C_nom 5.65 pF
     - The 10 MHz pole with the R C spread of the corners inside the trim
       range. The trim codes of run R are 14, 5, 27, 28, 5 and 27 at tt, slow,
       fast, slow_passives_low, slow_cold and fast_hot
   * - Reference level
     - 0.331 VDD
     - The middle of the window that the six corners and two more crossings
       share, in the sizing's model (section 9.3), and the level at which the
       benches hold ``out``
   * - Stage cascodes
     - PMOS W 76 um, L 0.5 um near gm/ID 14, in their pair's tail well, with
       the gate one diode VSG (W 3.78 um, L 4 um, 1.7 uA at tt) below the tail
     - The pair's VSD (0.21 V at tt, run R), about 0.1 V above its VDSAT at
       rest. The diode's sink copies the tail line, so its current follows the
       pair's
   * - Tails
     - PMOS W 321.5 um, L 1 um near gm/ID 14
     - The tail's VDSAT, which sets the window's upper edge at slow_cold
   * - Conveyor bias
     - 3.1 uA per branch from a reference without a resistor, whose core runs
       at half that; at rest at tt 5.8 uA in the NMOS and 14.7 uA in the
       PMOS output devices, 12 uA per side in the error amplifier and 8.9 uA
       in the shunt (run AK)
     - Class-AB operation at 20 uA peak, the loop's margin and the input
       impedance, with a branch current that does not grow at low resistance
   * - Compensation
     - 6.9 kohm and 6 x 6 um MIM at gn, 16 x 16 um MIM from gp to gn, shunt
       at w on the shortest bar (about 540 ohm)
     - The loop's phase margin at -20, 0 and +20 uA, and the gain from 50 fF
       (sections 5.4, 10.9 and 10.10)


4 Budgets at the corners
========================

The budgets of the architecture's section 3.6 are listed in the following
table with the rows that they protect, against the figures of run R at the six
corners of the configuration. A budget that holds at every corner is marked
met. The budget of gm R1' also applies under mismatch, where only the phase
and gain rows test it (section 6). The worst of the conveyor loop's margins at
-20, 0 and +20 uA is given.

.. list-table:: Budgets on the schematic (run R)
   :header-rows: 1
   :widths: 18 11 14 8 8 8 9 9 8 11

   * - Budget
     - Value
     - Protects
     - tt
     - slow
     - fast
     - slow_passives_low
     - slow_cold
     - fast_hot
     - Result
   * - Supply current (uA)
     - 380 at slow_passives_low and fast_hot
     - supply_current
     - 342.8
     - 307.2
     - 382.8
     - 430.2
     - 261.6
     - 429.9
     - Missed
   * - Reference-level window (mV)
     - 50 or more
     - every row
     - 286
     - 208
     - 377
     - 272
     - 85
     - 85
     - Met
   * - Input impedance at 1 MHz (ohm)
     - 50
     - input_impedance
     - 137
     - 185
     - 101
     - 132
     - 327
     - 166
     - Missed
   * - Output resistance at n over R1
     - 100 or more
     - gain_flatness, phase_at_pole
     - 170
     - 135
     - 196
     - 194
     - 158
     - 123
     - Met
   * - Output resistance at p over R1
     - 100 or more
     - gain_flatness, phase_at_pole
     - 2003
     - 2096
     - 1872
     - 2439
     - 2052
     - 1974
     - Met
   * - gm R1'
     - 0.97 to 1.03
     - gain_flatness
     - 0.930
     - 0.936
     - 0.934
     - 0.913
     - 0.972
     - 0.913
     - Missed at five corners
   * - Excess phase at the pole (deg)
     - 2.5 or less
     - phase_at_pole
     - 1.90
     - 2.27
     - 1.69
     - 1.50
     - 3.12
     - 1.63
     - Missed at slow_cold
   * - Pole of R1 with Cp (MHz)
     - 600 or more
     - gain_flatness
     - 742
     - 619
     - 895
     - 872
     - 613
     - 886
     - Met
   * - Capacitance on p (fF)
     - 1/(2 pi 600 MHz R1)
     - gain_flatness
     - 82
     - 85
     - 81
     - 80
     - 91
     - 77
     - Met
   * - Conveyor gain at 10 kHz
     - 0.99 to 1.01
     - gain_flatness
     - 0.9999
     - 1.0002
     - 0.9998
     - 1.0000
     - 1.0012
     - 1.0003
     - Met
   * - Conveyor gain at 30 MHz
     - 0.99 to 1.01
     - gain_flatness
     - 1.047
     - 1.068
     - 1.034
     - 1.045
     - 1.117
     - 1.044
     - Missed
   * - Conveyor loop phase margin (deg)
     - 60 or more
     - input_impedance, gain_flatness, start_up
     - 59.7
     - 52.0
     - 55.3
     - 52.3
     - 56.0
     - 54.6
     - Missed
   * - Conveyor THD at 20 uA peak (%)
     - Well below 1
     - distortion
     - 0.17
     - 0.25
     - 0.09
     - 0.03
     - 0.37
     - 0.09
     - Met
   * - Stage's THD share at out (%)
     - 0.5 or less
     - distortion
     - 0.38
     - 0.50
     - 0.35
     - 0.24
     - 1.31
     - 0.22
     - Missed at slow and slow_cold

The rows of the specification on the same run are listed in the following
table, with the trim code that the search chose at each corner.

.. list-table:: Rows on the schematic (run R)
   :header-rows: 1
   :widths: 22 10 10 10 12 10 10 16

   * - Row
     - tt
     - slow
     - fast
     - slow_passives_low
     - slow_cold
     - fast_hot
     - Limit
   * - supply_current (uA)
     - 342.8
     - 307.2
     - 382.8
     - 430.2
     - 261.6
     - 429.9
     - 400
   * - start_up (us)
     - 1.02
     - 1.19
     - 0.74
     - 1.05
     - 1.26
     - 0.90
     - 10
   * - pole (MHz)
     - 9.95
     - 9.67
     - 10.42
     - 9.63
     - 10.79
     - 9.65
     - 9 to 11
   * - phase_at_pole (deg)
     - -93.38
     - -94.52
     - -92.85
     - -92.04
     - -96.77
     - -92.33
     - -95 to -85
   * - gain_flatness (dB)
     - 0.19
     - 0.18
     - 0.19
     - 0.35
     - 0.90
     - 0.36
     - 0.5
   * - distortion (%)
     - 0.62
     - 0.87
     - 0.50
     - 0.35
     - 1.40
     - 0.30
     - 1
   * - input_impedance (ohm)
     - 137
     - 185
     - 101
     - 132
     - 327
     - 166
     - 200
   * - output_impedance (kohm)
     - 509
     - 516
     - 482
     - 473
     - 579
     - 223
     - 50 (stretch)
   * - pole_tuning
     - 2.17
     - 2.38
     - 2.14
     - 1.73
     - 2.48
     - 1.86
     - 2 (stretch)
   * - trim_code
     - 14
     - 5
     - 27
     - 28
     - 5
     - 27
     - 0 to 31

Every binding row is met at the four locked corners but the supply current at
slow_passives_low, and the supply current at fast has 17 uA of margin. The
new corners add misses: the supply current at fast_hot, and the phase, the
gain, the distortion and the input impedance at slow_cold, where the
conveyor's loop crosses at 32 MHz and its current falls to 47 uA (section 9.5).
The phase at slow is 0.48 degrees inside its limit.


5 Notes on the budgets
======================

5.1 Supply current
------------------

The supply current at tt and its growth to slow_passives_low and to fast and
hot at 1.65 V are listed by branch in the following table (run R,
op_branches). The stage's branch holds both pairs' tails with the cascode gate
shifts (3.4 uA at tt), the servo, the tail line and the cascode feeds.

.. list-table:: Supply current by branch (run R)
   :header-rows: 1
   :widths: 30 12 11 16 10 12 10

   * - Branch
     - Budget at tt (uA)
     - tt (uA)
     - slow_passives_low (uA)
     - Growth
     - fast_hot (uA)
     - Growth
   * - Stage tails, shifts and servo (track gm)
     - 110
     - 139.9
     - 183.1
     - 1.31
     - 181.8
     - 1.30
   * - R1's Thevenin pair
     - 105
     - 127.5
     - 161.0
     - 1.26
     - 157.5
     - 1.24
   * - Conveyor and its reference
     - 50
     - 73.8
     - 84.1
     - 1.14
     - 88.3
     - 1.20
   * - Reference divider
     - (counted in the total)
     - 1.6
     - 2.0
     - 1.26
     - 2.0
     - 1.24
   * - Total
     - 270
     - 342.8
     - 430.2
     - 1.26
     - 429.9
     - 1.25

Every branch is still above its share. The conveyor's branch now grows 1.14
times to slow_passives_low in place of 1.44, because its reference no longer
follows low resistance (run J took 33 uA off there), but the stage's branch
gained about 10 uA from the cascode gate shifts (run H), whose lower pair VSD
raised the pairs' gds, so that the servo holds the same gm with more current.
The conveyor reference's core at half current, the cascode gate feed at
1.5 uA, the shifts at 1.7 uA and the divider at 80 times R1's pair took 15 to
16 uA off at both hot corners (run U).
The gm-tracking share is set by two full pairs (z and zc), each of which needs
the whole gm, and R1's pair by R1 = 2606 ohm at 0.331 VDD. The supply row's
attempts and the sweep's view of the branches are in section 9.


5.2 gm R1'
----------

The stage's gm is measured from p alone with n held still, and R1' is R1 in
parallel with the output resistance at p, both from study_section. gm R1' is
0.913 to 0.936 at five corners and 0.972 at slow_cold (run R), against
0.961 to 0.979 in run A. The cascode gate shifts, the cascodes' well at the
tail and the larger replica lowered it, and the sizing takes the servo's
compression factor (0.988) from the measurement at tt of run T, so its
behavioural model gives 0.944 against 0.930 simulated in run R. The budget of
0.97 to 1.03 is missed. A servo ratio of 1.059
in place of 1.094 raised gm R1' to 0.961 to 1.000 (run Q) but put the phase at
slow to -95.74 degrees and the gain error there to 0.54 dB, because a low
gm R1' offsets both the excess phase (2.18 degrees at slow) and the conveyor's
gain of 1.07 at 30 MHz. The rows are kept, and the sizing reports the
budget's miss. The mismatch rows of section 6, which the servo's sigma sets,
come with the next study.


5.3 Window and saturation
-------------------------

The least saturation margins at 20 uA peak are listed in the following table
(run A, study_section, in mV, and run A2 for the shunt's copies, which left
every other figure of run A unchanged). A negative margin means that abs(VDS) falls
below the model's VDSAT at some instant of the swing.

.. list-table:: Saturation margins at 20 uA peak (run A)
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Device
     - Edge it bounds
     - tt
     - slow
     - fast
     - slow_passives_low
   * - Pair Z, device B (gate at n)
     - Falling
     - 102
     - 44
     - 168
     - 115
   * - NMOS cascode at n (stage)
     - Falling
     - 141
     - 38
     - 259
     - 120
   * - NMOS cascodes of the conveyor's copies
     - Falling
     - 196
     - 100
     - 303
     - 175
   * - PMOS cascode at n (stage)
     - Rising
     - 59
     - 32
     - 101
     - 46
   * - Tail of pair Z
     - Rising
     - 211
     - 117
     - 301
     - 257
   * - PMOS cascodes of the conveyor's copies
     - Rising
     - 408
     - 266
     - 567
     - 392
   * - Bottom devices of the conveyor's copies
     - None
     - -45
     - -53
     - -37
     - -5
   * - NMOS cascodes of the shunt's copies (run A2)
     - Falling
     - 177
     - 81
     - 283
     - 161
   * - Bottom devices of the shunt's copies (run A2)
     - None
     - 61
     - 60
     - 55
     - 90

In run A the pair's drains sat at the PMOS cascode gate (0.10 VDD) plus the
cascode's VSG, and the shorter, wider cascode (L 0.5 um near gm/ID 14) left the
pair 0.31 V of VSD at rest at tt and 0.28 V at slow (op_branches pair_vsd_v).
Every device of the stage then stayed saturated at the full swing at the locked
corners, and the window was 70 mV at slow, the narrowest of them. Section 5.8
gives the margins with the cascode gate shift. The conveyor's bottom
devices run below VDSAT by design of their low-voltage cascodes. The pair at w
and its copies share both gate voltages and cascode gates, so they stay
matched while their cascodes are saturated.

The least margins of the committed schematic at the six corners are listed in
the following table (run R, study_section, in mV, at the level of 0.331 VDD).

.. list-table:: Saturation margins at 20 uA peak (run R)
   :header-rows: 1
   :widths: 30 12 9 9 9 11 10 10

   * - Device
     - Edge it bounds
     - tt
     - slow
     - fast
     - slow_passives_low
     - slow_cold
     - fast_hot
   * - Pair Z, device B (gate at n)
     - Falling
     - 67
     - 41
     - 82
     - 64
     - 56
     - 73
   * - NMOS cascode at n (stage)
     - Falling
     - 150
     - 46
     - 266
     - 130
     - 147
     - 152
   * - NMOS cascodes of the conveyor's copies
     - Falling
     - 205
     - 95
     - 315
     - 220
     - 187
     - 223
   * - NMOS cascodes of the shunt's copies
     - Falling
     - 184
     - 77
     - 293
     - 201
     - 175
     - 203
   * - PMOS cascode at n (stage)
     - Rising
     - 219
     - 171
     - 295
     - 208
     - 424
     - 12
   * - Tail of pair Z
     - Rising
     - 260
     - 166
     - 344
     - 320
     - 29
     - 472
   * - PMOS cascodes of the conveyor's copies
     - Rising
     - 428
     - 258
     - 598
     - 476
     - 416
     - 439
   * - Bottom devices of the conveyor's copies
     - None
     - -60
     - -47
     - -57
     - -55
     - -15
     - -71
   * - Bottom devices of the shunt's copies
     - None
     - 54
     - 62
     - 46
     - 62
     - 16
     - 63


The narrowest margins are the tail's 29 mV at slow_cold and the PMOS
cascode's 12 mV at fast_hot, the NMOS cascode's 46 mV at slow, and the pair's
41 mV at slow. The window that study_section prints is 85 mV at slow_cold and
at fast_hot, and 208 to 377 mV at the other corners.

5.4 Conveyor
------------

The conveyor's loop gains are listed in the following table (run A,
study_conveyor).

.. list-table:: Conveyor loop (run A)
   :header-rows: 1
   :widths: 22 14 26 26 12

   * - Corner
     - Input (uA)
     - Loop gain at 1 MHz (dB)
     - Crossing (MHz)
     - Margin (deg)
   * - tt
     - -20, 0, +20
     - 39.2, 39.1, 40.0
     - 61, 99, 130
     - 61.6, 60.5, 54.7
   * - slow
     - -20, 0, +20
     - 37.4, 36.6, 37.4
     - 46, 63, 100
     - 53.4, 60.2, 59.6
   * - fast
     - -20, 0, +20
     - 41.0, 41.1, 42.0
     - 79, 138, 162
     - 62.4, 55.2, 51.8
   * - slow_passives_low
     - -20, 0, +20
     - 41.1, 40.4, 42.2
     - 88, 133, 191
     - 59.6, 57.7, 40.3

With the shunt, w is resistive and the loop falls from the gate node alone,
so the phase falls from 10 kHz in every case and the margin can be read
directly. It is 40 to 62 degrees against the 60 degree budget. The worst case
is slow_passives_low at +20 uA, where the NMOS output sinks the peak and the
loop crosses at 191 MHz. The loop gain at 1 MHz is only 37 to 42 dB, which
sets the input impedance at 81 to 191 ohm, and the conveyor's gain rises to
1.026 to 1.070 at 30 MHz, because w's capacitance works against the
conveyor's rising input impedance. The conveyor alone gives 0.03 to 0.26% of
THD at 20 uA peak.

The error amplifier's NMOS mirror is wider (W 6 um) with cascodes of W 8 um,
because the earlier W 2 um cascodes under the shared cascode gate left the
mirror in triode, which halved the amplifier's gm above about 50 MHz (run D).

5.5 Transconductance stage
--------------------------

The stage delivers 19.6 to 19.8 uA peak from a tail of 55 to 78 uA (peak over
tail 0.25 to 0.36, run A, study_stage), so it does not clip. Its THD share at
``out`` is 0.18 to 0.33% except at slow, where it is 0.59% against the 0.5%
budget, because the tail is smallest there (55 uA) and the pair's third
harmonic grows with the peak over tail. Most of the share reaches ``out``
through C1: the Z and C pairs see the same gates, so their own nonlinearity
cancels at ``out`` except through the current that C1 takes from n. On the
earlier stage, leaving C1 out of a copy of study_stage lowered the share at
tt from 1.70% to 0.46% (run D).

5.6 Tuning
----------

The tune bench draws -10 to +10 uA from ``tune`` after the trim at 27 C. The
poles of run A are listed in the following table, in MHz.

.. list-table:: Pole against the tune current (run A)
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - -10 uA
     - -5 uA
     - 0
     - +5 uA
     - +10 uA
     - Ratio
   * - tt
     - 8.40
     - 9.55
     - 10.02
     - 12.17
     - 20.00
     - 2.38
   * - slow
     - 6.66
     - 8.71
     - 9.61
     - 11.95
     - 19.00
     - 2.85
   * - fast
     - 9.56
     - 10.15
     - 10.34
     - 12.73
     - 20.97
     - 2.19
   * - slow_passives_low
     - 8.81
     - 9.44
     - 9.69
     - 9.85
     - 15.40
     - 1.75

The servo takes up a small tune current, so the response is flat near zero
and steep beyond, and it is flattest at slow_passives_low, where the ratio
misses the stretch row's 2.

5.7 Level of the input
----------------------

The error amplifier holds w at the level of the shunt's replica diode, not at
the reference level. ``in`` therefore sits 70, 111, 38 and 37 mV above the
reference level at tt, slow, fast and slow_passives_low (run A, op_branches
in_offset_mv). A section driven from another section's ``out`` holds that
output at this level, while the benches hold ``out`` at the reference level,
so the zc output's headroom in a cascade is not tested by this study.

On the committed schematic ``in`` sits 62 mV above 0.331 VDD at tt, 13 mV
above at slow_passives_low, 42 mV below at fast_hot and up to 184 mV above at
slow_cold (run AI). op_branches' in_offset_mv is taken against the servo
divider's tap vrc, which sits below 0.331 VDD (0.378 V at tt, run AI), so it
reads 81 to 303 mV over the ten corners (run AG).



5.8 Cascode gate shift
----------------------

With the cascode gates at a fixed share of VDD, the pair's drain follows VDD
while its source follows the reference level plus the pair's VSG. The pair and
its cascode share about VSG - VDSAT(pair) - VDSAT(cascode) - 3.5 I R1, and the
fixed gate puts that room at a different level at each corner: the PMOS
cascode at n fell 112 mV below its VDSAT at fast_hot and kept 32 mV at slow
(run G).

Each pair's cascode gates now sit one diode VSG below its own tail. The
devices of run H are listed in the following table, per pair (Z, C) and for
the servo's replica (R). In the committed schematic the cascodes sit in their
pair's tail well, the diode is W 3.78 um, and its sink copies the tail line
from the cascode bias's gate (vcnt) at 1.7 uA, so that the shift follows the
pair's current (section 9).

.. list-table:: Cascode gate shift
   :header-rows: 1
   :widths: 22 26 22 30

   * - Device
     - Nets (drain, gate, source, body)
     - Size (um)
     - Function
   * - SHIFTZ, SHIFTC
     - gz, gz, tz, tz (and gc, tc)
     - PMOS W 2.52, L 4
     - Diode from the tail to the cascode gate
   * - SHIFTSINKZ, SHIFTSINKC
     - gz, wn, vss, vss
     - NMOS W 4.02, L 4
     - Sink from the conveyor's reference, 1.9 uA at tt
   * - CSHIFTZ, CSHIFTC
     - gz to tz
     - MIM 12 x 12
     - Holds the gate to the tail above the diode's pole
   * - SHIFTR, SHIFTSINKR, CSHIFTR
     - rg from rt, as above
     - W 0.42, W 0.67, MIM 4.81
     - The replica's own shift at 1/6 scale, gating RCASA and RCASB

The pair's VSD is the diode's VSG less the cascode's VSG, and neither the
level nor the common-mode swing enters it. The diode's body is tied to its
source in its own n-well, because with the body at vdd the sizing's tables
spread the pair's margin over the six corners by 58 mV against 24 mV.
The cascodes' bodies stay at vdd. The shift current comes out of the tail,
which is sized for the pair's current plus the shift's (97.7 um against 95 um),
and the replica's tail scales with it. The error amplifier's cascodes and the
servo's current sources keep the divider's 0.10 VDD.

The sizing chooses the diode's width from the gm/ID tables at the six corners,
with the pair's current set for gm = 1/R at the corner's sheet resistance and
the sink's current from the reference core at that resistance. The width
centres the pair's margin at rest in 80 to 120 mV, or stays at the least width
that keeps the replica's diode at the kit's minimum. The tables give 89 to
114 mV, and run H gives 96 to 114 mV. The tables read about 15 mV high at
fast_hot, where the cascode's VSB is beyond the tables' 0.8 V.

The figures of runs G and H are listed in the following table. The saturation
margins are the least over the full swing, in mV.

.. list-table:: Cascode gate shift, before (G) and after (H)
   :header-rows: 1
   :widths: 28 6 11 11 11 11 11 11

   * - Figure
     - Run
     - tt
     - slow
     - fast
     - slow_passives_low
     - slow_cold
     - fast_hot
   * - Pair VSD at rest (V)
     - G
     - 0.307
     - 0.275
     - 0.340
     - 0.341
     - 0.278
     - 0.332
   * -
     - H
     - 0.225
     - 0.232
     - 0.213
     - 0.260
     - 0.192
     - 0.260
   * - Pair Z, device B
     - G
     - 102
     - 44
     - 168
     - 115
     - 108
     - 91
   * -
     - H
     - 64
     - 47
     - 78
     - 71
     - 70
     - 52
   * - PMOS cascode at n
     - G
     - 59
     - 32
     - 101
     - 46
     - 239
     - -112
   * -
     - H
     - 200
     - 134
     - 282
     - 179
     - 376
     - 12
   * - Tail of pair Z
     - G
     - 211
     - 117
     - 301
     - 257
     - 0
     - 400
   * -
     - H
     - 196
     - 105
     - 287
     - 241
     - -8
     - 376
   * - Window estimate (mV)
     - G
     - 161
     - 70
     - 269
     - 161
     - 108
     - -21
   * -
     - H
     - 260
     - 140
     - 361
     - 250
     - 62
     - 64
   * - Rout at n over R1
     - G
     - 194
     - 149
     - 232
     - 210
     - 209
     - 63
   * -
     - H
     - 165
     - 135
     - 194
     - 189
     - 170
     - 107
   * - gm R1'
     - G
     - 0.970
     - 0.961
     - 0.979
     - 0.972
     - 0.992
     - 0.954
   * -
     - H
     - 0.972
     - 0.967
     - 0.969
     - 0.971
     - 0.971
     - 0.979
   * - Phase at the pole (deg)
     - G
     - -94.15
     - -94.96
     - -93.65
     - -93.30
     - -97.28
     - -93.49
   * -
     - H
     - -94.19
     - -95.14
     - -93.31
     - -93.24
     - -96.60
     - -93.74
   * - Gain error (dB)
     - G
     - 0.191
     - 0.361
     - 0.150
     - 0.083
     - 1.215
     - 0.267
   * -
     - H
     - 0.205
     - 0.421
     - 0.093
     - 0.093
     - 1.065
     - 0.139
   * - THD at ``out`` (%)
     - G
     - 0.52
     - 0.94
     - 0.40
     - 0.23
     - 1.68
     - 0.53
   * -
     - H
     - 0.53
     - 0.87
     - 0.42
     - 0.25
     - 1.84
     - 0.28
   * - Stage's THD share (%)
     - G
     - 0.33
     - 0.59
     - 0.32
     - 0.18
     - 1.50
     - 0.56
   * -
     - H
     - 0.29
     - 0.48
     - 0.27
     - 0.17
     - 1.67
     - 0.20
   * - Supply current (uA)
     - G
     - 351.2
     - 302.8
     - 399.3
     - 469.3
     - 251.8
     - 467.4
   * -
     - H
     - 362.9
     - 312.7
     - 409.2
     - 484.6
     - 256.2
     - 492.0

Every device of the stage is now saturated over the full swing at every
corner but the tail at slow_cold, whose margin fell from 0 to -8 mV because it
carries more current. At fast_hot the cascode keeps 12 mV and the output
resistance at n rises from 63 R1 to 107 R1. The pair's margin at rest is 96 to
114 mV, which leaves 47 to 78 mV at the full swing. At 40 to 60 mV at rest the
pairs did not hold (section 7).

The supply grows by 4.4 to 24.6 uA. The shifts take 3.4 to 5.8 uA of it
(op_branches shift_ua, both pairs and the replica). The rest is pair current,
because at 0.19 to 0.26 V of VSD the pairs' gds is 35 to 48 uS against 24 to
31 uS before, and the servo raises the current to hold the effective gm
(30.7 uA per side at tt against 29.2 uA, 43.1 against 39.0 at fast_hot).
The servo's resistor went from 6.32 R1 to 6.56 R1 so that gm R1' at tt stays
at 0.97, and the sizing's compression factor follows (1.063).

Two rows that held in run G miss in run H. The supply at fast is 409.2 uA
against 400 uA (0.7 uA of margin before). The phase at slow is -95.14 degrees
against -95, because gm R1' now tracks over the corners (0.967 to 0.979
against 0.954 to 0.992) and no longer falls to 0.961 at slow, which is what
held the phase there before. gm R1' at tt can't be lowered to win it back,
since the budget of 3% puts it at 0.97 or more. At slow_cold the THD at
``out`` rises from 1.68% to 1.84%, while the phase, gain and input impedance
there improve.

The level was moved to 0.30 and 0.35 VDD (run I). Over that step the margin
of the NMOS cascode at n rose by 62 to 81 mV and the tail's fell by 55 to
68 mV, but pair B gained only 8 to 19 mV and the PMOS cascode lost 20 to
21 mV, through the body effect on VSG. The window that study_section prints
is therefore a lower bound where the pair or its cascode holds the least
margin (fast_hot in run H), and the room above the level there is three to
four times the cascode's margin.

6 Mismatch
==========

The rows under mismatch on the two sets of 30 samples at tt are listed in the
following table (runs B and C).

.. list-table:: Rows under mismatch at tt
   :header-rows: 1
   :widths: 28 26 26 20

   * - Row
     - Run B (CI seeds)
     - Run C (seed 2027)
     - Limit
   * - pole_mismatch (MHz)
     - 9.89 to 10.42, all inside
     - 9.87 to 10.10, all inside
     - 9 to 11
   * - phase_at_pole_mismatch (deg)
     - -104.41 to -88.93, 6 outside
     - -98.78 to -86.03, 11 outside
     - -95 to -85
   * - gain_flatness_mismatch (dB)
     - 0.11 to 3.38, 20 outside
     - 0.09 to 1.94, 21 outside
     - 0.5
   * - distortion_mismatch (%)
     - 0.27 to 1.80, 7 outside
     - 0.26 to 2.74, 10 outside
     - 1

The pole holds under mismatch, because the trim absorbs the servo's error.
The phase and gain do not, because the z and zc pairs, their mirrors, the
conveyor's copies and the servo's replica are separate devices whose offsets
are not trimmed. Sample 11 of run B is the worst in both. Before the servo's
replica was widened to 1/6 of a pair with 3 uA of drop, that sample also ran
the pole to 11.34 MHz at the top trim code (run D). The gain trims of section
10 bring the phase and the gain under mismatch within their limits on both
seed sets (run AD).


7 Tried and dropped
===================

The variants in the following table were simulated and dropped. The first
six belong to the earlier sizing and are described in the section's
datasheet. The rest are runs D, E and I, where the THD of a variant is the tran
bench's figure or ngspice's fourier of its last period, and the margins come
from a draft of the conveyor's loop bench.

.. list-table:: Variants tried and dropped
   :header-rows: 1
   :widths: 36 64

   * - Variant
     - Why it was dropped
   * - Constant-gm core for the stage's bias
     - gm R1 spread -12% to +16% over the corners and took pole, phase and
       gain out of their rows at fast and slow. Its start-up fault was not
       caught
   * - Smaller conveyor compensation capacitor
     - The conveyor oscillated at 24 to 56 MHz in a transient
   * - Three cells per side, 2 uA tail line, servo scale 12
     - The servo latched into a runaway state
   * - Plain replica mirror in the servo
     - The replica's output did not see the pair's cascoded drain voltage
   * - No source resistor in the tail line's driver
     - One mismatch sample fell into a second servo state (pole 19.9 MHz)
   * - Error amplifier's tail halved
     - The input impedance rose, and the supply fell by only 12 uA
   * - The earlier conveyor: RC nulling at both gate nodes (3 kohm and
       0.52 pF at gn), no shunt
     - The loop's margin was -19 to 33 degrees, with the phase rising at
       -20 and 0 uA because w coupled into the PMOS cascode gate and back to
       gp through the output devices' Cgd. The tran bench showed bursts near
       40 MHz while the PMOS output sourced the peak, the conveyor alone gave
       0.30 to 4.83% of THD and the section 1.21 to 6.27%, and the input
       impedance was 166 to 756 ohm
   * - Larger gate-node compensation (CCN and CCP 16 to 48 um, 1.5 to 6 kohm)
     - The bursts stopped at 32 um and above, but the margin stayed at -2 to
       66 degrees and the input impedance rose to 735 to 5778 ohm, with
       gain_flatness up to 1.62 dB at slow
   * - Class-AB control current three times larger, floating devices three
       times wider
     - Bursts remained at tt and slow
   * - Split drive of the two gate nodes, or the amplifier's output moved to
       gp
     - Each node got half of the amplifier's current (input impedance 425 to
       730 ohm) and the margin stayed negative, or -14 to -53 degrees
   * - Capacitor across the class-AB link, smaller output PMOS
     - The crossing moved to 200 to 350 MHz and the margin stayed at -36 to
       +25 degrees
   * - A class-AB follower in place of the error amplifier
     - Stable, but only 30 to 38 dB of loop gain, input impedance up to
       2.9 kohm and a 1.7 uA offset
   * - A shunt coupled through a MIM, a self-biased shunt, uncascoded shunt
       copies, shunt devices of L 1 um
     - Margin only 15 to 33 degrees, an uncontrolled shunt current (0.86 uA
       at tt), gain_flatness 0.44 dB at slow, and gain 1.15 at 30 MHz
   * - The earlier stage: pair L 0.35 um (W 40 um per side), cascodes L 1 um
       gated at 0.05 VDD
     - The pair's B device fell 45 mV below VDSAT at tt and 111 mV at slow
       near the negative peak of n, and the stage's THD share was 0.59 to
       4.05%
   * - Stage cascodes of L 1 um near gm/ID 14, or L 0.6 um with the NMOS
       mirror at gm/ID 15
     - The extra capacitance put the phase at -96.1 to -97.2 degrees, or the
       NMOS cascode at n fell 17 mV below VDSAT at slow
   * - A cascode gate that follows n through 0.6 pF, a tail gate driven
       capacitively from the pair's drains
     - Each alone lowered the THD share at slow to 0.59 to 0.73%, but both
       together raised the second harmonic to 2 to 3%, and each needs about
       1 pF and a 300 kohm to 1 Mohm bar per section
   * - Pair at gm/ID 12 and 12.5
     - Section THD at slow 0.72% and 0.85%, but supply current 421 to 534 uA
       at fast and slow_passives_low
   * - Pair at gm/ID 13
     - Section THD 1.06% at slow
   * - Servo replica at 1/4 with 4 uA, or at 1/8 with 3 uA
     - Supply current 405 uA at fast, or phase -95.5 degrees at slow
   * - Servo ratio 1.05, or the error amplifier's tail back at 16 uA
     - Phase -95.05 degrees at slow and 401 uA at fast, or input impedance
       204 ohm at slow
   * - Cascode gate shift at 40 to 60 mV over the pair's VDSAT at rest
       (diode W 3.3 um, servo ratio of run G)
     - The pair kept -32 to 74 mV at rest and fell to -69 mV at the full
       swing at fast_hot. Its gds rose to 51 to 189 uS, the servo's replica,
       unbalanced by its drop, left saturation at slow_passives_low and
       fast_hot (-7 and -54 mV), and the servo raised the pair current to 74
       uA per side at fast_hot. gm R1' was 1.03 to 1.11 and the supply 397
       to 635 uA
   * - Cascode gate shift at 0.11 to 0.14 V over VDSAT at rest, with 1.2
       times the shift current
     - The PMOS cascode at n fell 6 to 15 mV below VDSAT at fast_hot, for
       only 0.5 to 9.7 uA less supply
   * - MIM from the gate node to the tail of 3 um or 24 um, in place of
       12 um
     - Between the two, the phase moved by 0.03 to 0.06 degrees, the THD at
       ``out`` by 0.03% or less and Cp by 0.7 to 2.5 fF, so the middle size
       is kept
   * - Tails 15% wider (gm/ID 10.5)
     - THD at ``out`` of 1.78% at slow_cold against 1.84%, which wins back
       only a third of what the shift costs there


8 Tightest budgets
==================

The supply current is the tightest budget: every branch is above its share,
the row misses at slow_passives_low and fast_hot by about 50 uA, and the
margin at fast is 0.9 uA (run R). With the changes of section 10 the row
misses by 19 and 23 uA and the margin at fast is 26 uA (run AD), and the
other rows at slow_cold but the distortion hold. The slow and cold corner comes next, where
the phase, the gain, the distortion and the input impedance miss with the
conveyor's loop and current (section 9.5). The phase at slow is 0.20 degrees
inside its limit, held there by a gm R1' below its own budget (section 5.2).
The conveyor loop's margin (52 to 59 degrees) and its gain at 30 MHz (1.03
to 1.12) miss their budgets at every corner. The output resistance at n and
p, the R1 Cp pole and the conveyor's THD hold with margin.

The crossings fast_hot_low and fast_passives_high, the planted faults of the
halved pair and the shortened R1, and the margins table over corners,
crossings and samples belong to the next issue.


9 Design point
==============

9.1 Sweep
---------

``altphase-sizer size allpass`` sweeps R1 (2400 to 4400 ohm) and the pairs'
gm/ID (12 to 17) with the gm/ID tables (src/altphase_sizer/sizing/point.py).
At each point the pair's width follows from gm = 1/R1 at tt, and the servo
then holds the stage's gm R1 at its measured 0.944 at every corner, so the
pair's current at each condition follows from the tables. The budgets of each
point are listed in the following table.

.. list-table:: Budgets of the sweep
   :header-rows: 1
   :widths: 22 26 52

   * - Budget
     - Limit
     - Figure
   * - Supply (S)
     - 380 uA
     - The larger of slow_passives_low and fast and hot at 1.65 V, with the
       servo's gm 21.9% high (3 sigma of the 7.3% that the servo at 16 times
       the area reaches, run AD) and R1 trimmed 17.5% down, the top of its
       trim. The conveyor and its reference are taken from run J. Before run
       AD the sweep took 3 sigma of the 4% that DR-32 expected and R1 15%
       down
   * - Window (W)
     - 50 mV
     - The least, over the six corners and the crossings fast_hot_low (ff,
       1.35 V, 85 C, low) and fast_passives_high (ff, 1.35 V, -40 C, high),
       of the level's room between the NMOS LV cascode at n and the tail,
       and of the room that the pair and its cascode share under the tail
   * - Shared level (L)
     - 50 mV
     - The room of the one share of VDD that lies in every window, in volts
       at 1.35 V. The level is set in its middle
   * - Capacitance on p (C)
     - 1/(2 pi 600 MHz R1)
     - The pairs' gate capacitance at tt and 32 fF of the rest of p
   * - THD share (T)
     - 0.5%
     - The pair's third harmonic at 20 uA peak at slow_cold from the tables'
       DC transfer, times abs(s/(s + wp)) at 3 MHz (0.287), times 1.9, the
       ratio of the simulated share to that estimate at the corners whose
       window holds (runs H and N)

The terms that the model can't derive (the stage's gm over the pair's, the
servo's and shifts' share of the stage's current, and a correction of each
window edge) are means over runs H, M, N and R, with their spread given in the
sizing's source. The model is compared with run R in tests/test_point.py, at
the chosen point and level. Its figures and run R's are listed in the
following table (model / run R). The model reads the stage's branch 14% high
at fast_hot and the THD share 37% low at slow_cold, where the tail's margin
is 29 mV and its current follows the common mode. At fast_hot the share
estimate is 0.04% against 0.23%, because the pair's third-order term nearly
cancels in the tables' DC transfer there, so the estimate is a budget at
slow_cold only. The capacitance on p is 74.4 fF in the model against 82.3 fF
from study_section at tt.

.. list-table:: Model against the schematic at the chosen point (model / run R)
   :header-rows: 1
   :widths: 18 14 14 14 14 13 13

   * - Corner
     - Tail margin (mV)
     - NMOS cascode margin (mV)
     - Pair and cascode room (mV)
     - Stage branch (uA)
     - R1's pair (uA)
     - THD share (%)
   * - tt
     - 269 / 260
     - 139 / 150
     - 269 / 286
     - 144.9 / 139.9
     - 127.8 / 127.5
     - 0.37 / 0.38
   * - slow
     - 175 / 166
     - 44 / 46
     - 215 / 213
     - 134.5 / 135.5
     - 97.7 / 98.8
     - 0.41 / 0.50
   * - fast
     - 355 / 344
     - 242 / 266
     - 347 / 377
     - 147.6 / 139.0
     - 169.7 / 167.0
     - 0.51 / 0.35
   * - slow_passives_low
     - 323 / 320
     - 147 / 130
     - 246 / 272
     - 197.4 / 183.1
     - 159.5 / 161.0
     - 0.19 / 0.24
   * - slow_cold
     - 43 / 29
     - 127 / 147
     - 485 / 480
     - 101.7 / 108.8
     - 104.0 / 104.8
     - 0.82 / 1.31
   * - fast_hot
     - 465 / 472
     - 147 / 152
     - 63 / 85
     - 206.8 / 181.8
     - 159.5 / 157.5
     - 0.04 / 0.22

9.2 Region
----------

The sweep's grid is listed below as the sizing report prints it (command
``altphase-sizer size allpass --point 2600,12.8``, which also draws each
budget's margin over the grid in build/size/allpass_region.png). Each entry
names the budgets that the point misses.

::

   gm/ID \ R1   2400   2800   3200   3600   4000   4400
            12    SWT    SWT   SWLT   SWLT   SWLT    WLT
            13    SWT    SWT   SWLT   SWLT    WLT    WLT
            14    SWT    SWT    SWT   SWLT    WLT    WLT
            15    SWT    SWT    SWT    WLT    WLT   WLCT
            16    SWT    SWT    SWT     WT   WLCT   WLCT
            17    SWT    SWT    WCT    WCT   WLCT   WLCT

No point holds every budget. The window misses at every point, because the
room of the pair and its cascode at fast_hot_low (ff, 1.35 V, 85 C, the
crossing with the lowest VSG and the highest VDSAT) stays below 50 mV, and the
THD share at slow_cold misses everywhere too:
the servo lowers the tail where gm/ID rises, and even the pair sized for
gm/ID 12 at 2400 ohm delivers its 20 uA peak from 48 uA of tail at slow_cold,
with a share estimate of 0.69%. A lower R1 or a lower gm/ID buys tail current
but breaks the supply, which holds only where the tail at slow_cold is 28 uA
or less (R1 from 3600 ohm at gm/ID 15 and up, or 4000 ohm at gm/ID 14), and
there the share estimate is 2.5% or more. The sizing
therefore stops without a point (tests/test_sizing.py), and the Makefile
sizes the section at a chosen one.

9.3 Chosen point
----------------

The section is sized at R1 2600 ohm and gm/ID 12.8, the drawn pair's point,
because the phase and the distortion rows at the locked corners hold there
and not at the points that save supply (section 9.4). The point misses the
supply budget (524 uA with the trims as the sweep took them before run AD,
587 uA with the servo's and R1's figures of run AD and the conveyor's of run
AK, 465 and 479 uA untrimmed in the model,
430 uA at both in run R), the THD share (0.82% in the model, 1.31% in run R),
and the window at fast_hot_low (31 mV, a crossing that is not a corner yet).
Its windows and the level of 0.331 VDD are listed in the following table
(sizing report, and the window that study_section prints in run R).

.. list-table:: Windows at the chosen point
   :header-rows: 1
   :widths: 22 10 18 16 14 20

   * - Condition
     - VDD (V)
     - Model window (V)
     - Level (V)
     - Model width (mV)
     - study_section window (mV, run R)
   * - tt
     - 1.50
     - 0.358 to 0.765
     - 0.497
     - 269
     - 286
   * - slow
     - 1.35
     - 0.403 to 0.622
     - 0.447
     - 215
     - 208
   * - fast
     - 1.65
     - 0.304 to 0.901
     - 0.546
     - 347
     - 377
   * - slow_passives_low
     - 1.65
     - 0.400 to 0.869
     - 0.546
     - 246
     - 272
   * - slow_cold
     - 1.35
     - 0.320 to 0.490
     - 0.447
     - 170
     - 85
   * - fast_hot
     - 1.65
     - 0.400 to 1.011
     - 0.546
     - 63
     - 85
   * - fast_hot_low
     - 1.35
     - 0.402 to 0.736
     - 0.447
     - 31
     - not run
   * - fast_passives_high
     - 1.35
     - 0.320 to 0.638
     - 0.447
     - 314
     - not run

The model's width at fast_hot and fast_hot_low is the room of the pair and its
cascode, and study_section's window is the sum of the least falling and rising
margins, so the two differ where the pair's room or the tail's margin binds.

9.4 Supply attempts
-------------------

The supply row misses at slow_passives_low and fast_hot, and the attempts to
close it are listed in the following table with the rows they cost.

.. list-table:: Supply attempts
   :header-rows: 1
   :widths: 30 22 48

   * - Attempt
     - Supply at slow_passives_low and fast_hot (uA)
     - Result
   * - Conveyor reference without a resistor (run J)
     - 436.1 and 440.6, from 469.3 and 467.4
     - Kept. The input impedance at slow stayed at 187 ohm
   * - Pairs at gm/ID 15 with three cells per side, R1 3130 ohm (run L)
     - 399.6 and 396.8, plain tail
     - Dropped. The phase at tt fell to -95.63 degrees and the THD at slow
       rose to 1.68%
   * - Level at 0.303 VDD with cascodes at gm/ID 16 (run M)
     - 445.1 and 445.9
     - Dropped. The NMOS cascode at n kept 9 mV at slow, and the THD at slow
       rose to 1.02% and the phase there fell to -95.66 degrees
   * - Reference core at half current, cascode gate feed at 1.5 uA, shifts
       at 1.7 uA, divider at 80 times R1's pair (run U, 18 variants)
     - 432.2 and 433.0, from 447.6 and 449.2
     - Kept. Every other variant that took current off the tails or R1's
       pair raised the THD at slow above 0.93% or at slow_cold above 1.43%
   * - The committed schematic (run R)
     - 430.2 and 429.9
     - The cascode gate shifts cost about 10 uA over run J (section 5.1), and
       the servo's larger replica lowered gm R1' and the tails

9.5 Slow and cold
-----------------

At slow_cold the phase (-96.77 degrees), the gain (0.90 dB), the distortion
(1.40%) and the input impedance (327 ohm) miss (run R). The conveyor draws 47
uA there against 74 uA at tt, although its reference holds 3.0 uA against 3.1
uA, its loop crosses at 32 MHz against 110 MHz at tt, and its gain is 1.12 at
30 MHz, which together set the input impedance, the excess phase (3.12
degrees) and the gain at high frequency. The stage's share of THD is 1.31%,
with its tail 29 mV above VDSAT at the full swing, so that its current follows
the common mode. The conveyor alone gives 0.37%.

The conveyor's operating point at slow_cold (run S, ``signoff sim
signoff/allpass.toml op ac tran op_branches study_conveyor study_section
--schematic --samples 0`` and op points of each variant on a branch) shows why
it is weak there. w sits at the shunt replica's VGS (0.632 V), and the error
amplifier's PMOS pair needs 0.677 V of VSG above it, which leaves its tail 40 mV
against a VDSAT of 170 mV, so the tail carries 5.3 uA of its 16.7 uA. The PMOS
class-AB stack (1.347 V) no longer fits in 1.35 V, so FLOATP is off, and the
floating pair has 69 mV, so FLOATN is in triode and the NMOS output device
carries 0.64 uA against 5.2 uA at tt. The loop gain at 1 MHz falls from 38.7
to 30.1 dB and its crossing from 91 to 31 MHz. The conveyor variants that were
tried are listed in the following table (figures at slow_cold, run S).

.. list-table:: Conveyor variants at slow_cold (run S)
   :header-rows: 1
   :widths: 34 10 10 10 9 9 18

   * - Variant
     - zin_ohm
     - phase_deg
     - gain_error_db
     - thd_pct
     - Loop margin (deg)
     - Loss elsewhere
   * - Error amplifier's pair W 24 um, L 0.35 um
     - 150
     - -95.51
     - 0.549
     - 1.44
     - 34
     - fast_hot zin 308 ohm
   * - The same, no amplifier cascodes, larger outputs, floats and stack
       diodes matched in L and density
     - 145
     - -95.47
     - 0.423
     - 1.40
     - 17
     - zin 215 to 467 ohm at the other corners
   * - Larger outputs, long floats, output replicas cascoded
     - 111
     - -95.35
     - 0.547
     - 1.42
     - 25
     - fast_hot zin 235 ohm, 454 uA
   * - A local low-VDSAT PMOS line for the amplifier's tail, a MIM from gp to gn
     - 148
     - -95.66
     - 0.732
     - 1.40
     - 48
     - fast_hot zin 277 ohm
   * - A 12 uA amplifier tail on the local line, long floats
     - 196
     - -95.89
     - 0.556
     - 1.44
     - 57
     - 401.7 uA at fast, phase -95.05 degrees at slow
   * - Amplifier pair W 48 um with a 12 uA tail, matched floats
     - 200
     - -96.32
     - 0.886
     - 1.45
     - 48
     - 401.0 uA at fast, phase -95.15 degrees at slow
   * - Amplifier pair W 24 um, L 0.35 um, wider cascodes and mirror
     - 147
     - -95.49
     - 0.562
     - 1.44
     - 27
     - fast_hot zin 238 ohm

No variant closed the phase and gain at slow_cold without losing the input
impedance at fast_hot, the supply at fast or the loop's margin, and none moved
the distortion, which the stage sets. A conveyor whose output pair, class-AB
stack and error amplifier fit at 1.35 V and -40 C needs output devices at lower
density, replicas that match the floats' VDS without a tall stack, an
amplifier cascode gate that follows its tail, and a new compensation, which is
left to the next study of the conveyor.

9.6 Levers tried
----------------

The window levers of the specification's architecture (section 3.3) and the
other levers listed in the following table were built and simulated, and were
not kept.

.. list-table:: Levers not kept
   :header-rows: 1
   :widths: 34 66

   * - Lever
     - Result
   * - Pairs' bodies at their common source in their own n-well (run K)
     - VSG fell only 33 mV at slow_cold, because the tail already sits 0.17 V
       below vdd there, while the pair lost as much VSD under cascodes gated
       at 0.10 VDD. With the cascode gates on the tail (section 5.8), the
       sweep's model puts the room of the pair and its cascode at fast_hot
       at -5 to -60 mV with the tie, against 60 to 130 mV without it
   * - Class-AB tail, abs(I_A - I_B) sensed at the mirror diodes and added to
       both tails with k of 0.3 (run L)
     - The stage's THD share fell from 0.33 to 0.18% at tt and from 1.50 to
       1.31% at slow_cold, whose rest is second harmonic from the tail's
       headroom. It added 1.1 to 5.2 uA, took 0.02 degrees off the phase at
       slow, and up to 6.4 uA of added tail at rest in 10 mismatch samples.
       Ported to the committed schematic (run V), it raised the share at slow
       from 0.50 to 0.55% and the THD there from 0.87 to 0.91%, lowered the
       THD at slow_cold from 1.40 to 1.35% only, and added 3 to 5 uA
   * - Cascodes at gm/ID 16 (run M)
     - The phase at slow was -95.66 degrees, against -94.95 degrees with
       cascodes at gm/ID 14 and the rest alike
   * - Tail at gm/ID 10 in place of 14 (run M)
     - With the rest as in run M, the phase at slow_cold fell from -97.36 to
       -97.63 degrees and the THD at slow rose from 1.02 to 1.21%
   * - Servo ratio 1.059 for gm R1' near 0.975 (run Q)
     - The phase at slow fell to -95.74 degrees and the gain error there
       rose to 0.54 dB

9.7 Halved pair
---------------

With W of the drawn pair cells halved and the servo's replica, R1 and the
trims as they are (run P), the pair's gm falls 25 to 27% at the six corners
(op_branches pair_gm_us, from 386 to 289 uS at tt and from 336 to 253 uS at
slow), more than the 11 to 22% that halving W alone takes off, because the
halved pair's VSD margin falls from 81 to 30 mV at slow. The slow corner's code
goes from 5 to 0 and its pole to 8.38 MHz, so the pole row catches the fault
there. At slow_cold the code also goes to 0 but the pole stays at 9.27 MHz,
and the other corners trim it in (codes 3, 12, 13 and 12). The gain error
reaches 1.6 to 2.7 dB at every corner. The fault's entry comes with the
planted faults.

9.8 Servo under mismatch
------------------------

With the new reference and the cascode gate shifts, one of signoff's 30
samples at tt took the servo's gm 49% high and its pole to 14.88 MHz at the
top code, and a second to 12.60 MHz, where runs B and F kept every pole at
9.89 to 10.42 MHz. A mismatch run with ``mult=1e12`` on one group of the
servo's devices at a time (run T) put the pair's current at 20.5 to 88.3 uA
per side with every group drawn, 21.6 to 48.5 uA without the replica pair's
mismatch, 21.8 to 51.4 uA without its NMOS mirror's, and unchanged without
the drop and comparison sources'. The replica pair was therefore drawn with
W and L twice a sixth of the stage's (16 um, 1 um), and its mirror with W and L
four times (28.6 um, 4 um), which gave 22.2 to 41.6 uA on the same draws. The
longer replica lowered gm R1', and the servo ratio came down from 1.094 to
1.0466 to hold it. On the committed schematic (run R) the pole holds at 9.88 to
10.13 MHz over the 30 samples, while the phase misses in 8 samples (down to
-100.4 degrees), the gain in 18 (up to 1.89 dB) and the THD in 9 (up to 1.65%),
which section 10 takes up.



10 Gain and phase under mismatch
================================

10.1 Attribution
----------------

The C1 trim holds the pole under mismatch, but the gain at each end of the
band rests on matches that it does not touch. At 10 kHz the gain is
-(gm_C/gm_Z) a_n, and well above the pole it is gm_C R1' a_p, where a_p and
a_n are the conveyor's copy gains to p and n and R1' is R1 with every output
resistance at p. The attribution bench (``python -m
altphase_sizer.measure.attribution``, run by ``signoff sim ... attribution``)
splits the conveyor's p and n pins and C1 from their nodes with 0 V probes
in a copy of signoff's netlist, and benches/study_terms.sp reads the terms at
10 kHz from the probes' currents. out is held by its load, so its current over
the pair's input is gm_C alone, while the z output's current also carries the
output conductance at n. With that definition the two low-frequency terms
give the gain at 10 kHz exactly. The bench runs the three trim searches first,
measures the terms, and measures them again with both gain trims at code 8,
as the section leaves the servo and the matches. It repeats the run once for
each device group of the following table, with ``mult=1e12`` on every kit
device of the group, which removes that group's mismatch and keeps every
other draw of the sample. The decks take the kit's start-up settings of
signoff's own runs (``ngbehavior=hsa``), so that a seed draws signoff's sample
of the same number.

.. list-table:: Device groups of the attribution
   :header-rows: 1
   :widths: 20 80

   * - Group
     - Devices whose mismatch is removed
   * - servo
     - The gm servo: replica pair, its tail, cascodes, shift and NMOS mirror,
       the drop's source and copy, the servo resistor
   * - pairs
     - The drawn input pair cells of Z and C
   * - stage
     - The stage but its pair cells: tails and slices, cascodes, shifts,
       NMOS mirrors
   * - conveyor
     - The conveyor: error amplifier, class-AB control, output pair and
       copies, shunt, cascode gate diodes
   * - bias, r1, c1
     - The tail line and the conveyor's reference, R1 with its trim, C1
       with its bank
   * - Parts
     - The conveyor's NMOS and PMOS output devices, their NMOS and PMOS
       cascodes, the shunt, the error amplifier, the class-AB control, and
       the servo's replica pair, its mirror, the drop's sources, its tail and
       shift, its resistors, each apart

The same script runs the tran bench in place of the terms (``--bench thd``)
and takes the THD of each group's run. Its figures are checked in
tests/test_attribution.py against the gain at 10 kHz of the same run (20
log10 of the low-frequency term), against gm R1' of study_section, and
against the copy gains of study_conveyor, at tt (tests/cases/attribution).
The second seed set is that of run C (``--seed 2027``).

10.2 Before the changes
-----------------------

The sigma of each term over the 30 samples at tt of run R's schematic, with
every group drawn and with one group's mismatch removed, is listed in the
following table (run W, CI seeds and seed 2027).

.. list-table:: Sigma of the gain terms before the changes, in % (run W)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Removed
     - gm_C R1'
     - gm_C/gm_Z
     - a_p
     - a_n
     - Low end
     - High end
   * - none
     - 9.48, 8.48
     - 1.53, 1.47
     - 3.04, 2.36
     - 2.06, 2.83
     - 2.61, 3.62
     - 10.16, 9.05
   * - servo
     - 1.31, 1.65
     - 1.55, 1.46
     - 3.04, 2.36
     - 2.06, 2.83
     - 2.62, 3.60
     - 2.87, 2.90
   * - stage
     - 9.41, 8.50
     - 0.15, 0.15
     - 3.04, 2.36
     - 2.06, 2.83
     - 2.08, 2.81
     - 10.23, 9.04
   * - conveyor
     - 9.50, 8.46
     - 1.53, 1.47
     - 0.01, 0.01
     - 0.01, 0.01
     - 1.53, 1.47
     - 9.50, 8.46
   * - pairs, bias
     - 9.36 to 9.52, 8.50 to 8.55
     - 1.52 to 1.55, 1.50 to 1.52
     - 3.04 to 3.06, 2.36 to 2.37
     - 2.06, 2.82 to 2.83
     - 2.59 to 2.62, 3.65 to 3.68
     - 10.20, 9.08

The servo sets the high end, the conveyor's copies both ends, and the
stage's tails and mirrors the ratio gm_C/gm_Z. The input pairs, the bias, R1
and C1 add nothing that shows in 30 samples. With a budget of 1.2% at each
end, no match is within reach of area alone, so both ends are trimmed.

10.3 Servo
----------

The servo's replica pair and the drop's source and its copy were drawn at
four times W and L of a sixth of the stage's pair and of the reference's
copy (32/2 and 16/8), and the replica's NMOS mirror stays at four times
(28.55/4), so every device that a mismatch run named is at 16 times the area
of the first schematic, at the same W/L and the same drop. gm_C R1' with the
gain trims at code 8 then has a sigma of 7.30% on the CI seeds (run AB),
against 9.48% before (run W), not the 4% that the design description expected.
Removing the mismatch of the replica pair alone leaves 4.88%, and of its
mirror alone 4.83%, while the drop's sources, the replica's tail and shift
and the servo's resistors change nothing that shows (run AC, 30 samples). The
pair and its mirror therefore share the error about equally. At eight times
W and L of both (64/4 and 57.05/8) the servo held the stage's tails far above
their value at the fast and hot corners: the supply reached 489 uA at
slow_passives_low and the THD 6.7 to 20.8% at fast, fast_hot and
slow_passives_low (run AE), so that size was dropped. R1's trim takes up the
7.3% (section 10.4).

10.4 Gain trims
---------------

Both ends of the band are trimmed, the low end first, as a part is trimmed at
test (the datasheet's section 2.3 gives the circuits). The C pair's tail
moves gm_C alone in steps of 2.5% of its drawn width, which trims
(gm_C/gm_Z) a_n. R1 moves in steps of 2.5% of its value, from 1.20 R1 at code
0 to 0.825 R1 at code 15, with Ra and Rb changed together by series segments
at their rail ends, which trims gm_C R1' a_p. The first build stepped R1 by
2%, 1.16 to 0.86 R1, and one sample of 30 on the CI seeds took code 15 and
still missed the gain (0.59 dB) and the phase (-95.02 degrees) (run AA), so
the step was widened. The searches run at 27 C with C1 at code 16: the C
pair's code for the gain at 10 kHz nearest 0 dB, R1's code for the gain at
three times the pole target nearest 0 dB, and then C1's code for the pole.
Each is a successive approximation with a check of the neighbours (4 or 5
AC analyses for a gain trim, 5 or 6 for C1), and measure/trim.py checks each
log after the run.

10.5 Distortion under mismatch
------------------------------

On run R's schematic the worst samples of the CI seeds were sample 8 (1.65%)
and sample 2 (1.63%). With the conveyor's mismatch removed they fell to 0.77
and 0.67%, and with only its NMOS output cascodes' mismatch removed to 0.77
and 0.51% (run X). The NMOS output devices at w, p and n (6/0.5) left
saturation by 15 to 71 mV at the full swing (run R, study_section's fixed
margins), so the offsets of their cascodes moved each copy's current at the
peaks of one polarity. The following table lists the copies of run X, each
on the two samples and at tt without mismatch.

.. list-table:: THD of the conveyor's copies, in % (run X)
   :header-rows: 1
   :widths: 40 15 15 15

   * - Copy
     - Sample 8
     - Sample 2
     - tt
   * - Run R's schematic
     - 1.65
     - 1.63
     - 0.62
   * - V1, NMOS cascode gate diode at 0.6 um (1.2 um before)
     - 1.01
     - 0.77
     - 0.40
   * - V2, V1 and NMOS output devices at 9/0.5
     - 0.94
     - 0.75
     -
   * - V3, V1 and NMOS cascodes at 12/1
     - 0.95
     - 0.70
     - 0.39
   * - V4, NMOS cascodes at 12/1 alone
     - 1.01
     -
     -
   * - V6, V1 with NMOS output devices at 12/1 and PMOS at 14/0.7
     - 0.73
     - 0.62
     - 0.39

Copy V6 kept the gate nodes' capacitance (the NMOS devices took four times
their area, the PMOS devices half of theirs) and lowered the input impedance
at slow_cold from 325 to 237 ohm, and it went into run Y with the servo and
the gain trims. On run Y's 30 samples the worst were sample 7 (1.46%), 17
(1.36%) and 20 (1.30%). The conveyor's mismatch removed took them to 0.76,
0.64 and 0.62%, and its NMOS output devices' alone took sample 7 to 0.66% (run
Z). Those devices now held their room, but the PMOS devices left saturation
by 37 to 52 mV at the full swing, and the NMOS cascodes had little room left
at slow (-41 mV). The NMOS cascode gate diode was set to 0.8 um and the PMOS
cascode gate diode to 0.42 um (Z1), which took samples 7 and 17 to 1.00 and
1.02%. NMOS output devices at 17/1.4 (Z2) took them to 0.83 and 0.90% and at
24/2 (Z3) to 0.71 and 0.79%, but Z3 raised the gain error at slow_cold to 0.92
dB, and Z2, committed as run AA, raised the input impedance at slow to 221
ohm, because the gate nodes carry the loop's compensation. A smaller
compensation capacitor (4 and 3 um in place of 6 um) left it at 207 and 202
ohm. The NMOS devices went back to 12/1 (run AB, 170 ohm at slow), where
sample 6 of the CI seeds reached 2.36%. That sample fell to 0.47% with the
conveyor's mismatch removed and to 0.60 and 0.66% with that of its error
amplifier or its class-AB control removed, and to 0.61% with the PMOS cascode
gate diode at 0.6 um and 0.94% at 1 um (run AC). The committed schematic has
0.6 um (run AD). At 0.6 um samples 2, 11 and 17 of run AB stay at 1.05, 1.06
and 1.10%, and sample 17's THD falls to 0.73% without the conveyor's mismatch,
to 0.79% without its NMOS output devices' and to 0.93% without the input
pairs' (run AC).

10.6 Results
------------

The rows at the six corners of run AD's schematic, before the conveyor's
compensation of section 10.9, are listed in the following table (run AD, and
run AF for the gain error). Every trimmed bench
chose the C pair's code 9 and R1's code 7 at every corner, since a part is
trimmed at 27 C.

.. list-table:: Rows at the six corners (run AD)
   :header-rows: 1
   :widths: 22 10 10 10 12 10 10 16

   * - Row
     - tt
     - slow
     - fast
     - slow_passives_low
     - slow_cold
     - fast_hot
     - Limit
   * - supply_current (uA)
     - 333.0
     - 298.2
     - 373.5
     - 418.7
     - 250.2
     - 422.7
     - 400
   * - start_up (us)
     - 1.07
     - 1.45
     - 0.97
     - 1.22
     - 1.88
     - 1.07
     - 10
   * - pole (MHz)
     - 9.98
     - 9.76
     - 10.40
     - 9.60
     - 10.27
     - 9.65
     - 9 to 11
   * - phase_at_pole (deg)
     - -92.86
     - -93.90
     - -92.51
     - -91.74
     - -93.79
     - -91.98
     - -95 to -85
   * - gain_flatness (dB)
     - 0.19
     - 0.15
     - 0.14
     - 0.32
     - 0.38
     - 0.23
     - 0.5
   * - distortion (%)
     - 0.46
     - 0.65
     - 0.40
     - 0.27
     - 1.55
     - 0.25
     - 1
   * - input_impedance (ohm)
     - 131
     - 170
     - 99
     - 126
     - 179
     - 156
     - 200
   * - pole_tuning
     - 2.40
     - 3.15
     - 2.25
     - 1.82
     - 2.73
     - 2.10
     - 2 (stretch)
   * - C1 code
     - 12
     - 3
     - 25
     - 26
     - 3
     - 25
     - 0 to 31

Against run R the phase, gain and input impedance rows now hold at
slow_cold, where R1's code takes out part of the conveyor's gain at 30 MHz
and the input impedance fell with the PMOS output devices' gate
capacitance. The supply fell by 7 to 12 uA at every corner. The THD fell at
five corners, where the conveyor's share dropped (0.17 to 0.05% at tt,
study_conveyor), and rose at slow_cold from 1.40 to 1.55%, where the stage's
share alone is 1.56%: the longer replica holds the stage's tails at 80.7 uA
there against 91.3 uA in run R (op_branches). The C1 code at slow and
slow_cold went from 5 to 3, because the stage's gm is about 2% lower.

The rows under mismatch on the two seed sets are listed in the following
table (run AD, and run AF for the gain error, which is unchanged).

.. list-table:: Rows under mismatch at tt (runs AD and AF)
   :header-rows: 1
   :widths: 28 26 26 20

   * - Row
     - CI seeds
     - Seed 2027
     - Limit
   * - pole_mismatch (MHz)
     - 9.86 to 10.13, all inside
     - 9.90 to 10.12, all inside
     - 9 to 11
   * - phase_at_pole_mismatch (deg)
     - -94.43 to -91.23, all inside
     - -94.37 to -91.56, all inside
     - -95 to -85
   * - gain_flatness_mismatch (dB)
     - 0.09 to 0.29, all inside
     - 0.08 to 0.30, all inside
     - 0.5
   * - distortion_mismatch (%)
     - 0.32 to 1.10, 4 outside
     - 0.31 to 1.14, 2 outside
     - 1
   * - C pair's code
     - 5 to 13
     - 4 to 13
     - 0 to 15
   * - R1's code
     - 1 to 15
     - 3 to 13
     - 0 to 15

Sample 23 of the CI seeds takes R1's code 15, the end of the range, and keeps
0.13 dB at 30 MHz in its search, and its gain error is 0.22 dB. The sigma of
each term after the changes is listed in the following table, untrimmed (the
gain trims at code 8) and trimmed (run AD, CI seeds and seed 2027).

.. list-table:: Sigma of the gain terms after the changes (run AD)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term
     - Untrimmed, CI seeds
     - Untrimmed, seed 2027
     - Trimmed, CI seeds
     - Trimmed, seed 2027
   * - gm_C R1'
     - 7.30%
     - 5.93%
     - 2.69%
     - 2.68%
   * - gm_C/gm_Z
     - 1.86%
     - 1.29%
     - 3.13%
     - 2.71%
   * - a_p
     - 2.89%
     - 2.36%
     - 2.89%
     - 2.36%
   * - a_n
     - 2.85%
     - 2.73%
     - 2.85%
     - 2.73%
   * - (gm_C/gm_Z) a_n, low end
     - 3.46%
     - 3.04%
     - 0.51%
     - 0.51%
   * - gm_C R1' a_p, high end at 10 kHz
     - 7.61%
     - 6.12%
     - 1.62%
     - 1.03%
   * - Gain at 10 kHz
     - 0.302 dB
     - 0.262 dB
     - 0.044 dB
     - 0.045 dB
   * - Gain at 30 MHz
     - 0.560 dB
     - 0.459 dB
     - 0.058 dB
     - 0.069 dB

With the servo's mismatch removed, gm_C R1' untrimmed keeps 1.47 and 1.20%.
The trims move gm_C/gm_Z and gm_C R1' so as to cancel a_n and a_p, which is
why their own sigma rises while the products fall. The low end holds its
budget of 1.2% after the trim. The high end, measured at 10 kHz, holds it on
seed 2027 (1.03%) and misses it on the CI seeds (1.62%), because R1's code is
chosen on the gain at 30 MHz, where the conveyor's own gain (1.04 to 1.11 at
the corners, study_conveyor) moves with the sample too. At 30 MHz the trimmed
gain has a sigma of 0.058 and 0.069 dB (0.7 and 0.8%).

gm_C R1' after the trim drifts from its value at 27 C to that at each corner's
temperature as listed in the following table (run AD, the attribution bench
at the corner and with ``--at temp=27``, trimmed codes).

.. list-table:: Drift of gm_C R1' after the trim (run AD)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - At 27 C
     - At the corner
     - Drift
   * - tt
     - 0.9217
     - 0.9217
     - 0
   * - slow
     - 0.9213
     - 0.9191
     - -0.24%
   * - fast
     - 0.9248
     - 0.9338
     - +0.97%
   * - slow_passives_low
     - 0.9187
     - 0.9131
     - -0.61%
   * - slow_cold
     - 0.9213
     - 0.9120
     - -1.01%
   * - fast_hot
     - 0.9248
     - 0.9250
     - +0.03%

10.7 Supply with the trims at their tops
----------------------------------------

The supply current with both gain trims at code 15 (R1 at 0.825 of its value
and the C pair's tail at 1.175 of its width) is listed in the following table
against code 8 (run AD, op_branches with ``--at rb0=1 ... --at gb3=1``).

.. list-table:: Supply current by gain trim code (run AD)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Code 8 (uA)
     - Code 15 (uA)
     - Of which R1's pair and the tails
   * - tt
     - 333.0
     - 369.6
     - +27.3 and +9.4
   * - slow_passives_low
     - 418.7
     - 465.0
     - +34.0 and +12.3
   * - fast_hot
     - 422.7
     - 468.9
     - +33.1 and +11.0

The servo's error at 3 sigma is not simulated. The sizing's sweep adds it in
its model (the servo's gm 21.9% high and R1 17.5% down) and gives 568 uA at
slow_passives_low and 587 uA at fast_hot with run AK's conveyor. Both are far
above the 380 uA budget, as the supply row itself is above 400 uA at code 8.

10.8 Misses and attempts
------------------------

In run AD the phase, gain and pole rows under mismatch held on both seed
sets, and the distortion under mismatch missed on both, at 1.10% (CI seeds, 4
of 30 outside) and 1.14% (seed 2027, 2 of 30 outside), against 0.46% at tt
without mismatch (run AK's figures are in section 10.10). Its attempts were the conveyor's cascode gates and output devices
(runs X and Y, worst sample 1.46%), NMOS output devices at twice that area
(run AA, which broke the input impedance at slow), the PMOS cascode gate
diode at 0.42 um (run AB, 2.36%) and at 0.6 um (run AD, 1.10%), and the servo
at 64 times the area (run AE, dropped). The samples that remain above 1% fall
below it without the conveyor's output devices' mismatch or the input pairs'
(run AC), and a larger NMOS output device would need the conveyor's loop
compensated anew for its gate capacitance. The high end's budget at 10 kHz
(section 10.6) and the supply budget with the trims at their tops (section
10.7) are missed as well. The R1 Cp pole, which missed 600 MHz at slow and
slow_cold in run AD (595 and 598 MHz with R1 at code 7), was 610 and 612 MHz
there in run AG, where the search kept R1's code 8, and is 590 and 589 MHz in
run AK, where it keeps code 7 (study_section, section 10.10).


10.9 Conveyor loop and stillness
--------------------------------

The conveyor's loop is compensated at its NMOS gate node gn, where the error
amplifier's output sees the gate capacitance of both output devices, by a
series RC to ground (6.9 kohm and a 6 um MIM capacitor) and by a MIM
capacitor of 16 um side (about 0.5 pF) from gp to gn.

With 20 uA drawn from ``in`` the PMOS output devices carry most of the loop
gain. At slow in run AD's schematic they ran at 28 uA and 208 uS against 2.3
uA and 46 uS in the NMOS devices, and the class-AB pair's PMOS was nearly off
(0.21 uA), so gp followed gn only through the floating NMOS (56 uS) against
about 150 fF at gp. That is a pole near 60 MHz, where the loop crossed over
at 75 to 94 MHz at every corner but slow_cold, and the margin fell to -9.1
degrees from an ideal source and -21.4 degrees from 50 fF (run AH, operating
point and study_conveyor). The capacitor from gp to gn carries gn's swing to
gp above that pole. At 1 MHz gp already follows gn through the class-AB pair,
so the capacitor carries almost no current there and the input impedance is
unchanged (131.6 ohm at tt against 131.3). The margin at the ten corners is
listed in the following table, from study_conveyor with ``in`` driven from an
ideal source and from 50 fF.

.. list-table:: Conveyor loop phase margin in degrees at -20, 0 and +20 uA (run AG)
   :header-rows: 1
   :widths: 28 24 24

   * - Corner
     - Ideal source
     - 50 fF
   * - tt
     - 44.9, 51.2, 48.5
     - 33.3, 40.2, 36.3
   * - slow
     - 45.1, 53.2, 47.0
     - 33.7, 42.5, 35.0
   * - fast
     - 43.8, 49.7, 49.9
     - 32.3, 38.8, 37.6
   * - slow_passives_low
     - 43.0, 48.9, 44.7
     - 31.8, 38.1, 32.9
   * - slow_cold
     - 54.1, 52.2, 65.6
     - 47.2, 47.2, 59.0
   * - fast_hot
     - 44.2, 46.9, 47.1
     - 33.1, 36.0, 35.5
   * - slow_cold_passives_low
     - 43.9, 53.2, 52.6
     - 32.5, 43.1, 40.8
   * - tt_low_supply
     - 46.0, 54.6, 50.2
     - 34.9, 44.3, 38.3
   * - tt_low_supply_cold
     - 47.8, 53.7, 58.2
     - 37.7, 45.5, 47.5
   * - fast_passives_high
     - 46.6, 55.7, 52.6
     - 34.9, 44.9, 40.0

The budget of 60 degrees is missed at 29 of the 30 points from an ideal
source and at all 30 from 50 fF, least at slow_passives_low with 20 uA drawn
(43.0 and 31.8 degrees). The conveyor's current gain at 30 MHz is 1.04 to 1.13
from an ideal source and 1.07 to 1.24 from 50 fF, because the input impedance
rises like an inductance and peaks with the capacitance at w, and R1's trim
takes out the part that it finds at 27 C (run AG).

On the still bench run AD's schematic oscillated at 64 to 71 MHz from an ideal
source at slow (6.2 uA peak-to-peak at ``out``), slow_cold_passives_low
(45.9), tt_low_supply (5.8), tt_low_supply_cold (25.7) and
fast_passives_high (8.2), and from 50 fF also at tt, fast,
slow_passives_low and fast_hot (3.6 to 36.5 uA at those four), and it stayed
still only at slow_cold. After a 10 uA pulse of 20 ns at rest it kept
oscillating with 50 fF at slow_cold_passives_low (44.4 uA) and
tt_low_supply_cold (24.6 uA) (run AG, the bench's deck and a copy with the
pulse on run AD's schematic). Run AG's schematic left 3.3 to 3.8 nA on the
still bench at the ten corners from both sources and 2.8 nA or less after the
pulse, started within 1.88 us from 50 fF as from an ideal source, and its THD
with 50 fF was at most 0.055 percentage points below the ideal source's (run
AG).

The variants tried on run AD's netlist are listed in the following table with
the least margin over the corners and crossings that each was run at (run
AH, study_conveyor). The first four were run at slow, slow_cold, tt and the
crossings slow_cold_passives_low, fast_passives_high and tt_low_supply_cold,
the others at the ten corners and the crossing fast and hot at low supply.

.. list-table:: Conveyor variants, least margin in degrees (run AH)
   :header-rows: 1
   :widths: 46 14 14 26

   * - Variant
     - Ideal source
     - 50 fF
     - Other figures
   * - Run AD's conveyor
     - -9.1
     - -21.4
     -
   * - 0.5 pF from gp to gn, without the series RC at gn
     - 34.5
     - 23.2
     - Input impedance 170 ohm at slow_cold
   * - 0.5 pF, the error amplifier's pair at twice its width
     - 35.6
     - 24.9
     - Input impedance 128 ohm at slow_cold
   * - 0.5 pF, the error amplifier at 1.5 times its current
     - 27.7
     - 17.0
     - Input impedance 91 ohm at tt
   * - 0.25 pF from gp to gn
     - 36.6
     - 24.7
     -
   * - 0.5 pF from gp to gn (run AG)
     - 43.0
     - 31.8
     - Supply unchanged
   * - 0.5 pF, the RC's resistor at 1.5 and 2 times
     - 43.8, 44.3
     - 32.5, 33.1
     -
   * - 0.34 pF, the shunt at 1.5 times
     - 47.2
     - 40.3
     -
   * - 0.5 pF, the shunt at 1.25 times
     - 49.8
     - 40.9
     - Phase -95.03 degrees and THD 1.19% under mismatch, supply 3 uA higher
   * - 0.5 pF, the shunt at 1.5 times
     - 52.6
     - 45.8
     - Gain error 0.46 dB at slow_passives_low, supply 6 to 7 uA higher
   * - 0.5 pF, the shunt at 1.5 times, the RC's resistor at 1.5 times
     - 53.3
     - 46.4
     -

The class-AB pair at two and three times its current, without the capacitor,
gave -0.8 and 6.1 degrees at slow with 20 uA drawn, because gp's pole moves
with the floating devices' gm alone, and a capacitor of 1 pF gave one degree
more than 0.5 pF at slow. A wider shunt lowers the loop gain at w, and so the
crossing, where a source's capacitance at w adds less lag, but its copies to p
and n carry more current, and their mismatch reached the rows under mismatch.
At 1.25 times, on both seed sets with the full mismatch runs, sample 25 of
seed 2027 reached -95.03 degrees at the pole (-94.01 on run AD's schematic and
-94.37 with the capacitor alone) and sample 7 of signoff's seeds 1.19% THD
(1.06% on run AD's schematic, 1.07% with the capacitor alone and 1.26% with
the shunt alone). At 1.5 times R1's code at 27 C moved from 7 to 8, which
deepened the gain's dip near 17 MHz at slow_passives_low to 0.46 dB. Run
AG's conveyor therefore kept run AD's shunt (run AH), and section 10.10
widens it with a larger quiescent current.

The capacitor from gp to gn is written last in the conveyor. The kit's MIM
capacitor draws mismatch, so written after the series RC it shifted the draws
of every later device and made both seed sets new samples: on the variant
with the shunt at 1.25 times, the THD under mismatch reached 1.32% on
signoff's seeds (5 of 30 outside) and the phase -95.15 degrees on seed 2027
(run AH). Written last, the samples are those of run AD, so that the two runs
compare sample by sample. The rows under mismatch of run AG are given in the
datasheet (First-order all-pass section, section 2.4): the pole, phase and
gain hold on both seed sets, and the THD reaches 1.11% on signoff's seeds (4
outside) and 1.16% on seed 2027 (2 outside), against 1.10% and 1.14% in run
AD.


10.10 Gain from a source of 50 fF
---------------------------------

With 50 fF at ``in`` and the trims searched with it in place, run AG's
schematic failed the gain row at slow (0.66 dB), slow_cold (0.60 dB) and
tt_low_supply_cold (0.63 dB), and at slow also from 25 fF (0.55 dB). The same
netlist without the capacitor from gp to gn gave 0.33, 0.81 and 0.41 dB there
(run AJ, the ac bench at the ten corners from 0, 25 and 50 fF on copies of
the netlist). Run AG ran the gain from 50 fF only on the schematic with the
capacitor, so the loss against run AD was not seen there.

Above the loop's pole the conveyor's input is an inductance L, the gate
nodes' capacitance over the product of the error amplifier's and the output
pair's transconductances, in parallel with the shunt and with the capacitance
at w, the source's included. The current that reaches the output devices and
the shunt, and so p and n, rises as the two resonate, and R1's search, which
sets the gain at 30 MHz nearest 0 dB at 27 C, takes that rise out with a
lower R1. The band's middle, where the rise is smaller, is left low. The
capacitor adds gp's gate capacitance to gn's, which raised L. At slow's
devices and passives at 27 C the input impedance at 30 MHz was 8.4 kohm at
75 degrees with the capacitor, 5.4 kohm at 108 degrees without it, and the
conveyor's current gain at 30 MHz from 50 fF 1.19 and 1.12 (run AJ, a copy
of the section's conveyor driven at w with p and n held at the reference
level). R1's code at slow moved from 8 to 11, and the gain dipped to
-0.54 dB near 14 MHz at 27 C and to -0.66 dB near 16 MHz at 85 C.

L falls with the error amplifier's current and with the output pair's
quiescent current, but the loop then crosses over higher, where the other
poles take more phase, unless the shunt's impedance falls with it: the loop
gain at w is the shunt's impedance over the impedance of L. The shunt's
2650 ohm resistor added to that impedance. The variants tried on copies of
run AG's netlist are listed in the following table, with the worst gain
error over the ten corners from 0, 25 and 50 fF and the least loop margin
from 50 fF at -20, 0 and +20 uA (run AJ). The tail and the quiescent
current are given as multiples of run AG's, and the shunt as a multiple of
its width, with its replica unchanged.

.. list-table:: Conveyor variants for the gain from 50 fF (run AJ)
   :header-rows: 1
   :widths: 40 14 12 34

   * - Variant
     - Worst gain error (dB)
     - Least margin, 50 fF (deg)
     - Other figures
   * - Run AG's conveyor
     - 0.66 (slow, 50 fF)
     - 31.8
     - THD under mismatch 1.11%, supply 422.7 uA at fast_hot
   * - Shunt's resistor removed
     - 0.52 (slow_passives_low, 50 fF)
     - 45.9
     - Run at six corners
   * - Shunt 1.5 times wide, its resistor removed
     - 0.54 (fast_hot, 50 fF)
     - 52.2
     - Phase -95.35 degrees at slow_cold
   * - Error amplifier's tail 1.5 times
     - 0.90 (slow_cold, 50 fF)
     - 22.8
     - Run at six corners
   * - Tail 2 times, the shunt's resistor the shortest bar
     - 0.51 (slow_cold, 50 fF)
     - 28.4
     - THD under mismatch 1.18%
   * - Tail 2 times, shunt 1.5 times, shortest bar
     - 0.44 (slow_passives_low, 50 fF)
     - 44.4
     - THD under mismatch 1.35% (3 outside), supply 449.6 uA
   * - Tail 2 times, shunt 1.5 times wide at its former current, shortest bar
     - 0.52 (slow, 50 fF)
     - 31.2
     -
   * - Tail 2 times, shunt 1.25 times, shortest bar
     - 0.45 (slow_passives_low, 50 fF)
     - 38.4
     - THD under mismatch 1.28% (2 outside)
   * - Tail 2 times, shunt 1.5 times, shortest bar, quiescent 2 times
     - 0.33 (slow_passives_low, 25 fF)
     - 41.6
     - THD under mismatch 1.16% (1 outside), supply 472.4 uA, phase
       -95.04 degrees at slow_cold
   * - The same with quiescent 1.33 times
     - 0.41 (slow, 50 fF)
     - 44.3
     - THD under mismatch 1.22% (2 outside), supply 457.2 uA, and 403.8 uA
       at fast
   * - Tail 2 times, shunt 1.25 times, shortest bar, quiescent 1.33 times
     - 0.42 (slow, 50 fF)
     - 37.2
     - THD under mismatch 1.14%, supply 454.1 uA, and 400.4 uA at fast,
       phase -94.97 degrees at fast_passives_high
   * - The same with the tail 1.67 times
     - 0.45 (tt_low_supply_cold, 25 fF)
     - 41.7
     - Phase -95.04 degrees at fast_passives_high
   * - The same with the tail 1.5 times (committed)
     - 0.45 (slow_passives_low, 50 fF)
     - 43.7
     - THD under mismatch 1.14% (2 outside), supply 445.1 uA
   * - Tail 1.5 times, shunt 1.25 times, shortest bar, NMOS output devices
       at twice their area, run AG's quiescent current
     - 0.62 (slow_passives_low, 50 fF)
     - 45.1
     - THD under mismatch 1.08%, gain under mismatch from 50 fF 0.69 dB (8
       outside)
   * - The same with the NMOS output devices at 1.5 times their area
     - 0.52 (slow_passives_low, 50 fF)
     - 45.4
     - THD under mismatch 1.16%, gain under mismatch from 50 fF 0.59 dB (4
       outside)
   * - Tail 1.5 times, shunt 1.5 times, its resistor removed, NMOS output
       devices at a quarter of their area
     - 0.44 (slow_passives_low, 50 fF)
     - 42.1
     - Not run under mismatch

The supply figures are at fast_hot, and the THD under mismatch on signoff's
seeds. A wider shunt raised the THD under mismatch because the PMOS output
devices supply its current at rest, which leaves the NMOS devices less of the
quiescent current, and with it the share of the swing that the NMOS devices'
mismatch reaches. On the variant with the shunt at 1.5 times and run AG's
tail, 1.36% in sample 7 (1.07% on run AG's schematic) stayed at 1.35% with
the shunt's mismatch removed, 1.33% with the PMOS output devices' removed,
and fell to 1.03% with the NMOS output devices' removed (run AJ,
``mult=1e12`` on the group in a copy of the netlist). A larger quiescent
current gives the NMOS devices that current back, while a larger NMOS
device, which also holds that THD, adds its gate capacitance to gn's and so
to L. On the variant with the
tail at 2 times and the shunt at 1.5 times, PMOS sources at w, p and n that
supplied half or all of the shunt's current in place of the output devices
gave 1.16% and 1.25% under mismatch, and with all of it the phase at
slow_cold reached -95.83 degrees (run AJ), so they were dropped. The
shortest bar stands in place of the removed resistor so that every device
after it keeps run AG's draws.

The committed conveyor has the error amplifier's tail at 1.5 times (36 um,
nine times the reference's PMOS), the shunt and its copies at 1.25 times
their width (7.5 um, with the replica unchanged), the shunt's resistor at the
shortest bar (0.5 um, about 540 ohm), and the class-AB stack at 1/6 of the
output devices' width in place of 1/4.5. At rest at tt the error amplifier
carries 12 uA per side, the shunt 8.9 uA, the NMOS output devices 5.8 uA and
the PMOS ones 14.7 uA, against 8.0, 5.8, 4.8 and 10.6 uA in run AG's
conveyor (run AK, the operating point of a copy of the conveyor).

The committed schematic's figures are listed against run AG's in the
following table (run AK: the benches of every row at the ten corners from an
ideal source, from 50 fF and, for the gain, from 12, 25 and 37 fF,
study_conveyor from both sources, both seed sets from both sources, and the
crossing fast and hot at low supply).

.. list-table:: Committed conveyor against run AG's (run AK)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Run AG
     - Run AK
   * - Gain error, ideal source (dB)
     - 0.13 to 0.40
     - 0.13 to 0.33
   * - Gain error from 50 fF (dB)
     - 0.27 to 0.66, 3 corners outside
     - 0.18 to 0.45
   * - Gain error from 12, 25 and 37 fF (dB)
     - 0.55 at slow from 25 fF (run AJ)
     - at most 0.39, 0.31 and 0.41
   * - Conveyor's current gain at 30 MHz, ideal source and 50 fF
     - 1.04 to 1.13, 1.07 to 1.24
     - 1.04 to 1.09, 1.06 to 1.13
   * - Least loop margin, ideal source and 50 fF (deg)
     - 43.0, 31.8
     - 51.1, 43.7
   * - Phase at the pole, least over the corners (deg)
     - -94.40 (fast_passives_high)
     - -94.78 (slow_cold)
   * - Input impedance (ohm)
     - 73 to 181
     - 39 to 166
   * - Supply at fast_hot, slow_passives_low and fast (uA)
     - 422.7, 418.7, 373.5
     - 445.1, 442.1, 393.0
   * - Distortion at slow_cold (%)
     - 1.52
     - 1.55, and 1.49 from 50 fF
   * - Distortion under mismatch, both seed sets (%)
     - 1.11 (4 outside), 1.16 (2 outside)
     - 1.14 (2 outside), 1.23 (1 outside)
   * - Phase under mismatch, both seed sets (deg)
     - -94.64, -94.46
     - -94.57, -94.82
   * - Gain error under mismatch from 50 fF, both seed sets (dB)
     - 0.53 (1 outside), not run
     - 0.47, 0.48
   * - Still bench, both sources (nA)
     - 3.3 to 3.8
     - 3.3 to 3.8
   * - Crossing fast and hot at low supply
     - Supply 391.2 uA, distortion 1.19%, input impedance 201.6 ohm, gain
       from 50 fF 0.73 dB
     - Supply 411.6 uA, distortion 1.16%, input impedance 143 ohm, gain
       from 50 fF 0.63 dB

The gain from 50 fF now holds at slow (0.39 dB), slow_cold (0.22 dB) and
tt_low_supply_cold (0.43 dB), with R1's code 9, 9 and 8 against 11, 11 and 9
in run AG, and on both seed sets. The conveyor's error amplifier, shunt and
quiescent current add 12.7 to 23.4 uA at the ten corners (the conveyor with
its reference draws 110.4 uA at fast_hot against 87.9 uA on run AG's
netlist, op_branches), which
takes the crossing fast and hot at low supply over 400 uA (411.6 uA against
391.2 uA on run AG's netlist), and the supply row still misses at fast_hot
and slow_passives_low only. The crossing still misses the gain from 50 fF
(0.63 dB), which is listed; its input impedance now holds. The phase at
slow_cold moved from -93.78 to -94.78 degrees, 0.22 degrees inside its row,
the THD under mismatch on seed 2027 rose from 1.16 to 1.23%, and the gain
under mismatch from 50 fF reaches 0.48 dB, so these are the figures with the
least room. R1's code at slow and slow_cold is 7 from an ideal source, where
the R1 Cp pole is 590 and 589 MHz, below its 600 MHz budget (612 and 610 MHz
at code 8 in run AG, study_section). The loop margin still misses its budget
of 60 degrees at 22 of 30 points from an ideal source and at 27 from 50 fF.
A trim at 1.5 V now holds the gain row at slow_cold (0.40 dB, codes 9, 6 and
3, against 0.58 dB in run AI), from a copy of the ac bench with the codes
fixed, which gives the ac bench's 0.219 dB at the codes found at 1.35 V.

In the sizing's model the larger quiescent current lowers the output
resistance of the conveyor's copies at p, and gm R1' falls from 0.9432 to
0.9426 against the servo's 0.9440, a loading of 0.146% where study_section
gives 0.072% on the schematic (rout_p 1386 R1 at tt, run AK). The model's
gain error at a pole of 5 MHz is then 0.505 dB against 0.5, and the sizing
meets its budgets from 5.9 MHz. Both are listed misses of the unit tests
(tests/test_sizing.py), which hold the model to 0.1% and to 5 MHz.
