* study_terms: gain terms of the section at 10 kHz, trimmed and untrimmed
* ==============================================================================
* study_terms.sp  Gain terms of the all-pass section
* ==============================================================================
* Run by python -m altphase_sizer.measure.attribution, which splits the
* conveyor's p and n pins and C1 from their nodes with the probes vconvp,
* vconvn and vc1. At 10 kHz, T(0) = -(gm_C/gm_Z) a_n and the gain well above
* the pole is gm_C R1' a_p, where R1' is R1 with every output resistance at p.
* gm_Z here is the z output's current over the pair's input, which includes the
* output conductance at n, so that the two terms give T(0) exactly.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice

xdut vdd 0 in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune allpass
vsupply vdd 0 {vdd}
iin     0 in dc 0 ac 1
* out into a load held at the section's reference level
vout    out 0 dc {ref*vdd} ac 0

.include trim_search.inc

.control
* with the searched codes
set suffix = ""
.include terms.inc

* again with the gain trims at code 8, as the section leaves the servo
alterparam rb0 = 0
alterparam rb1 = 0
alterparam rb2 = 0
alterparam rb3 = 1
alterparam gb0 = 0
alterparam gb1 = 0
alterparam gb2 = 0
alterparam gb3 = 1
reset
set suffix = "_untrimmed"
.include terms.inc
.endc
.end
