.. =============================================================================
.. allpass.rst  Datasheet of the first-order all-pass section
.. =============================================================================

==================================
First-order all-pass section
==================================

The allpass cell is a first-order current-mode all-pass filter on SKY130 for a
1.5 V supply. It is built around an MCBTA (a transconductance stage and a
current conveyor) with its bias, a resistor R1 and a trimmed capacitor C1, and
its pole is trimmed to 10 MHz. With gm R1 = 1 the transfer function is
T(s) = (s - wp)/(s + wp), where wp = gm/C1. Two gain trims, on R1 and on the
tail of the stage's C pair, set the gain at each end of the band.

The section's schematic (cells/allpass.spice) holds the transconductance stage,
the conveyor, the bias and servo, R1 and C1. Only the stage's input pair
(allpass_pair) is drawn so far.


1 Signal convention
===================

The input current is pushed into ``in``, and the output current leaves ``out``
into a load held at the section's reference level. The section is specified
with a current source at ``in`` of at most 50 fF, above the 29 to 37 fF that a
like section's ``out`` presents on the schematic (run AH of the section's
study, the admittance of ``out`` at 10 to 30 MHz over the six corners of run
AD). The gain row, the still row and the conveyor loop's margin are held
from such a source and from an ideal one, and every other row is measured
from an ideal source and run from 50 fF outside CI (section 2.4). The ideal
section then has T(0) = -1 and T(infinity) = +1. Phase is given relative to its value at 10 kHz
and unwrapped, so it runs from 0 to -180 degrees and passes -90 degrees at the
pole.


2 Topology
==========

The transconductance stage drives gm (V(p) - V(n)) into node n through its
output z and delivers a copy of that current out of ``out`` through its output
zc. The current conveyor takes the current entering w and conveys it out of p
and out of n. R1 runs from p to the reference level and C1 from n to ground.
Nodal analysis gives

   T(s) = (s gm R1 - gm/C1)/(s + gm/C1)

which uses only the conveyed currents and the z currents.

The conveyor's voltage input is held at the reference level, so w is a virtual
ground and the input impedance is the closed-loop output resistance of the
conveyor's follower. If w followed n instead, the input impedance would be
(1 + gm R1)/(s C1 + gm), about 10 kohm at 1 MHz. The transfer function is the
same in both cases.

The blocks of the section are listed in the following table.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Content
   * - Transconductance stage
     - Plain PMOS input pair (L 0.5 um) near gm/ID 12.8 without
       degeneration, placed common-centroid with dummies, with low-voltage
       cascoded outputs z (into n) and zc (``out``). Each pair's PMOS cascode
       gates sit one diode VSG below that pair's own tail, so the pair's VSD
       does not move with the reference level or the common-mode swing. Any
       later degeneration keeps gm Rs at 0.2 or less. The C pair's tail is a
       fixed part and four switched slices (section 2.3).
   * - Current conveyor
     - Class-AB loop. A cascoded error amplifier holds w at the level of a
       small replica diode by driving a complementary common-source output
       pair at w through a floating class-AB control, and copies of both
       output devices, cascoded as the pair at w is, feed p and n. A shunt
       from w (the shortest resistor bar into a cascoded NMOS diode) is
       copied to p and n as well, so w is not a second integrator in the
       loop. A series-RC
       network sits at the NMOS gate node, and a MIM capacitor ties the two
       gate nodes together at high frequency.
   * - Bias
     - A gm servo for the transconductance stage. A replica of one pair at
       1/6 of its W/L with four times its W and L, with its own cascode gate shift
       at 1/6 scale, sees the drop of 3 uA across a res_high_po resistor of
       6.28 R1 at its gates, and its output current is compared with the
       same 3 uA. The difference sets the tail line of both pairs and of the
       replica, and the sinks of the cascode gate shifts copy that line. A
       reference without a resistor, with its own start-up, biases the
       conveyor and the servo.
   * - R1
     - res_high_po, split into Ra to vdd and Rb to vss, each a plain bar at p
       and four switched segments at its rail (section 2.3). Their Thevenin
       equivalent is R1 at the reference level.
   * - C1
     - cap_mim_m3_1, a fixed part and a 5-bit binary bank switched at its
       bottom plate to vss.

