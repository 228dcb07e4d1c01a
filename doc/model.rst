.. =============================================================================
.. model.rst  Design equations and behavioural model of the section
.. =============================================================================

=============================================
Design equations and behavioural model
=============================================

The sizing tool holds the design equations of the MCBTA all-pass filter
(Low voltage MCBTA, sections 2, 4 and 5) as functions in SI units, and a
behavioural model of one section with the parasitics that the section's
budgets limit. The model reports the figures that the ac bench prints, so a
size can be checked against the budgets before any layout.


1 Design equations
==================

The equations are listed in the following table.

====================== ===================================================
Function               Equation
====================== ===================================================
k_factor               K = mu Cox W / (2 L)
transconductance       gm = sqrt(2 IB K)
first_order            T(s) = (s gm R1 - gm/C1) / (s + gm/C1)
matched_r1             R1 = 1/gm, pole at gm/C1
section_capacitor      C = gm / (p wc), for a pole at p wc
cascade                T(s) = product of the sections' first_order
====================== ===================================================

The paper's design examples (Low voltage MCBTA, section 6) are kept as printed
in the unit tests' fixtures, and the tool's values are compared with them at
the printed precision. At gm = 0.5 mS and 1 MHz the tool gives R1 = 2 kohm and
C = 79.58 pF, and for poles at 0.73, 1.37, 1 and 1 it gives 109, 58, 79.6 and
79.6 pF. The ideal cascade of those four sections has unit magnitude and
-360 degrees of phase at 1 MHz.


2 Behavioural model
===================

The current entering ``in`` is conveyed into node p and into node n as
a(s) I(in). Node p holds R1, the output resistance Rp and the capacitance Cp
to AC ground, and node n holds C1, the parasitic capacitance Cn and the output
resistance Rn. The stage pushes g(s) (V(p) - V(n)) into n and the same
current out of ``out``. Nodal analysis then gives

   V(n)/I(in) = a (1 + g Zp) / (s (C1 + Cn) + 1/Rn + g)

   T(s) = g (a Zp - V(n)/I(in))

where Zp = R1 || Rp || 1/(s Cp), a(s) = a0 / (1 + s/wa) and
g(s) = gm / (1 + s/wg). The input impedance is Rw / abs(1 + A(s)), where Rw
is the conveyor's open-loop resistance at w and A(s) its loop gain with one
pole. With every parasitic at its ideal value the model is first_order.

The model's fields are listed in the following table.

================= ============================================== ==========
Field             Meaning                                        Ideal
================= ============================================== ==========
gm, r1, c1        Section values                                 (given)
rn, rp            Output resistance at n and at p                inf
cp                Capacitance on p                               0
cn                Capacitance at n, added to C1                  0
conveyor_gain     DC current gain a0 of the conveyor's copies    1
conveyor_pole_hz  Pole of a(s)                                   inf
stage_pole_hz     Pole of g(s), at both of the stage's outputs   inf
w_resistance      Open-loop resistance Rw at w                   0
loop_gain         DC loop gain holding w                         inf
loop_pole_hz      Pole of the loop gain                          inf
================= ============================================== ==========

The figures are computed on 400 points per decade from 10 kHz to 3 GHz, with
the same functions that a bench uses on its own samples. They are listed in
the following table.

================ ============================================================
Figure           Definition
================ ============================================================
pole_mhz         -3 dB frequency of V(n)/I(in), relative to its value at 10 kHz
phase_deg        Phase of T at pole_mhz relative to 10 kHz, unwrapped
gain_error_db    Largest abs(20 log10 abs(T)) from 10 kHz to 30 MHz
zin_ohm          Input impedance at 1 MHz
excess_phase_deg Phase of V(n)/I(in) at pole_mhz, less that of one pole (-45)
gm_r1_eff        gm R1', where R1' = R1 || Rp
r1_cp_pole_mhz   1/(2 pi R1 Cp)
================ ============================================================

Because phase_deg is taken relative to 10 kHz, the ideal section with a
10 MHz pole gives -89.885 degrees, not -90.


3 Budgets
=========

``budget_misses`` returns every budget that a section misses, with its figure
and limit. The budgets are listed in the following table.

=================== ======================================== ===============
Budget              Figure                                   Limit
=================== ======================================== ===============
excess_phase_deg    abs(excess_phase_deg)                    at most 2.5 deg
gm_r1_error         abs(gm R1' - 1)                          at most 0.03
conveyor_gain_error abs(abs(a) - 1) at DC and at 30 MHz      at most 0.01
zin_ohm             zin_ohm                                  at most 50 ohm
r1_cp_pole_mhz      r1_cp_pole_mhz                           at least 600
rn_over_r1          Rn / R1                                  at least 100
rp_over_r1          Rp / R1                                  at least 100
=================== ======================================== ===============

With a0 = 1, a conveyor pole misses the excess-phase budget (below about
224 MHz) before it misses the conveyor's gain budget (below about 210 MHz).
The gain budget checks abs(a) only at DC and at 30 MHz, which bounds the band
for the model's single pole.


4 Hand calculations
===================

Each parasitic is compared in the unit tests with a closed-form value at one
point, with gm R1 = 1, R1 = 3 kohm and the pole at 10 MHz. The points are
listed in the following table.

===================================== ====================================
Parasitic                             Hand value
===================================== ====================================
Rn = 4 R1                             abs(T(0)) = (1 - x)/(1 + x) = 0.6
Cp for a 600 MHz R1 Cp pole           -0.142 dB at 30 MHz
Rp = 100 R1                           -0.078 dB at 30 MHz, T(0) = -1
Conveyor pole at 200 MHz              -92.60 deg at the shifted pole
Stage pole at 200 MHz                 +0.217 dB at 10 MHz
a0 = 0.99                             -0.087 dB everywhere
Rw 20 kohm, loop 1000, pole 100 kHz   200.8 ohm at 1 MHz
Cn = 0.1 C1                           pole at 10/1.1 MHz, no excess phase
===================================== ====================================

The conveyor pole's phase is -92.71 degrees from DC and -92.60 degrees
relative to 10 kHz. A pole at half that frequency or one of the opposite sign
misses each of these values by far more than the tests allow.
