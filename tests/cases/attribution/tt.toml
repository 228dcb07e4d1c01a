# ==============================================================================
# tt.toml  Gain terms at tt against two other benches
# ==============================================================================
# The committed schematic of commit 960ceee at tt, without mismatch. [terms]
# is the group "none" of
#   signoff sim signoff/allpass.toml attribution --schematic --corner tt --samples 0
# and the other two tables are from run R of the section's study
#   signoff sim signoff/allpass.toml ... study_section study_conveyor --schematic --samples 0
# Figures copied from the runs' logs.

[terms]
gain_10k_db = -0.110149
gain_30m_db = -0.0274641
gm_r1       = 0.930123
gm_ratio    = 0.988511
a_p         = 0.999406
a_n         = 0.998877
lf_term     = 0.987401
hf_term     = 0.929571

[study_section]
gm_r1_effective = 0.929935

[study_conveyor]
conveyor_gain_p_10k = 0.9999073
conveyor_gain_n_10k = 0.9999073

# Sample 8 of signoff's seeds on the same schematic: the THD of the group
# "none" of `python -m altphase_sizer.measure.attribution --bench thd` on that
# sample's header and netlist, and distortion_mismatch of run R of the study
# (signoff sim signoff/allpass.toml ac tran --schematic --samples 30 --corner tt)
[sample_8]
attribution_thd_pct = 1.6514
signoff_thd_pct     = 1.6514
