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
specification's architecture (section 3.6, Budgets) at the four locked corners,
and records what was tried and dropped. Every figure is from the section's
schematic. The layout is not drawn yet.


1 Operation
===========

The input current is pushed into ``in``, which is the conveyor's node w. The
conveyor's error amplifier compares w with a small replica diode and drives the
gates of a common-source output pair at w, so w is a virtual ground and the
output pair carries the input current. Copies of both output devices, cascoded
as the pair at w is, take the same current out of p and out of n. A shunt from
w, a resistor into a cascoded NMOS diode, is copied to p and n in the same way,
so its current reaches p and n with the input current and cancels there. The
shunt makes w a resistive node, which leaves the gate node as the loop's only
integrator. At DC the shunt carries only its bias, because the replica diode
that w is compared with is a quarter-size copy of the shunt's diode at a
quarter of its current.

The current out of p develops the voltage I R1 across R1, which is a Thevenin
pair of res_high_po bars to vdd and vss. The stage's pair Z turns V(p) - V(n)
into a current into n, where C1 and the conveyor's copy also meet, and its
pair C delivers the same current out of ``out``. With gm R1 = 1 the output
current is T(s) = (s - wp)/(s + wp) times the input, with wp = gm/C1. At low
frequency n swings by about 2 I R1 and p by I R1 around the reference level,
so the stage's differential input is I R1, and the stage delivers the whole
output current at every frequency.

gm is held near 1/R1 by a servo. A replica of one pair, at 1/6 of its width,
sees the drop of 3 uA across a res_high_po resistor of 6.56 R1 at its gates,
and its output current is compared with the same 3 uA on a MIM capacitor. The
result sets the tail line of both pairs through a source-degenerated driver.
The conveyor and the servo take their currents from a weak-inversion
reference, and a divider sets the reference level (0.332 VDD) and the PMOS
cascode gate of the error amplifier and the servo's current sources
(0.10 VDD). The stage's PMOS cascodes, and the replica's, take their gates
from one diode VSG below their own pair's tail (section 5.8). The pole is
trimmed once, at 27 C, by a 5-bit bank of C1 units.

The ``tune`` port is the tail line. A current drawn from it adds to the tail
current and raises the pole, and a current pushed into it lowers both, once
the servo's own range is used up.


2 Runs
======

The figures of this study come from the runs in the following table. Runs A,
A2, B, C, F and G simulate the schematic as it was before the cascode gate
shift of section 5.8, and run H simulates it with the shift. Run N simulates
the committed schematic and the one before the changes of section 5.9. Runs
D, E and I were made on copies of the project or on the work tree while the
design was changed, and their edits are not committed. Their figures describe the
variants of section 7 and the earlier schematics, not the committed one.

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
   * - N
     - ``signoff sim signoff/allpass.toml op ac tran op_branches --schematic
       --samples 0 -j 3``, and study_stage, study_section and study_conveyor
       on the kept schematic
     - The supply variants of section 5.9 at the locked corners and the two
       crossings, and the committed schematic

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
       of ``in`` against the reference level, at the operating point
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
       the loop gain with w driven from an ideal current source, by
       Middlebrook's double injection at input currents of -20, 0 and +20 uA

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
table. The sizing's own estimates are in the section's datasheet (section 2).

.. list-table:: Chosen values
   :header-rows: 1
   :widths: 22 24 54

   * - Quantity
     - Value at tt
     - Set by
   * - gm of the stage
     - 0.374 mS (study_section)
     - gm R1' near 1 for the gain and phase rows. Each pair is two drawn
       cells per side (W 48 um, L 0.5 um) at 29 uA per side, gm/ID 12.8,
       which sets the stage's THD share and the gm-tracking supply current
   * - R1
     - 2597 ohm (run A)
     - The window and the stage's swing (a lower R1 narrows the swings)
       against the supply current of its Thevenin pair (128 uA at tt)
   * - C1
     - 0.70 to 1.475 C_nom, C_nom 5.85 pF
     - The 10 MHz pole with the R C spread of the corners inside the trim
       range. The trim codes of run A are 14, 5, 28 and 29 of 0 to 31
   * - Reference level
     - 0.332 VDD
     - Inside the sizing's window at the slow corner, and the level at which
       the benches hold ``out``
   * - Stage cascodes
     - PMOS L 0.5 um near gm/ID 14, with the gate one diode VSG (W 2.52 um,
       L 4 um, 1.9 uA) below the pair's tail
     - The pair's VSD (0.22 V at tt, 0.19 to 0.26 V over the corners, run
       H), about 0.1 V above its VDSAT at rest, which keeps the pair
       saturated at the full swing and leaves the rest of the room to the
       cascode
   * - Conveyor bias
     - 8 uA quiescent in the output pair, 9 uA per side in the error
       amplifier, about 6 uA in the shunt
     - Class-AB operation at 20 uA peak, the loop's margin and the input
       impedance
   * - Compensation
     - 6.9 kohm and 6 x 6 um MIM at gn, shunt of 2.65 kohm at w
     - The loop's phase margin at -20, 0 and +20 uA (section 5.4)


