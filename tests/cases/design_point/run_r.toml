# Figures of run R of the section's study, taken from build/sim_n2/spec by
# tools/design_point_case.py

[point]
r1_ohm = 2600
gm_id  = 12.8
level  = 0.331

[corner.tt]
tail_mv       = 255.9
nmos_mv       = 141.0
stack_mv      = 288.0
stage_ua      = 147.2
r1_pair_ua    = 127.5
divider_ua    = 3.20
cp_ff         = 82.4
stage_thd_pct = 0.361

[corner.slow]
tail_mv       = 160.4
nmos_mv       = 39.8
stack_mv      = 216.6
stage_ua      = 144.2
r1_pair_ua    = 98.8
divider_ua    = 2.47
cp_ff         = 85.0
stage_thd_pct = 0.515

[corner.fast]
tail_mv       = 342.0
nmos_mv       = 256.0
stack_mv      = 377.8
stage_ua      = 145.4
r1_pair_ua    = 167.0
divider_ua    = 4.20
cp_ff         = 81.0
stage_thd_pct = 0.340

[corner.slow_passives_low]
tail_mv       = 313.1
nmos_mv       = 119.5
stack_mv      = 273.3
stage_ua      = 196.3
r1_pair_ua    = 161.0
divider_ua    = 4.04
cp_ff         = 80.5
stage_thd_pct = 0.236

[corner.slow_cold]
tail_mv       = 26.5
nmos_mv       = 146.6
stack_mv      = 481.0
stage_ua      = 113.3
r1_pair_ua    = 104.8
divider_ua    = 2.64
cp_ff         = 90.8
stage_thd_pct = 1.312

[corner.fast_hot]
tail_mv       = 467.1
nmos_mv       = 130.9
stack_mv      = 85.2
stage_ua      = 192.5
r1_pair_ua    = 157.5
divider_ua    = 3.95
cp_ff         = 77.6
stage_thd_pct = 0.225