The servo makes the stage's effective gm, the pair's gm as reduced by its own
output conductance against the cascode, follow 1/R of a resistor of the same
type and width as R1, so gm R1' stays at 0.899 to 0.931 over the ten
corners of the sign-off configuration with R1 at code 7, or 6 at tt (Study
of the first-order all-pass section, run AK, study_section), below 1 because
R1's trim sets the gain at 30 MHz, where the conveyor's own gain is 1.04 to
1.09. A constant-gm core was
tried first and dropped, because its gm R1 moved from -12% to +16% over the
locked corners and took the pole at fast and the gain at fast and slow out of
their rows. The servo's resistor is 4.7% above 6 R1, which together with the
replica's compression under its drop sets that gm R1'. A 20 kohm resistor in the source of the tail line's
driver bounds the tails, because without it the servo found a second state
with the tails several times their value in one of 30 mismatch samples. The R C product still spreads from 0.73
to 1.31 of nominal over the kit's res and cap corners, and C1 is trimmed to
absorb it. The conveyor does not need to follow gm, and its reference current
grows less with temperature and low resistance.

The conveyor's reference is a weak-inversion pair (20/1 um and eight times as
wide) whose source drop falls across an NMOS in its linear region (3.6/4 um)
in place of a resistor. The gate of that device is held by a diode (1.8/4 um)
stacked on the drop, and a cascode on the wide device's drain keeps the
current from following the supply. The current then goes as mu Cox (W/L) UT^2
and follows the transistors and temperature only, so slow and
slow_passives_low get nearly the same current. The core's three branches run
at half the current of the copy to wn, from PMOS mirrors half as wide, so the
gate voltages wp and wn that the conveyor and the servo copy are unchanged.
The sizing aims the copy at 3.15 uA at slow, the value of the resistor-based
reference there, and its triode gain is fit so that slow_cold keeps the
3.01 uA of the full-current core. The reference and its start-up draw 8.1 to
9.9 uA, and the current of the copy to wn over the corners is listed in the
following table (``signoff sim signoff/allpass.toml op_branches --schematic
--samples 0``, reference_ua).

.. list-table:: Current of the reference's copy to wn
   :header-rows: 1
   :widths: 16 14 14 14 20 14 14

   * - Reference
     - tt
     - slow
     - fast
     - slow_passives_low
     - slow_cold
     - fast_hot
   * - Current (uA)
     - 3.08
     - 3.25
     - 3.09
     - 3.35
     - 3.01
     - 3.33

``altphase-sizer size allpass`` first sweeps R1 and the pairs' gm/ID against
the supply, the window at every corner and crossing, the capacitance on p and
the stage's THD share at slow_cold (Study of the first-order all-pass section,
section 9). No point of its grid holds every budget, so the sizing stops
unless it is given a point, and ``make size`` passes R1 2600 ohm and gm/ID 12.8
(``--point 2600,12.8``). The sizing then takes each pair as two drawn
allpass_pair cells in parallel (W = 48 um per side, L = 0.5 um) at that gm/ID,
sets R1 to the inverse of the stage's effective transconductance, which is the
pair's gm reduced by its own output conductance against the cascode's source,
and puts the reference level in the middle of the window that the corners and
crossings share. The sizing of the current schematic (build/size/allpass.txt,
``make size``) is listed in the following table.

.. list-table:: Sizing of the section at tt
   :header-rows: 1
   :widths: 40 30

   * - Quantity
     - Value
   * - Pair current per side
     - 32.4 uA (gm/ID 12.8)
   * - Pair gm, effective gm from the tables
     - 0.415 mS, 0.383 mS
   * - R1
     - 2610 ohm
   * - Stage gm set by the servo (gm R1 0.943)
     - 0.362 mS
   * - Reference level
     - 0.331 VDD
   * - C_nom, unit capacitor
     - 5.65 pF, 8.25 um on a side
   * - Window at slow, at slow and cold
     - 215 mV, 170 mV wide

At 20 uA peak input, p swings by I R1 and n by about 2 I R1 around the
reference level. The reference level must leave room for cascoded outputs at n
towards both rails and for the input pair's tail at 1.35 V with slow, cold
devices. A lower R1 narrows the swings but raises gm, the pair's current and
the divider's current, and this is the main trade of the sizing. The reference
level is held at 0.331 VDD, which the benches also hold ``out`` at. The
stage's PMOS cascodes take their gate one diode below their own pair's tail
and sit in that tail's n-well, so the pair's VSD does not move with the level,
and the window is bound by the NMOS cascodes at n below and the tails above.