4 Budgets at the locked corners
===============================

The budgets of the architecture's section 3.6 are listed in the following
table with the rows that they protect, against the figures of run A. A budget
that holds at every corner is marked met. The budget of gm R1' also applies
under mismatch, where only the phase and gain rows test it (section 6).

.. list-table:: Budgets on the schematic (run A)
   :header-rows: 1
   :widths: 22 11 17 9 9 9 11 12

   * - Budget
     - Value
     - Protects
     - tt
     - slow
     - fast
     - slow_passives_low
     - Result
   * - Supply current at tt (uA)
     - 270
     - supply_current
     - 351.2
     - 302.8
     - 399.3
     - 469.3
     - Missed
   * - Reference-level window (mV)
     - 50 or more
     - every row
     - 161
     - 70
     - 269
     - 161
     - Met
   * - Input impedance at 1 MHz (ohm)
     - 50
     - input_impedance
     - 122
     - 191
     - 81
     - 90
     - Missed
   * - Output resistance at n over R1
     - 100 or more
     - gain_flatness, phase_at_pole
     - 194
     - 149
     - 232
     - 210
     - Met
   * - Output resistance at p over R1
     - 100 or more
     - gain_flatness, phase_at_pole
     - 1987
     - 2105
     - 1832
     - 2234
     - Met
   * - gm R1'
     - 0.97 to 1.03
     - gain_flatness
     - 0.970
     - 0.961
     - 0.979
     - 0.972
     - Missed at slow
   * - Excess phase at the pole (deg)
     - 2.5 or less
     - phase_at_pole
     - 1.79
     - 2.21
     - 1.52
     - 1.34
     - Met
   * - Pole of R1 with Cp (MHz)
     - 600 or more
     - gain_flatness
     - 710
     - 590
     - 868
     - 829
     - Missed at slow
   * - Capacitance on p (fF)
     - 88 or less
     - gain_flatness
     - 86
     - 90
     - 84
     - 85
     - Missed at slow
   * - Conveyor gain at 10 kHz
     - 0.99 to 1.01
     - gain_flatness
     - 0.9999
     - 1.0002
     - 0.9998
     - 1.0000
     - Met
   * - Conveyor gain at 30 MHz
     - 0.99 to 1.01
     - gain_flatness
     - 1.040
     - 1.070
     - 1.026
     - 1.027
     - Missed
   * - Conveyor loop phase margin (deg)
     - 60 or more
     - input_impedance, gain_flatness, start_up
     - 54.7
     - 53.4
     - 51.8
     - 40.3
     - Missed
   * - Conveyor THD at 20 uA peak (%)
     - Well below 1
     - distortion
     - 0.15
     - 0.26
     - 0.08
     - 0.03
     - Met
   * - Stage's THD share at out (%)
     - 0.5 or less
     - distortion
     - 0.33
     - 0.59
     - 0.32
     - 0.18
     - Missed at slow

The rows of the specification on the same run are listed in the following
table.

.. list-table:: Rows on the schematic (run A)
   :header-rows: 1
   :widths: 26 12 12 12 16 22

   * - Row
     - tt
     - slow
     - fast
     - slow_passives_low
     - Limit
   * - supply_current (uA)
     - 351.2
     - 302.8
     - 399.3
     - 469.3
     - 400
   * - start_up (us)
     - 0.19
     - 0.37
     - 0.06
     - 0.06
     - 10
   * - pole (MHz)
     - 10.02
     - 9.61
     - 10.34
     - 9.69
     - 9 to 11
   * - phase_at_pole (deg)
     - -94.15
     - -94.96
     - -93.65
     - -93.30
     - -95 to -85
   * - gain_flatness (dB)
     - 0.19
     - 0.36
     - 0.15
     - 0.08
     - 0.5
   * - distortion (%)
     - 0.52
     - 0.94
     - 0.40
     - 0.23
     - 1
   * - input_impedance (ohm)
     - 122
     - 191
     - 81
     - 90
     - 200
   * - output_impedance (kohm)
     - 594
     - 605
     - 580
     - 511
     - 50 (stretch)
   * - pole_tuning
     - 2.38
     - 2.85
     - 2.19
     - 1.75
     - 2 (stretch)

Every binding row is met at the four locked corners except the supply current
at slow_passives_low. The phase at slow is 0.04 degrees inside its limit and
the supply current at fast 0.7 uA inside its limit, so neither has margin for
the crossings.


5 Notes on the budgets
======================

