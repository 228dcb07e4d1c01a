* ==============================================================================
* terms.inc  Gain terms of the all-pass section at 10 kHz
* ==============================================================================
* Control lines, included inside a .control block of study_terms.sp. Each
* figure is printed with the name in suffix appended.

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
echo "gain_10k_db$suffix = $&gain_10k_db"
echo "gm_r1$suffix = $&gm_r1"
echo "gm_ratio$suffix = $&gm_ratio"
echo "a_p$suffix = $&a_p"
echo "a_n$suffix = $&a_n"
echo "lf_term$suffix = $&lf_term"
echo "hf_term$suffix = $&hf_term"
echo "r1_eff$suffix = $&r1_eff"

ac lin 1 30meg 30meg
let gain_30m_db = db(i(vout))
echo "gain_30m_db$suffix = $&gain_30m_db"
destroy all
