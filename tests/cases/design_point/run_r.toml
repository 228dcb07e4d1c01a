# Figures of run R of the section's study, taken from build/sim_u/spec by
# tools/design_point_case.py

[point]
r1_ohm = 2600
gm_id  = 12.8
level  = 0.331

[corner.tt]
tail_mv       = 259.6
nmos_mv       = 149.8
stack_mv      = 286.3
stage_ua      = 139.9
r1_pair_ua    = 127.5
divider_ua    = 1.60
cp_ff         = 82.3
stage_thd_pct = 0.375

[corner.slow]
tail_mv       = 166.4
nmos_mv       = 45.7
stack_mv      = 212.7
stage_ua      = 135.5
r1_pair_ua    = 98.8
divider_ua    = 1.24
cp_ff         = 85.0
stage_thd_pct = 0.504

[corner.fast]
tail_mv       = 344.2
nmos_mv       = 265.8
stack_mv      = 376.8
stage_ua      = 139.0
r1_pair_ua    = 167.0
divider_ua    = 2.11
cp_ff         = 81.2
stage_thd_pct = 0.346

[corner.slow_passives_low]
tail_mv       = 320.3
nmos_mv       = 129.6
stack_mv      = 271.8
stage_ua      = 183.1
r1_pair_ua    = 161.0
divider_ua    = 2.03
cp_ff         = 80.4
stage_thd_pct = 0.236

[corner.slow_cold]
tail_mv       = 29.1
nmos_mv       = 146.7
stack_mv      = 479.6
stage_ua      = 108.8
r1_pair_ua    = 104.8
divider_ua    = 1.33
cp_ff         = 91.0
stage_thd_pct = 1.308

[corner.fast_hot]
tail_mv       = 471.7
nmos_mv       = 151.5
stack_mv      = 85.3
stage_ua      = 181.8
r1_pair_ua    = 157.5
divider_ua    = 1.98
cp_ff         = 77.4
stage_thd_pct = 0.219