5.1 Supply current
------------------

The supply current at tt and its growth to slow_passives_low are listed by
branch in the following table (run A, op_branches). The fast and hot crossing
at 1.65 V belongs to the crossing runs and is not in this run.

.. list-table:: Supply current by branch (run A)
   :header-rows: 1
   :widths: 34 14 14 18 20

   * - Branch
     - Budget at tt (uA)
     - tt (uA)
     - slow_passives_low (uA)
     - Growth
   * - Stage tails and servo (tracks gm)
     - 110
     - 140.8
     - 189.6
     - 1.35
   * - R1's Thevenin pair
     - 105
     - 128.1
     - 161.8
     - 1.26
   * - Conveyor and its reference
     - 50
     - 79.1
     - 113.8
     - 1.44
   * - Reference divider
     - (counted in the total)
     - 3.2
     - 4.1
     - 1.26
   * - Total
     - 270
     - 351.2
     - 469.3
     - 1.34

Every branch is above its share. The gm-tracking share is set by two full
pairs (z and zc), each of which needs the whole gm, and by gm/ID 12.8, which
the stage's THD needs at slow. R1's pair is set by R1 = 2597 ohm. The
conveyor's share holds the shunt and its replica (about 10 uA) on top of the
class-AB output pair and the error amplifier, and it grows most, 1.44 times,
because it follows a reference that grows with low resistance and heat.

5.2 gm R1'
----------

The stage's gm is measured from p alone with n held still, and R1' is R1 in
parallel with the output resistance at p, both from study_section. gm R1' is
0.961 at slow and 0.970 to 0.979 at the other corners. The sizing takes the
servo's compression factor (1.024) from the same measurement at tt, so its
behavioural model gives 0.972 against 0.970 simulated. The conveyor's gain at
30 MHz (1.026 to 1.070) lifts the high-frequency gain by about as much as
gm R1' lowers it, so the two misses cancel in part in gain_flatness, and
neither budget holds alone.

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



5.8 Cascode gate shift
----------------------

With the cascode gates at a fixed share of VDD, the pair's drain follows VDD
while its source follows the reference level plus the pair's VSG. The pair and
its cascode share about VSG - VDSAT(pair) - VDSAT(cascode) - 3.5 I R1, and the
fixed gate puts that room at a different level at each corner: the PMOS
cascode at n fell 112 mV below its VDSAT at fast_hot and kept 32 mV at slow
(run G).

Each pair's cascode gates now sit one diode VSG below its own tail. The
devices are listed in the following table, per pair (Z, C) and for the
servo's replica (R).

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

5.9 Supply at the hot corners
-----------------------------

The supply row misses at slow_passives_low and fast_hot, where the plan
allows 380 uA. Four changes outside the conveyor take 15 to 16 uA off at both
corners (run N). The core of the conveyor's reference runs at half the
current of its copy to wn, from PMOS mirrors half as wide, so wp and wn are
unchanged, and its triode gain is refit so that slow_cold keeps 3.01 uA. The
feed of the stage's cascode gate diode falls from 4 uA to 1.5 uA. That diode
is then 0.65 um wide, and its width is taken 22 mV lower in VGS than the
tables give, because sized from the tables it sat 33 mV high at tt and took
the NMOS cascode at n to 15 mV at slow. The cascode gate shifts are sized for
1.7 uA per pair, the current that the narrow sinks already carried, and the
divider is 80 times R1's Thevenin pair. The supply by branch before and
after is listed in the following table (op_branches).

.. list-table:: Supply by branch at the hot corners (uA)
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Branch
     - slow_passives_low, before
     - slow_passives_low, after
     - fast_hot, before
     - fast_hot, after
   * - Stage tails, with the shifts
     - 165.1
     - 159.4
     - 161.7
     - 159.2
   * - Servo, tail line and cascode gate feed
     - 30.3
     - 26.4
     - 29.9
     - 26.2
   * - Conveyor
     - 74.1
     - 74.9
     - 81.6
     - 78.5
   * - Conveyor's reference and start-up
     - 13.8
     - 9.3
     - 14.9
     - 9.9
   * - R1's Thevenin pair
     - 160.3
     - 160.3
     - 156.9
     - 156.9
   * - Divider
     - 4.0
     - 2.0
     - 3.9
     - 2.0
   * - Total
     - 447.6
     - 432.2
     - 449.2
     - 433.0

The rest of the gap is held by the THD at slow (0.87% against 1%) and at
slow_cold (1.43%), where the stage's share is 0.50% and 1.34%. That share
grows with the peak over the tail, and the servo ties the tails at
slow_passives_low to those at slow through gm = 1/R, so every variant that
took current off the tails or R1's pair raised the THD at slow or slow_cold.
The variants are listed in the following table. Each is built on the
schematic before these changes (447.6 and 449.2 uA, THD 0.91% at slow and
1.425% at slow_cold, phase -94.85 degrees at slow), named "before", or on the
variant whose number it names.

