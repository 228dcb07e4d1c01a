.. =============================================================================
.. design_review.rst  Design review findings and their coverage
.. =============================================================================

======================
Design review findings
======================

altphase-sizer sizes and draws a first-order current-mode all-pass section
(allpass) and a current-feedback instrumentation amplifier (cfia) on SKY130 at a
1.5 V supply. The section is an MCBTA with its bias, R1 and a trimmed C1, and
its pole sits at 10 MHz. The section's schematic is written by the tool from its
sizing and is simulated by the op, ac and tran benches of
``signoff run signoff/allpass.toml`` at the four locked corners, the crossings
slow_cold and fast_hot and on 30 mismatch samples in CI, and by the study benches of the section's study. Its
layout is not drawn yet. Only the input pair (allpass_pair) is drawn, and it
passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in the same
run. The amplifier is not designed yet.
Every finding below has a fix in the design description, and no limit, corner
or row was eased to close one.


1 Findings of the design review
===============================

The findings DR-1 to DR-11 are listed in the following table with the test or
run that covers each. A covering test that belongs to a later build step is
marked "not built yet" and names that step.

.. list-table:: Findings DR-1 to DR-11
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR-1
     - When w follows z and z is tied to n, V(in) equals V(n). The input
       impedance is then (1 + gm R1)/abs(s C1 + gm), about 9.95 kohm at 1 MHz
       against the 200 ohm row, at every corner.
     - Blocks input_impedance
     - The conveyor's voltage input is held at a reference level, which makes
       w a virtual ground. T(s) uses only the conveyed currents and does not
       change. The input impedance budget is 50 ohm at 1 MHz.
     - The input_impedance row (zin_ohm of the ac bench) at the four locked
       corners in CI. The section's schematic holds w with a class-AB loop.
       The crossings are not built yet (crossings and planted faults).
   * - DR-2
     - Four class-A drains at n give about 20 kohm, so x = R1/Rn = 0.25 and
       abs(T(0)) = (1 - x)/(1 + x) drops by about 4 dB. At p the output
       resistance in parallel with R1 pulls gm R1 away from 1.
     - Blocks gain_flatness and phase_at_pole
     - Cascoded outputs at n and p, each with an output resistance of at least
       100 R1. The swing and the reference level are chosen to leave headroom
       for the cascodes.
     - The gain and phase rows (gain_error_db and phase_deg of the ac bench)
       at the six corners in CI, the sizing tool's budget of the
       output resistance at n and p, and the study bench study_section
       (rout_n_kohm, rout_p_kohm) at the four locked corners (Study of the
       first-order all-pass section, run A). Rp is 1832 R1 or more and Rn
       149 R1 or more.
   * - DR-3
     - A rule per parasitic pole is too loose. Three parasitic poles at
       200 MHz put the phase at the pole at about -98.6 degrees
       (3 atan(10/200)), and an R1 Cp pole
       at 200 MHz alone takes the whole 0.5 dB at 30 MHz.
     - Blocks phase_at_pole
     - One summed budget of 2.5 degrees of excess phase at the pole (poles
       near 700 MHz), the R1 Cp pole at 600 MHz or more, gm R1' within 3% over
       corners and mismatch, and one gain budget that adds these terms. The
       sizing tool checks both with a behavioural model before layout.
     - Unit tests of the behavioural model against a closed-form value for
       each parasitic (Rn, Rp, Cp, Cn, the conveyor's gain and pole, the
       stage's pole and the input impedance), and of the budget check just
       inside and just past each limit, in tests/test_equations.py (Design
       equations and behavioural model, sections 3 and 4). The sizing tool
       stops on either budget (tests/test_sizing.py), and the ac bench prints
       the phase and gain rows at the six corners in CI. The study
       bench study_section gives 1.34 to 2.21 degrees of excess phase at the
       pole, gm R1' of 0.961 to 0.979 and an R1 Cp pole of 590 to 868 MHz at
       the four locked corners (Study of the first-order all-pass section,
       run A). gm R1' and the R1 Cp pole miss their budgets at slow.
   * - DR-4
     - A class-A conveyor clips. Sharing 60 uA among at least three class-A
       branches leaves 20 uA or less of bias in each, so a 20 uA peak cuts a
       branch off and THD reaches 5 to 9%.
     - Blocks distortion
     - Class-AB conveyor whose two shunt currents are copied to p and n.
       Crossover distortion is checked at 20 uA peak.
     - The distortion rows (thd_pct of the tran bench) at the four locked
       corners and on 30 mismatch samples in CI, and the study bench
       study_conveyor for the conveyor's own THD: the conveyor alone gives
       0.03 to 0.26% at 20 uA peak and the section 0.23 to 0.94% at the four
       locked corners (Study of the first-order all-pass section, run A).
       Mismatch samples are in the study's section 6.
   * - DR-5
     - Where ss crosses low res and cap at 1.65 V and 85 C, the constant-gm
       currents grow 1.37 to 1.72 times and the divider current 1.26 times.
       The supply current reaches 392 to 423 uA against 400 uA.
     - Blocks supply_current at that crossing
     - At most 200 uA of the current at tt tracks gm, a share lowered to
       110 uA by DR-22. The conveyor is biased from a weak-inversion
       reference. The crossing is a locked corner (slow_passives_low).
     - The supply_current row (idd_ua of the op bench) at slow_passives_low
       in CI, and the study bench op_branches, which splits the supply
       current by branch. The stage's tails are set by a gm servo (a replica
       of one pair against a res_high_po resistor of 6.32 R1), not by a
       constant-gm core.
   * - DR-6
     - Degeneration hides the halved-pair fault. With gm Rs above about 1.3 to
       2.7, halving W lowers Gm by less than 10%, which the trim absorbs at
       every corner. The loop already divides the pair's distortion by
       abs(s/(s + wp)), 0.29 at 3 MHz.
     - Blocks the fault check
     - No degeneration by default. The stage uses a plain pair near gm/ID 12
       (or a class-AB input whose gm scales with sqrt(W)), and any
       degeneration keeps gm Rs at 0.5 or less, a limit lowered to 0.2 by
       DR-22. The catch is expected at the slow corner.
     - The section's schematic uses two plain PMOS pairs without
       degeneration, each of two allpass_pair cells in parallel (W = 24 um,
       L = 0.5 um). The study bench pair_gmid gives gm/ID 12.50 at tt and
       11.26 at slow at 20 uA per side on the extracted netlist (Drawn cells
       of the transconductance stage, section 4). THD and tail headroom at
       slow and cold are not built yet (section distortion and tuning
       benches, mismatch and study), nor is the halved-pair fault (crossings
       and planted faults).
   * - DR-7
     - The start-up row cannot fail. A dead bias core leaves only the divider
       current, which is flat from the end of the ramp, so settle_us is near
       0, idd_ua is low and both rows pass.
     - False pass on start_up
     - settle_us is measured against the supply current of a live-state
       operating point of the same netlist, and the measure fails when the
       current never reaches it. A fault that removes the start-up device must
       fail spec:start_up.
     - The no-start-up fault (tests/faults/no_start_up.patch) in CI, which
       removes the start-up device of the conveyor's weak-inversion reference.
       The reference also feeds the stage's gm servo, so every tail stays off,
       and ``signoff run signoff/allpass.toml`` reports the fault caught by
       spec:start_up on the schematic. The op bench solves the live-state
       operating point with node sets on the servo and on the reference, and
       its post script (src/altphase_sizer/measure/settle.py, tested in
       tests/test_settle.py) leaves settle_us out when the supply current
       ends more than 2% away from it, which fails the row.
   * - DR-8
     - A miss at a crossing cannot be listed. signoff runs only configured
       corners, so a pending row for such a miss covers nothing and has to be
       removed.
     - Blocks the record of crossings
     - A crossing that misses a row becomes a [[corner]] of the block's own
       signoff/NAME.toml. It stays pending until it is mended and is kept
       afterwards.
     - The sign-off configuration and CI. No crossing is run yet, and
       signoff/allpass.toml holds only the locked corners. Not built yet
       (crossings and planted faults).
   * - DR-9
     - The VSB grid is too narrow. An NMOS source at the reference level
       (0.45 to 0.65 V) with its body at vss, or a PMOS pair in a well tied to
       vdd, lies outside VSB 0 to 0.4 V, and look-up stops with an error.
     - Blocks sizing
     - The tables are swept over VSB 0 to 0.8 V in 0.2 V steps.
     - Look-up at VSB 0.6 V returns a value and 0.9 V is refused with the
       axis and the table's range, on a table of known values
       (tests/test_lut.py) and on the pfet's ss -40 C table swept from the kit
       (tests/test_lut_kit.py), both run by ``make test`` in CI (gm/ID tables,
       sections 1 and 4).
   * - DR-10
     - The trim floor is too close. With the MIM dw and poly CD terms counted,
       the slow corner needs 0.77 to 0.78 C_nom at 27 C, and 0.1 pF of
       parasitic capacitance at n puts it at code 0 with the pole at 9.4 MHz
       at 85 C.
     - Degrades the pole margin
     - The trim spans 0.70 to 1.40 C_nom, widened to 0.70 to 1.475 C_nom by
       DR-15, and C_nom is taken net of the extracted capacitance at n. The
       halved-pair catch of DR-6 is rechecked with this floor.
     - The ac bench prints trim_code at the six corners in CI, and
       the code must be at neither end of the range. The sizing tool stops
       when the R C spread of the res and cap corners does not fit the range.
       The recheck is not built yet (crossings and planted faults).
   * - DR-11
     - A ``reset`` re-reads the deck and returns the temperature to the
       corner's. A trim search that sets 27 C only once measures the later
       codes at the corner temperature.
     - Wrong trim at slow and fast
     - The search sets 27 C after every ``reset``, and the final ``reset``
       restores the corner temperature.
     - The ac bench log, in which ngspice gives the temperature of each
       analysis and the deck gives the pole of each code it measures. The
       post script src/altphase_sizer/measure/trim.py recomputes the nearest
       code from that log, checks that its neighbours were measured and that
       the pole falls as the code rises, and fails the run otherwise
       (tests/test_trim.py, which also runs the benches' search in ngspice on
       an RC node with a known pole for each code).