2.1 Drawn cells
---------------

The input pair, its size, ports and sign-off results are given in the
datasheet Drawn cells of the transconductance stage.

2.2 Pole trim
-------------

C1 is drawn as 0.70 C_nom (28 units) plus 31 steps of 0.025 C_nom (a 5-bit
bank of 1, 2, 4, 8 and 16 whole units), which covers 0.70 to 1.475 C_nom.
C_nom is the capacitance for the target pole at tt, less the extracted
capacitance at n. The target is the sizing's ``--pole`` (10 MHz by default, 5
to 42 MHz accepted, because the phase budgets fail at 43 MHz and, at low
poles, the gain to 30 MHz nears the model's gm R1'). With the conveyor's
quiescent current of run AK the model's gm R1' is 0.9426, its gain error at 5
MHz is 0.505 dB against 0.5, and the sizing meets its budgets from 5.9 MHz
and stops below that with the budget it misses. ``altphase-sizer netlist
allpass`` writes the target with the reference level
into cells/allpass_targets.spice, which every bench includes. The range is
that of the sizing's behavioural model, not of the schematic. A section sized
for 20 MHz trimmed to code 17 and a pole of 19.86 MHz at tt, but its phase at
the pole was -100.2 degrees against the model's -91.8 (``signoff sim
signoff/allpass.toml ac --corner tt --schematic --samples 0`` on a copy sized
with ``--pole 20``), where the section at 10 MHz gives -94.15 against the
model's -90.65. The model therefore misses an excess phase that grows with
the pole. The range covers the R C spread of the corners
(including the MIM dw and poly CD terms) and the drift after trim. The trim
inputs are static logic levels, and a part is trimmed once at test, at 27 C
and at the supply that the part will run at. A trim at 1.5 V holds the gain
row at slow_cold with less room: the codes that the search finds with
slow_cold's transistors and passives at 1.5 V (C pair 9, R1 6, C1 3) give
0.40 dB at slow_cold, against 0.22 dB with the codes that it finds at 1.35 V
(C pair 9, R1 7, C1 3) (run AK of the section's study).


2.3 Gain trims
--------------

The gain at each end of the band rests on matches that the C1 trim does not
touch. The gain at low frequency, (gm_C/gm_Z) a_n, is trimmed on the tail of
the stage's C pair, which moves gm_C alone. The gain at high frequency,
gm_C R1' a_p, is then trimmed on R1. The Z pair's tail, the servo and C1 are
not trimmed, so the pole stays at gm_Z/C1 and a halved input pair meets the
pole search as it would without these trims. Both trims take static logic
levels (high at vdd), bit i has the weight 2^i, and code 8 leaves the section
as sized. They are listed in the following table.

.. list-table:: Gain trims
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - Trim
     - Inputs
     - Value at code k
     - Code 0
     - Code 15
   * - R1
     - rtrim0 to rtrim3
     - R1 (1 + (8 - k) 0.025)
     - 1.20 R1
     - 0.825 R1
   * - C pair's tail
     - gtrim0 to gtrim3
     - W_tail (1 + (k - 8) 0.025)
     - 0.80 W_tail
     - 1.175 W_tail

Ra and Rb each carry four series segments at their rail end, Ra's at vdd and
Rb's at vss, with the least bit's segment outermost, and keep a plain bar of
1 um at p, so the capacitance on p does not grow. Each segment is shorted by
its own switch, a PMOS (L 0.35 um, body at vdd) in Ra and an NMOS (L 0.15 um)
in Rb, and an inverter per bit drives the PMOS gates, so both switches follow
one bit. Ra and Rb scale together, which keeps the Thevenin level at p at its
share of VDD. A segment is the narrowest whole-micron bar whose head is at
most a quarter of it, and its length comes from the kit's res_high_po model.
A switch's on-resistance is at most a twentieth of its step at its lowest
VGS, and the top bit's at 2%, because it sits farthest from the rail and its
VGS follows the drop of the three segments outside it, which the signal moves
as well. Each segment is lengthened by the small-signal value of its shorted
state, averaged over the codes that short it, so the steps stay equal with the
switches counted in. The least bits' switches are the widest and sit next to
the rail, so the gate capacitance that loads the segments stays small.

The C pair's tail is a fixed part of 0.80 W_tail and four binary slices of
0.025 W_tail per code, with the tail's L and gate (pt). Each slice is
switched by a PMOS (L 0.35 um) in its source to vdd, with an inverter per
bit, and the switch is sized for 1 mV at the slice's current at tt. At code 8
the top slice's switch drops 0.58 to 1.16 mV over the six corners
(op_branches, slice_switch_mv, in the run named in section 2.4).

The sizes of ``make size`` (build/size/allpass.txt) are listed in the
following table. The sizing models R1 at every code with the switches'
on-resistance from the gm/ID tables at tt. Its steps are within 0.073% of R1
of 2.5%, and the level at p stays within 0.3311 to 0.3313 of VDD.

.. list-table:: Gain trim sizes (W/L in um)
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Part
     - Bit 0
     - Bit 1
     - Bit 2
     - Bit 3
     - Fixed part
   * - Ra segment
     - 7/3.16
     - 4/3.81
     - 2/3.85
     - 1/3.78
     - 1/18.5 at p
   * - Ra switch (PMOS)
     - 499.75/0.35
     - 255.1/0.35
     - 133.25/0.35
     - 183.85/0.35
     -
   * - Rb segment
     - 14/3.1
     - 7/3.11
     - 4/3.76
     - 2/3.66
     - 1/8.57 at p
   * - Rb switch (NMOS)
     - 171.05/0.15
     - 86.3/0.15
     - 43.95/0.15
     - 57.15/0.15
     -
   * - Tail slice
     - 8.04/1
     - 16.08/1
     - 32.16/1
     - 64.32/1
     - 257.18/1
   * - Slice switch (PMOS)
     - 8.2/0.35
     - 16.4/0.35
     - 32.8/0.35
     - 65.55/0.35
     -

The searches' logs give the gain at each code they measure. At tt the C pair's
search measured -0.130 dB at 10 kHz at code 8, +0.154 dB at code 10 and
+0.013 dB at code 9, which it kept, a step of 0.14 dB. R1's search then
measured -0.354 dB at 30 MHz at code 8, +0.092 dB at code 6 and -0.096 dB at
code 7, and kept code 6, a step of 0.19 dB (run AK of the section's study,
benches/ac.sp). The
supply current with both gain trims at code 15 is given in the Study of the
first-order all-pass section, section 10.7.


2.4 Results on the schematic
----------------------------

The rows on the schematic are listed in the following two tables, from
``signoff sim signoff/allpass.toml op ac tran tune still --schematic
--samples 0`` (run AK of the section's study) at the ten corners of the
configuration, on the sizing of section 2, with ``in`` driven from an ideal
source and the still and gain_flatness_source rows also from 50 fF. The
layout is not drawn, so every row is still open in signoff/pending. The
supply current misses at slow_passives_low and fast_hot and the distortion at
slow_cold.

.. list-table:: Rows on the schematic at the locked corners and two crossings (run AK)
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
     - 353.2
     - 317.0
     - 393.0
     - 442.1
     - 262.9
     - 445.1
     - 400
   * - start_up (us)
     - 1.39
     - 1.35
     - 0.99
     - 1.24
     - 1.92
     - 1.10
     - 10
   * - pole (MHz)
     - 9.97
     - 9.76
     - 10.40
     - 9.59
     - 10.40
     - 9.65
     - 9 to 11
   * - phase_at_pole (deg)
     - -93.58
     - -93.92
     - -92.49
     - -91.71
     - -94.78
     - -91.98
     - -95 to -85
   * - gain_flatness (dB)
     - 0.13
     - 0.15
     - 0.14
     - 0.33
     - 0.22
     - 0.23
     - 0.5
   * - gain_flatness_source, 50 fF (dB)
     - 0.32
     - 0.39
     - 0.27
     - 0.45
     - 0.22
     - 0.35
     - 0.5
   * - distortion (%)
     - 0.44
     - 0.61
     - 0.39
     - 0.27
     - 1.55
     - 0.24
     - 1
   * - input_impedance (ohm)
     - 79
     - 103
     - 60
     - 78
     - 166
     - 109
     - 200
   * - output_impedance (kohm)
     - 514
     - 529
     - 482
     - 478
     - 606
     - 234
     - 50 (stretch)
   * - pole_tuning
     - 2.40
     - 3.16
     - 2.25
     - 1.82
     - 2.72
     - 2.10
     - 2 (stretch)
   * - still, ideal source (nA)
     - 3.7
     - 3.8
     - 3.3
     - 3.8
     - 3.5
     - 3.8
     - 100
   * - still, 50 fF (nA)
     - 3.6
     - 3.7
     - 3.3
     - 3.7
     - 3.4
     - 3.8
     - 100
   * - trim codes (C pair, R1, C1)
     - 9, 6, 12
     - 9, 7, 3
     - 9, 7, 25
     - 9, 7, 26
     - 9, 7, 3
     - 9, 7, 25
     -

The four further crossings hold every row, as listed in the following table.

.. list-table:: Rows on the schematic at the four further crossings (run AK)
   :header-rows: 1
   :widths: 24 16 16 16 16 12

   * - Row
     - slow_cold_passives_low
     - tt_low_supply
     - tt_low_supply_cold
     - fast_passives_high
     - Limit
   * - supply_current (uA)
     - 389.9
     - 334.0
     - 300.4
     - 278.1
     - 400
   * - start_up (us)
     - 0.93
     - 1.52
     - 1.43
     - 1.30
     - 10
   * - pole (MHz)
     - 10.21
     - 9.99
     - 10.32
     - 10.30
     - 9 to 11
   * - phase_at_pole (deg)
     - -91.68
     - -93.14
     - -93.26
     - -94.35
     - -95 to -85
   * - gain_flatness (dB)
     - 0.27
     - 0.17
     - 0.29
     - 0.17
     - 0.5
   * - gain_flatness_source, 50 fF (dB)
     - 0.39
     - 0.28
     - 0.43
     - 0.18
     - 0.5
   * - distortion (%)
     - 0.43
     - 0.50
     - 0.71
     - 0.85
     - 1
   * - input_impedance (ohm)
     - 39
     - 93
     - 59
     - 77
     - 200
   * - output_impedance (kohm)
     - 526
     - 486
     - 521
     - 530
     - 50 (stretch)
   * - pole_tuning
     - 2.16
     - 2.60
     - 2.60
     - 3.58
     - 2 (stretch)
   * - still, ideal source (nA)
     - 3.4
     - 3.6
     - 3.4
     - 3.5
     - 100
   * - still, 50 fF (nA)
     - 3.4
     - 3.6
     - 3.4
     - 3.5
     - 100
   * - trim codes (C pair, R1, C1)
     - 9, 7, 26
     - 9, 7, 12
     - 9, 7, 12
     - 9, 7, 3
     -

With 50 fF at ``in`` and the trims searched with it in place, the gain row
holds at 0.18 to 0.45 dB over the ten corners (gain_flatness_source), least
at slow_passives_low and next at tt_low_supply_cold (0.43 dB), with R1's code
one or two above its code from an ideal source, and from 12, 25 and
37 fF it holds at 0.41 dB or less (run AK). The other rows hold with 50 fF as
they do from an ideal source, and the distortion at slow_cold is 1.49%
(run AK, ``--at csource=50f``).

The op bench holds both gain trims at code 8 and integrates with Gear's
method, because the trapezoidal rule rang from sample to sample at its 20 ns
step with the trims in, which read as a supply that never settles.

Over 30 mismatch samples at tt on signoff's seeds and on seed 2027 (run AK)
the pole stays within 9.88 to 10.13 MHz, the phase at the pole within -94.82
to -91.35 degrees and the gain error at or below 0.28 dB, so those rows hold
on both sets. The THD reaches 1.14% (2 samples outside) and 1.23% (1
outside). The worst samples fall most without the mismatch of the conveyor's
NMOS output devices (Study of the first-order all-pass section, sections 10.5
and 10.10). With 50 fF at ``in`` the gain error under mismatch reaches 0.47 dB
(sample 13 of signoff's seeds) and 0.48 dB (sample 9 of seed 2027), all
inside, and the pole and phase hold (9.86 to 10.14 MHz, down to -94.21
degrees, run AK).

The conveyor's loop keeps a phase margin of 51.1 to 76.3 degrees over the ten
corners at -20, 0 and +20 uA from an ideal source, and 43.7 to 74.0 degrees
from a source of 50 fF, least with 20 uA drawn from ``in`` at
slow_passives_low, against its budget of 60 degrees, which 22 and 27 of the
30 points miss (study_conveyor, run AK, Study of the first-order all-pass
section, section 10.10). The still row holds at the ten corners from both
sources (run AK).


3 Ports
=======

The ports of the section are listed in the following table. Node n is also
labelled in the top cell, so that benches can reach it after extraction.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.35 V to 1.65 V
   * - vss
     - supply
     - Ground, and the only net that taps the substrate
   * - in
     - input
     - Current input, a virtual ground at the level of the conveyor's
       replica diode, from 44 mV below to 183 mV above the reference level
       (0.331 VDD) over the ten corners with no input current (run AK of the
       section's study)
   * - out
     - output
     - Current output, high impedance
   * - trim0 to trim4
     - input
     - C1 trim code, static
   * - rtrim0 to rtrim3
     - input
     - R1 trim code, static, code 8 untrimmed
   * - gtrim0 to gtrim3
     - input
     - Trim code of the C pair's tail, static, code 8 untrimmed
   * - tune
     - input
     - Bias current adjustment for the pole tuning row, left open in normal
       use


4 Budgets
=========

The sizing must meet the budgets in the following table, each derived from a
row of the specification. R1' is R1 in parallel with the output resistance at
p.

.. list-table:: Budgets
   :header-rows: 1
   :widths: 32 42 26

   * - Budget
     - Value
     - Row it protects
   * - Supply current at tt
     - At most 270 uA: 110 uA that tracks gm, 105 uA in R1's Thevenin pair
       and 50 uA in the conveyor
     - supply_current at slow_passives_low
   * - Reference-level window
     - At least 50 mV wide at every corner and crossing, with every output
       device saturated at the full swing
     - every row
   * - Input impedance
     - 50 ohm at 1 MHz
     - input_impedance
   * - Output resistance at n and at p
     - At least 100 R1 each
     - gain_flatness, phase_at_pole
   * - gm R1'
     - Within 3% of 1 over corners, temperature and mismatch
     - gain_flatness
   * - Excess phase at the pole
     - At most 2.5 degrees from all parasitic poles together
     - phase_at_pole
   * - Pole of R1 with the capacitance on p
     - 600 MHz or more (Cp at most 88 fF at 3 kohm)
     - gain_flatness
   * - Conveyor current gain
     - Within 1% of 1 up to 30 MHz, with every copy at the VDS of the device
       it copies
     - gain_flatness
   * - Conveyor loop
     - Phase margin of at least 60 degrees at every corner and crossing and
       at -20, 0 and +20 uA, with ``in`` driven from an ideal current source
       and from one of 50 fF
     - input_impedance, gain_flatness, start_up
   * - Conveyor linearity
     - Class AB, THD of the conveyed current well below 1% at 20 uA peak
     - distortion
   * - Transconductance stage linearity
     - The stage's share of THD at ``out`` at most 0.5% at 20 uA peak
     - distortion
   * - Peak output current of the transconductance stage
     - At least 20 uA peak with margin, at every corner and crossing
     - distortion

Each budget is set against the schematic's figures at the four locked
corners in the section's study (Study of the first-order all-pass section,
section 4). The stage's tails grow 1.35 times and R1's pair 1.26 times from tt
to slow_passives_low in that study's run A, which is why only 110 uA of the
currents that follow gm is allowed at tt. The servo holds gm rather than the
tail current, so the tail shrinks where gm/ID rises (slow and cold), which is
why the stage's peak output current is a budget of its own (Design review findings, section 2, SR-1). The sizing tool checks the gain
and phase budgets with a behavioural model of T(s) and its parasitics before
any layout is drawn.


5 Verification
==============

The corners are listed in the following table. The locked corners and the six
crossings that signoff/allpass.toml adds as corners run in CI on every binding
row and on the still row, and the rows under mismatch are also held by each of
30 fixed-seed samples at tt.

.. list-table:: Corners and crossings
   :header-rows: 1
   :widths: 30 10 10 12 14 24

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - Res and cap
     - Run
   * - tt
     - tt
     - 1.5
     - 27
     - nominal
     - CI
   * - slow
     - ss
     - 1.35
     - 85
     - high
     - CI
   * - fast
     - ff
     - 1.65
     - -40
     - low
     - CI
   * - slow_passives_low
     - ss
     - 1.65
     - 85
     - low
     - CI
   * - slow_cold
     - ss
     - 1.35
     - -40
     - high
     - CI (a corner of signoff/allpass.toml)
   * - fast_hot
     - ff
     - 1.65
     - 85
     - low
     - CI (a corner of signoff/allpass.toml)
   * - slow_cold_passives_low
     - ss
     - 1.65
     - -40
     - low
     - CI (a corner of signoff/allpass.toml)
   * - tt_low_supply
     - tt
     - 1.35
     - 27
     - nominal
     - CI (a corner of signoff/allpass.toml)
   * - tt_low_supply_cold
     - tt
     - 1.35
     - -40
     - nominal
     - CI (a corner of signoff/allpass.toml)
   * - fast_passives_high
     - ff
     - 1.35
     - -40
     - high
     - CI (a corner of signoff/allpass.toml)
   * - Fast and hot at low supply
     - ff
     - 1.35
     - 85
     - low
     - Outside CI, misses supply_current (411.6 uA), distortion (1.16%) and
       the gain from 50 fF (0.63 dB), run AK

Each crossing outside CI runs every bench that a binding row uses (op, ac and
tran) before the corners are closed. signoff runs only configured corners, so a
crossing that misses a row is to become a [[corner]] of signoff/allpass.toml,
pending until it is mended and kept afterwards. The crossing fast and hot at
low supply misses the supply current and distortion rows on the schematic
from an ideal source, and the gain row from 50 fF, with the trims searched
at 27 C and 1.35 V, and is not a corner yet (signoff/pending).

The op, ac, tran and still benches drive ``in`` from an ideal current source
in parallel with the capacitance csource, 0 unless set, and tune drives it
from the ideal source alone. The still row runs with 0 and 50 fF, and the
project's two gain rows (gain_flatness_source at the corners and under
mismatch) with 50 fF beside the locked gain rows from the ideal source. op,
ac, tran and study_conveyor take ``--at csource=50f`` for the figures of
section 2.4 with the specified source.

Every bench trims as a part is trimmed at test. It sets 27 C, keeps the
corner's supply, and searches three codes in turn: the C pair's tail (gtrim)
for the gain at 10 kHz nearest 0 dB, R1 for the gain at three times the pole
target nearest 0 dB, and C1 for
the pole nearest the target. C1 is held at code 16 during the gain searches,
and each chosen code stays applied for the searches that follow. Every figure
is then measured with the three codes at the corner's temperature. Each
figure moves monotonically with its code, so a search approximates the code
bit by bit from the top, measures the code above its result, and then both
neighbours of the nearer of the two. That takes 4 or 5 AC analyses for a gain
trim and 5 or 6 for C1. The pole is measured by one include (benches/pole.inc)
in the search and in the ac, tune and study benches alike. ``reset`` re-reads
the deck and restores the corner's temperature, so the search sets 27 C again
after every ``reset``. The bench logs every search, and its post script checks
them and prints the chosen codes as trim_code, gtrim_code and r1_code.

The gain error is the largest deviation from 0 dB on a sweep of 50 points a
decade from 10 kHz to 30 MHz, whose first and last points are the band edges,
and at each edge read on its own (benches/gain_band.inc).

The still row bounds the output current's content above the signal while a
10 kHz sine of 40 uA peak-to-peak, which starts downward, passes through
the section: the peak-to-peak that a centred moving average of 200 ns leaves,
over 100 us at steps of 2 ns (benches/still.sp), must stay below 0.1 uA. The
sine dwells for microseconds near each peak, which an oscillation of the
conveyor's loop needs to build up, and a 69 MHz oscillation of some uA passes
the average whole. The row runs from an ideal source and from 50 fF at ``in``,
and the trims are searched with that source in place.

Three planted faults are added with the parts they test: a halved input pair
(must fail spec:pole), a shortened R1 with the bias resistor left alone (must
fail spec:gain_flatness) and a removed start-up device (must fail
spec:start_up).