.. list-table:: Supply variants (run N)
   :header-rows: 1
   :widths: 5 37 11 11 36

   * - No.
     - Variant
     - slow_passives_low (uA)
     - fast_hot (uA)
     - Outcome
   * - 1
     - Before, tail line and cascode gate feed at 2 uA
     - 440.8
     - 446.0
     - Settling at tt 2.5 us, gain at slow_cold 0.94 dB
   * - 2
     - Before, cascode gate feed at 1.5 uA, diode sized from the tables
     - 438.3
     - 444.4
     - vcnt 33 mV above its target at tt, NMOS cascode at n 15 mV above
       VDSAT at slow
   * - 3
     - 2, reference core at half current, triode gain unchanged
     - 423.5
     - 424.0
     - 11% less reference current, input impedance 207 ohm at slow
   * - 4
     - 2, reference core at half current, triode gain refit
     - 434.7
     - 435.7
     - Kept
   * - 5
     - 4, servo replica at 1/12 with 1.5 uA, replica's shift sink cut to
       L 20 um
     - 428.2
     - 430.6
     - Phase -98.1 degrees and gain 1.31 dB at slow_cold, and half the
       replica's area
   * - 6
     - 4, divider at 80 R1
     - 432.6
     - 433.6
     - Kept
   * - 7
     - 6, R1 2740 ohm (point 2650, 12.8)
     - 418.5
     - 419.6
     - THD 0.93% at slow and 1.55% at slow_cold
   * - 8
     - 6, R1 2740 ohm at gm/ID 12.2 (point 2650, 12.2)
     - 426.7
     - 428.1
     - THD 0.96% at slow and 1.52% at slow_cold
   * - 9
     - 6, level at 0.320 VDD
     - 429.6
     - 430.6
     - THD 0.97% at slow, no settle_us at fast
   * - 10
     - 6, tail line at 2 uA
     - 432.0
     - 434.0
     - The tails rose by as much as the line saved
   * - 11
     - 6, shifts at 1.4 uA per pair
     - 428.1
     - 430.3
     - THD 1.449% at slow_cold
   * - 12
     - 11, level at 0.326 or 0.329 VDD
     - 426.8
     - 429.0
     - No settle_us at fast
   * - 13
     - 4, start-up pull-up gated from vrc
     - 434.2
     - 434.9
     - Start-up at slow_cold 1.9 us, for 0.5 uA
   * - 14
     - 4 and 6 with the feed's diode corrected, shifts at 2 uA
     - 433.8
     - 433.8
     - THD 1.457% at slow_cold
   * - 15
     - 14 with shifts at 1.7 uA
     - 432.2
     - 433.0
     - Kept
   * - 16
     - 15 with the divider at 40 R1
     - 434.4
     - 435.1
     - Phase -96.61 degrees at slow_cold

The kept schematic (15) holds every row at the locked corners, with the phase
at slow at -94.86 degrees, and at slow_cold its phase, gain and input
impedance improve while its THD rises from 1.425% to 1.434%. A tail of L 1 um
at gm/ID 18, for more room above the level at slow_cold, would need 2 mm of
width. Closing the budget needs the class-AB tail of the architecture's
section 3.3, which lets the quiescent tail fall at a fixed THD.

The op bench steps at 20 ns, and its trapezoidal integration rings by 0.2 to
4.2 uA peak to peak in the kept schematic. A level of 0.329 VDD or less
raises the ring at fast to 16 uA, beyond the 2% band, so settle_us is not
printed, while the same deck at 0.5 ns steps shows 12 nA peak to peak.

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
the pole to 11.34 MHz at the top trim code (run D).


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
and the row misses at slow_passives_low and fast_hot. The margin of 0.7 uA
at fast in run A became a miss of 9.2 uA with the cascode gate shift (run H).
The phase at the pole comes next. It was 0.04 degrees inside its limit at
slow in run A, where the excess phase (2.21 degrees), gm R1' (0.961) and the
conveyor's gain at 30 MHz (1.070) all reach their worst, and it is 0.14
degrees outside in run H, with gm R1' at 0.967. The capacitance on p (90 fF) and the
R1 Cp pole (590 MHz) miss their budgets at slow because the pair's L grew to
0.5 um. The conveyor loop's margin (40 degrees at slow_passives_low) and the
input impedance (191 ohm at slow) hold their rows but miss their budgets.
The window, the output resistance at n and p, the excess phase and the
conveyor's THD hold with margin.

The crossings of the architecture's section 6.3, the planted faults of the
halved pair and the shortened R1, and the margins table over corners,
crossings and samples belong to the next issue.
