* study_terms: gain terms of the section at 10 kHz, after the trims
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
ac lin 1 10k 10k
let i_p = real(i(v.xdut.vconvp))
let i_n = real(i(v.xdut.vconvn))
let i_z = real(i(v.xdut.vc1)) - i_n
let i_c = real(i(vout))
let v_in = real(v(xdut.p)) - real(v(xdut.n))
* the conveyor draws from p and n what enters in, and out carries -gm_C/gm_Z of z
let a_p = -i_p
let a_n = -i_n
let r1_eff = real(v(xdut.p)) / i_p
* out is held, so its current is gm_C alone, while z carries n's own conductance
let gm_r1 = -i_c / v_in * r1_eff
let gm_ratio = -i_c / i_z
let lf_term = gm_ratio * a_n
let hf_term = gm_r1 * a_p
let gain_10k_db = db(i(vout))
echo "gain_10k_db = $&gain_10k_db"
echo "gm_r1 = $&gm_r1"
echo "gm_ratio = $&gm_ratio"
echo "a_p = $&a_p"
echo "a_n = $&a_n"
echo "lf_term = $&lf_term"
echo "hf_term = $&hf_term"
echo "r1_eff = $&r1_eff"

ac lin 1 30meg 30meg
let gain_30m_db = db(i(vout))
echo "gain_30m_db = $&gain_30m_db"
.endc
.end
