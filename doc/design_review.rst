.. =============================================================================
.. design_review.rst  Design review findings and their coverage
.. =============================================================================

======================
Design review findings
======================

altphase-sizer sizes and draws a first-order current-mode all-pass section
(allpass) and a current-feedback instrumentation amplifier (cfia) on SKY130 at a
1.5 V supply. The section is an MCBTA with its bias, R1 and a trimmed C1, and
its pole sits at 10 MHz. So far only the section's input pair (allpass_pair) and
its mirror load (allpass_mirror) are drawn, and both pass DRC (the kit's KLayout
deck and Magic's full rules) and LVS in ``signoff run signoff/allpass.toml``.
Every finding below has a fix in the section's design description, and no
limit, corner or row was eased to close one.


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
     - The input_impedance row at every corner and a check in the sizing
       model. Not built yet (section sizing, schematic and op/ac benches).
   * - DR-2
     - Four class-A drains at n give about 20 kohm, so x = R1/Rn = 0.25 and
       abs(T(0)) = (1 - x)/(1 + x) drops by about 4 dB. At p the output
       resistance in parallel with R1 pulls gm R1 away from 1.
     - Blocks gain_flatness and phase_at_pole
     - Cascoded outputs at n and p, each with an output resistance of at least
       100 R1. The swing and the reference level are chosen to leave headroom
       for the cascodes.
     - A study bench that prints the output resistance at n and p at every
       corner, and the gain rows. Not built yet (section sizing, schematic and
       op/ac benches).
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
       equations and behavioural model, sections 3 and 4). The phase and gain
       rows come with the section sizing, schematic and op/ac benches.
   * - DR-4
     - A class-A conveyor clips. Sharing 60 uA among at least three class-A
       branches leaves 20 uA or less of bias in each, so a 20 uA peak cuts a
       branch off and THD reaches 5 to 9%.
     - Blocks distortion
     - Class-AB conveyor whose two shunt currents are copied to p and n.
       Crossover distortion is checked at 20 uA peak.
     - The distortion rows and a THD run of the conveyor alone in the
       section's study. Not built yet (transient and mismatch runs).
   * - DR-5
     - Where ss crosses low res and cap at 1.65 V and 85 C, the constant-gm
       currents grow 1.37 to 1.72 times and the divider current 1.26 times.
       The supply current reaches 392 to 423 uA against 400 uA.
     - Blocks supply_current at that crossing
     - At most 200 uA of the current at tt tracks gm, and the conveyor is
       biased from a weak-inversion reference. The crossing is a locked corner
       (slow_passives_low).
     - The supply_current row at slow_passives_low in CI. The corner is
       already in the section's limits. The op bench is not built yet
       (section sizing, schematic and op/ac benches).
   * - DR-6
     - Degeneration hides the halved-pair fault. With gm Rs above about 1.3 to
       2.7, halving W lowers Gm by less than 10%, which the trim absorbs at
       every corner. The loop already divides the pair's distortion by
       abs(s/(s + wp)), 0.29 at 3 MHz.
     - Blocks the fault check
     - No degeneration by default. The stage uses a plain pair near gm/ID 12
       (or a class-AB input whose gm scales with sqrt(W)), and any
       degeneration keeps gm Rs at 0.5 or less. The catch is expected at the
       slow corner.
     - The halved-pair fault, and THD and tail headroom at slow and cold in
       the section's study. The input pair is drawn as a plain pair without
       degeneration (W = 20 um, L = 0.35 um). The study bench pair_gmid gives
       gm/ID 12.66 at tt and 11.47 at slow at 20 uA per side on the extracted
       netlist (Drawn cells of the transconductance stage, section 4). The fault
       itself is not built yet (section layout and faults).
   * - DR-7
     - The start-up row cannot fail. A dead bias core leaves only the divider
       current, which is flat from the end of the ramp, so settle_us is near
       0, idd_ua is low and both rows pass.
     - False pass on start_up
     - settle_us is measured against the supply current of a live-state
       operating point of the same netlist, and the measure fails when the
       current never reaches it. A fault that removes the start-up device must
       fail spec:start_up.
     - The no-start-up fault. Not built yet (section layout and faults). The
       settle_us measure comes with the op bench (section sizing, schematic
       and op/ac benches).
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
       (crossings).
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
     - The trim spans 0.70 to 1.40 C_nom, and C_nom is taken net of the
       extracted capacitance at n. The halved-pair catch of DR-6 is rechecked
       with this floor.
     - The ac bench prints the chosen code, which must be at neither end of
       the range at any corner. Not built yet (section sizing, schematic and
       op/ac benches). The recheck comes with the fault run (section layout
       and faults).
   * - DR-11
     - A ``reset`` re-reads the deck and returns the temperature to the
       corner's. A trim search that sets 27 C only once measures the later
       codes at the corner temperature.
     - Wrong trim at slow and fast
     - The search sets 27 C after every ``reset``, and the final ``reset``
       restores the corner temperature.
     - The ac bench log, which shows each search step at 27 C and the figures
       at the corner temperature. Not built yet (section sizing, schematic and
       op/ac benches).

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
     - Not built yet (crossings). Pending rows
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
       the feedback pair sees 60 mV peak-to-peak.
     - Not built yet (comes with the amplifier's design). Pending row
       ``unbuilt:cfia:gain_topology``.