One claim was rejected. The kit's res_high_po body resistor does carry a
temperature coefficient (tc1 = 0.514e-3 per kelvin), so the pole still drifts
after trim, by about -3.3% at 85 C and +2.9% at -40 C.


2 Cases from the second review of the project plan
==================================================

The second review added the two cases in the following table. Both were found
from the design description and the design equations, and no simulation was
run for either.

.. list-table:: Cases SR-1 and SR-2
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - SR-1
     - At the slow and cold crossing (ss, 1.35 V, -40 C, res and cap high) a
       constant-gm tail set for 0.2 mS at gm/ID 12 falls from about 33 uA to
       18 to 23 uA. The stage then nearly clips at 20 uA peak and THD can
       exceed 1%. Only the shortest bench was to run at the crossings, so the
       tran bench would never have seen it.
     - Blocks distortion at that crossing
     - Every crossing runs every bench that a binding row uses (op, ac and
       tran). The transconductance stage's peak output current at each
       crossing is a budget of the section, and it must deliver 20 uA peak
       with margin.
     - The tran bench runs at the six corners in CI, and the study
       bench study_stage prints the stage's peak output current against its
       tail (19.6 to 19.8 uA from 55 to 78 uA, run A). The crossings are not
       built yet (crossings and planted faults). Pending rows
       ``unbuilt:allpass:crossings`` and ``unbuilt:allpass:peak_current``.
   * - SR-2
     - The amplifier's gain is (R2 + 1/gm)/(R1 + 1/gm), not R2/R1. At
       gm = 0.48 mS the baseline gives 102.1/12.1 = 8.45 (18.5 dB) against
       the 19.8 dB minimum. Raising R2 to 119 kohm only moves the problem,
       because a 20% fall in gm then gives 19.7 dB. The feedback pair's gate
       also spans the full 0.6 V peak-to-peak output.
     - Blocks gain and gain_mismatch
     - Two identical transconductors, each degenerated by R1, with the output
       fed back through a 10:1 res_high_po divider. The 1/gm terms cancel and
       the feedback pair sees 60 mV peak-to-peak. The R1-degenerated
       transconductors were later replaced by the fixes of DR-17, DR-19, DR-23
       and DR-24.
     - Not built yet (comes with the amplifier's design). Pending row
       ``unbuilt:cfia:gain_topology``.


3 Later findings
================

The design description was changed after the first review, and the change was
examined again. DR-12 to DR-15 came from short ngspice runs that set its headroom
and passive spread against the kit's device models. DR-16 to DR-20 came from a
reviewer who was given only the requirements and the changed plan and who worked
the amplifier and the new budgets, and DR-21 to DR-25 from a second such
reviewer after those fixes. The findings are listed in the following table with
the test or run that covers each. Where a later fix replaced an earlier one, the
earlier row notes it.

.. list-table:: Findings DR-12 to DR-25
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR-12
     - A class-AB conveyor built from complementary source followers into
       mirrors needs a 1.6 to 1.8 V supply. No reference level fits at any
       condition, and even the best variant has a window of -293 mV at tt.
     - Blocks every row
     - The conveyor is a loop. Its output pair at w is common-source, and the
       copies are taken from that pair's gates.
     - The op and ac benches on the section's schematic at the slow corner in
       CI. The sizing tool stops when the reference-level window is under
       50 mV at slow or at the slow and cold crossing (tests/test_sizing.py).
       The op bench at slow and cold is not built yet (crossings and planted
       faults).
   * - DR-13
     - Plain cascodes at n and p leave no room for a reference level. The
       window is -495 mV at tt and -862 mV at the slow and cold crossing, and
       a PMOS of L 0.35 to 0.5 um is still far from saturation at 0.24 V.
     - Blocks every row
     - Low-voltage cascodes, with PMOS devices of L 1 um or more near
       gm/ID 15.
     - The study bench study_section prints the saturation margin of every
       output device at n and p at 20 uA peak at the four locked corners.
       Every cascode and the pair keep 32 mV or more at slow, and only the
       conveyor's bottom devices, which the reference level does not move,
       run below VDSAT (Study of the first-order all-pass section, run A,
       section 5.3).
   * - DR-14
     - With R1 = 5 kohm, n swings 200 mV either way and the window at the slow
       and cold crossing shrinks to -16 to +14 mV.
     - Blocks every row at that crossing
     - R1 is 3 kohm in the baseline, which leaves a window of about 0.17 V.
       The divider's current is counted in the supply budget, and the window
       has a budget of 50 mV.
     - The sizing tool (DR-12), and the window estimated from the saturation
       margins by the study bench study_section at the four locked corners:
       161, 70, 269 and 161 mV at tt, slow, fast and slow_passives_low
       against the 50 mV budget (Study of the first-order all-pass section,
       run A).
       The crossings are not built yet (crossings and planted faults).
   * - DR-15
     - An R1 bar 0.35 um wide with MIM units of 5 um spreads R C down to
       0.709. The slow passives then need a drawn C1 of 1.41 C_nom, above the
       top code of 1.40.
     - Degrades the pole at slow_passives_low
     - R1 bars at least 1 um wide and C1 units of about 8 um. The trim spans
       0.70 to 1.475 C_nom in steps of one unit.
     - In the section's schematic R1 is two res_high_po bars 1 um wide, and
       C1 is 28 fixed units and a 5-bit bank of 1 to 16 units, 0.70 to
       1.475 C_nom in steps of 0.025 C_nom. The sizing tool stops when the
       R C spread does not fit this range, and the ac bench prints trim_code
       at the six corners in CI, at neither end of the range.
   * - DR-16
     - A tail of twice the peak output current at the slow and cold crossing
       pushes the pair toward strong inversion. Its constant-gm current then
       grows 2.3 times toward slow_passives_low, and the stage and divider
       alone draw 424 uA.
     - Blocks supply_current
     - The stage's linearity budget is its simulated share of THD. It is met
       with degeneration up to gm Rs = 0.5 (0.2 since DR-22) or with a
       class-AB input before the tail current is raised. Supply growth is
       budgeted per branch, and fast and hot at 1.65 V is a crossing.
     - The study bench study_stage (the stage's THD share with an ideal
       conveyor, and its tail against its peak current) and op_branches (the
       supply current per branch) at the four locked corners: the share is
       0.18 to 0.59% against 0.5% (missed at slow), and the tails grow 1.35
       times from tt to slow_passives_low (Study of the first-order all-pass
       section, run A).
       The crossing runs are not built yet (crossings and planted faults).
   * - DR-17
     - Separate tails for the two transconductors add their noise
       differentially. One transconductor gives 26.6 nV/rtHz of thermal noise
       and both together 46 nV/rtHz at 100 kHz, against 40.
     - Blocks the amplifier's noise
     - A single tail with R/2 legs (replaced after DR-24), and a noise budget
       that counts the tails, loads, divider and reference.
     - Not built yet (the amplifier's design). A noise bench at 85 C will
       cover it.
   * - DR-18
     - A divider whose lower leg is a Thevenin source with a replica draws
       VDD/(2 Ru), which is 81 uA at tt for Ru = 9 kohm. The output also sits
       at a fixed fraction of VDD, which limits the PSRR to 26 dB.
     - Blocks the amplifier's supply_current
     - The lower leg returns to a single buffered and filtered reference,
       which also drives the feedback pair's other input.
     - Not built yet (the amplifier's design). The amplifier's op bench at
       slow_passives_low will cover it.
   * - DR-19
     - At 1.35 V and the slow and cold crossing no single pair accepts an
       input common mode of 0.6 to 0.9 V. A complementary input whose halves
       differ from the feedback transconductor gives a gain of about 14 dB.
     - Blocks the amplifier's gain
     - A complementary input with the divider's reference taken from the
       sensed input common mode, replaced after DR-23 by a Gm that does not
       depend on the common mode.
     - Not built yet (the amplifier's design). The gain rows at 0.6 V and
       0.9 V at every corner and crossing will cover it.
   * - DR-20
     - With split tails, (gds1 - gds2) R/2 appears at the input. At an input
       common mode of 0.9 V the input transconductor alone gave a CMRR of
       39.5 to 59.9 dB over 8 samples.
     - Blocks cmrr
     - One tail, long or cascoded, with the match of its conductance in the
       budget.
     - Not built yet (the amplifier's design). The cmrr row over the 30
       samples will cover it.
   * - DR-21
     - The conveyor's copies worked at 0.2 to 0.3 V behind low-voltage
       cascodes while the pair at w worked at 0.4 to 1.2 V. A PMOS copy of
       L 1 um then carries 0.82 to 0.86 of the original current, T(0) falls
       by 0.75 to 1.1 dB at tt, and the unequal N and P copies add even-order
       distortion.
     - Blocks gain_flatness
     - The pair at w is cascoded in the same way as its copies, and the
       conveyor's gain budget calls for equal VDS.
     - The study bench study_conveyor prints the conveyor's current gain at
       10 kHz and 30 MHz at the four locked corners: 0.9998 to 1.0002 at
       10 kHz, and 1.026 to 1.070 at 30 MHz against the 1% budget (Study of
       the first-order all-pass section, run A).
   * - DR-22
     - At the slow and cold crossing the plain pair's third harmonic is 2.2%
       (0.63% at out). Degeneration at gm Rs = 0.5 removes it but lets the
       halved-pair fault pass with the pole at 9.1 to 9.2 MHz. A tail 1.2
       times larger raises the supply current to 418 uA at slow_passives_low
       and 440 uA at the fast and hot crossing at 1.65 V. The conveyor's
       reference grows 1.37 times rather than 1.2.
     - Blocks distortion at a crossing, supply_current or the fault check
     - Degeneration is limited to gm Rs = 0.2, and class-AB (adaptive) tail
       biasing comes before any rise in quiescent tail current. The
       gm-tracking share is at most 110 uA at tt, and the growth is restated
       for each branch.
     - The op bench's idd_ua at slow_passives_low in CI, and the study
       benches study_stage and op_branches at the four locked corners (Study
       of the first-order all-pass section, run A). The stage is a plain pair
       without degeneration or class-AB tail at gm/ID 12.8, and its THD share
       misses at slow. The
       slow and cold and the fast and hot crossings and the halved-pair fault
       are not built yet (crossings and planted faults).
   * - DR-23
     - Taking the divider's reference from the input common mode makes the
       output follow that common mode with a gain close to 1, and the CMRR
       falls to about 20 dB. A filter slow enough for 70 dB (5 ms) still
       holds the reference at 0 V when the supply ramp ends.
     - Blocks cmrr or start_up
     - The output level is set by a fixed reference from a resistor ratio,
       and local feedback makes the transconductors' Gm independent of the
       common mode.
     - Not built yet (the amplifier's design). The amplifier's cmrr rows and
       op bench will cover it.
   * - DR-24
     - R/2 legs that carry the bias current drop 100 to 116 mV. An input at
       0.6 V is then held only by a PMOS pair ten times wider, with 15 mV to
       spare at the slow and cold crossing, and 0.9 V at tt falls between the
       limits of the two halves.
     - Blocks the amplifier's gain at 0.9 V
     - I R drops of 30 to 40 mV at most, with Gm set by R through local
       feedback.
     - Not built yet (the amplifier's design). The gain rows at 0.6 V and
       0.9 V at every corner and crossing will cover it.
   * - DR-25
     - When in is driven from a current source, w (the output pair's ro,
       about 250 kohm, with 0.1 pF) and the output pair's gates are two
       high-impedance nodes. A loop fast enough for 50 ohm at 1 MHz crosses
       over near 180 MHz with about 2 degrees of phase margin, and Miller
       compensation across the pair at w leaves a 9% error at w at 30 MHz.
     - Blocks input_impedance, gain_flatness and start_up
     - A series-RC nulling zero at the gate nodes, and a loop budget of 60
       degrees of phase margin at every corner and crossing.
     - The study bench study_conveyor (loop gain by double injection with w
       driven from an ideal current source, at -20, 0 and +20 uA) at the four
       locked corners, and the op bench's settle_us in CI. The case was
       confirmed on the earlier schematic (margin -19 to 33 degrees, bursts
       near 40 MHz in the tran bench). The conveyor carries a shunt at w
       whose current is copied to p and n, so w is not a second integrator,
       and a MIM capacitor from gp to gn. The margin is 51.1 to 76.3 degrees
       from an ideal source and 43.7 to 74.0 degrees from 50 fF, at -20, 0
       and +20 uA and the ten corners of the configuration, short of 60
       degrees at 22 and 27 of the 30 points, and the still row holds at all
       ten from both sources (Study of the first-order all-pass section, run
       AK, section 10.10).


4 Findings on the first schematic
=================================

The section's first schematic was simulated at the four locked corners and on
two sets of 30 mismatch samples, and one mismatch run removed the mismatch of
one group of devices at a time. DR-26 to DR-30 came from those runs and from the
sizing's window estimate, and DR-31 to DR-35 from a reviewer who was given the
requirements and the changed design description, and whose cases rest on short
runs of the kit's models. The findings are listed in the following table with
the run that covers each. Runs G to AH are those of the Study of the
first-order all-pass section (section 2). DR-36 came from a transient run
with a slow input sine.

.. list-table:: Findings DR-26 to DR-37
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR-26
     - The servo's replica pair compares a 55 mV drop against its own offset,
       and its NMOS mirror folds 6.5 uA per side. gm R1' then has a sigma of
       13.6 to 15.6% over 30 samples, the gain error reaches 3.4 dB and the
       phase at the pole -104 degrees, while the C1 trim still holds every
       pole at 9.9 to 10.4 MHz.
     - Blocks gain_flatness_mismatch and phase_at_pole_mismatch
     - gm_C R1' a_p keeps a sigma of at most 1.2%, by R1's trim where the
       servo alone can't, and gm is never trimmed.
     - The attribution bench on the CI seeds and seed 2027 before and after
       (runs W and AD, Study section 10). With the servo at 16 times the
       area, gm_C R1' untrimmed has a sigma of 7.30% (9.48% before), half
       of it from the replica pair and half from its mirror (run AC). R1's
       trim (0.825 to 1.20 R1 in 2.5% steps) leaves the gain at 30 MHz with
       a sigma of 0.058 dB, and the mismatch rows of the phase and the gain
       hold on both seed sets (-94.43 and -94.37 degrees, 0.29 and 0.30 dB,
       run AD). Measured at 10 kHz, gm_C R1' a_p keeps a sigma of 1.62%
       after the trim, above the 1.2% budget, because R1's code is chosen on
       the gain at 30 MHz.
   * - DR-27
     - Without the servo's mismatch the conveyor's output devices give a_p
       and a_n a sigma of 2.0 to 3.1%, and 4 to 8 of 30 samples miss
       gain_flatness. Four times their area lowers that to 0.8 to 0.9% but
       raises the input impedance to 252 to 518 ohm.
     - Blocks gain_flatness_mismatch
     - (gm_C/gm_Z) a_n keeps a sigma of at most 1.2%, with the copies' gate
       capacitance counted in the loop's compensation.
     - The attribution on both seed sets (runs W and AD). The conveyor's
       NMOS output devices were given four times the area and the PMOS
       devices half, which holds the gate nodes' capacitance, and the input
       impedance is 39 to 166 ohm at the ten corners (run AK). a_p and a_n
       keep a sigma of 2.89 and 2.85% untrimmed, and the C pair's trim leaves
       (gm_C/gm_Z) a_n at 0.51% (run AD, CI seeds). With the gate nodes'
       coupling capacitor the loop margin is 43.7 to 76.3 degrees (run AK,
       Study section 10.10).
   * - DR-28
     - The reference level is a fixed share of VDD. At 0.332 VDD it sat inside
       the window at slow but above the window that the sizing estimated at
       slow and cold.
     - Blocks every row at the slow and cold crossing
     - One share of VDD lies in every window with 50 mV of common room. The
       stage's PMOS cascodes take their gate one diode below their own pair's
       tail and share that tail's well, so the pair and its cascode keep
       their room whatever the level, and the level is set in the middle of
       the window that every corner and crossing shares.
     - The sizing's design-point sweep (windows at the six corners and two
       more crossings), study_section at the six corners (run R), and op,
       ac and tran at slow_cold in CI (run O). At slow_cold the tail keeps
       29 mV and the NMOS cascode at n 147 mV at the full swing (run R). The
       pairs' bodies at their common source were built and dropped (run K):
       VSG fell only 33 mV at slow and cold, and the pair lost as much VSD.
   * - DR-29
     - The supply current is 469 uA at slow_passives_low, and the conveyor's
       reference follows 1/R and temperature, so its branch grows 1.44 times.
     - Blocks supply_current
     - A conveyor reference without a resistor (a triode NMOS in its place),
       and the supply stated per branch at slow_passives_low and fast and hot
       at 1.65 V.
     - The op bench at slow_passives_low and fast_hot in CI (run O) and
       op_branches at the six corners (run R). The reference's change took
       33 uA off at slow_passives_low (run J), and four smaller changes 16 uA
       more (run U), and the servo's longer replica took 8.5 to 10.4 uA off the
       stage's tails and bias (run AD).
       The row still misses (418.7 and 422.7 uA, run AD), and the attempts
       are in the study (section 9.4). With both gain trims at code 15 the
       supply is 465.0 and 468.9 uA (run AD, Study section 10.7).
   * - DR-30
     - The halved-pair catch at slow needs gm to fall about 24%. It is lost if
       the fault also halves the servo's replica or if gm is trimmed.
     - Degrades the halved-pair fault
     - The patch halves only the drawn pair cells, and gm is never trimmed.
     - The fault entries come with the crossings and planted faults. A copy
       of the schematic with the pair cells halved (run P) is caught at slow
       (pole 8.38 MHz at code 0).
   * - DR-31
     - T(0) = -(gm_C/gm_Z) a_n has a sigma of 2.4 to 3.4%, which the C1 and
       R1 trims leave as it is.
     - Blocks gain_flatness_mismatch
     - Switched slices of the C pair's tail, searched first at 10 kHz.
     - The C pair's tail trim (0.80 to 1.175 of its width in 2.5% steps)
       and its search's log in every trimmed bench. The low-frequency term
       goes from 3.46% untrimmed to 0.51% after the trim (run AD, CI
       seeds), and codes 4 to 13 are used on both seed sets.
   * - DR-32
     - A trim of R1 wide enough for the servo's 13.6 to 15.6% must reach 1.7
       to 1.9 R_nom, which lets a shortened R1 pass. A larger drop makes gm
       R1 drift 2.5 to 5% after the trim.
     - Blocks the shortened-R1 fault
     - The servo's devices about 16 times larger at the same 55 mV drop, and
       R1's trim over about +-15%.
     - The servo's sigma by part (run AC) and its drift after the trim
       (run AD, Study section 10.3). The servo holds 7.3%, not 4%, and
       R1's trim reaches 0.825 to 1.20 R1, which one sample of 60 uses to
       its end (code 15, 0.13 dB left at 30 MHz, run AD). The shortened-R1
       fault comes with the planted faults.
   * - DR-33
     - Halving W at a fixed tail current was expected to take 11 to 22% off
       gm, short of the 24% that the catch at slow needs.
     - Blocks the halved-pair fault
     - None that keeps the design. The entry is kept and its escape listed.
     - Run P: at the chosen point the pair's gm falls 25 to 27% at the six
       corners, because the halved pair also loses VSD margin, so the slow
       corner's code goes from 5 to 0 and the pole to 8.38 MHz.
   * - DR-34
     - Parallel trim branches of 1 um bars put 107 to 206 fF on p, and a
       branch on one side moves the level.
     - Degrades phase_at_pole and gain_flatness
     - Series segments of Ra and Rb at their rail ends, changed together.
     - study_section's capacitance on p at the ten corners with R1's trim
       built as series segments at the rail ends (run AK): 78.4 to 92.4 fF,
       and the R1 Cp pole 589 to 873 MHz, below the 600 MHz budget at slow
       and slow_cold (590 and 589 MHz), with R1 at code 7, and 6 at tt.
   * - DR-35
     - No single lever closes the supply or the slow and cold window, and the
       window's lower edge moves by 88 mV or more between slow and slow and
       cold.
     - Blocks supply_current and the slow and cold window
     - R1, gm/ID, L, the level, the cascodes and the tails are one design
       point, swept by the sizing tool over R1 and gm/ID against the supply,
       the window at every corner and crossing, the capacitance on p and the
       THD share.
     - The sizing's sweep (the region and the chosen point in its report and
       build/size/allpass_region.png), compared with the schematic in
       tests/test_point.py (run N). No point of the grid holds the THD share
       at slow_cold within the supply, so the section is sized at a chosen
       point, and its misses are listed (Study, section 9).
   * - DR-36
     - Drawing input current moved the loop's crossing to where gp lagged
       gn, and the conveyor oscillated near 69 MHz.
     - Blocks every row
     - A MIM capacitor from gp to gn.
     - The still row at ten corners, 0 and 50 fF (run AG).
   * - DR-37
     - The gate-node capacitor raised the input impedance near 30 MHz; from
       50 fF the gain failed at three corners.
     - Blocks gain_flatness
     - Error amplifier's tail 1.5 times, wider shunt on its shortest bar,
       quiescent current raised.
     - gain_flatness_source rows (run AK).
