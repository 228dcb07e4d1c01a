# Figures of run N of the section's study, taken from build/sim_k/spec by
# tools/design_point_case.py

[point]
r1_ohm = 2600
gm_id  = 12.8
level  = 0.331

[corner.tt]
tail_mv       = 255.9
nmos_mv       = 140.9
stack_mv      = 287.6
stage_ua      = 146.6
r1_pair_ua    = 127.0
divider_ua    = 3.19
cp_ff         = 82.4
stage_thd_pct = 0.365

[corner.slow]
tail_mv       = 160.5
nmos_mv       = 39.7
stack_mv      = 216.1
stage_ua      = 143.6
r1_pair_ua    = 98.4
divider_ua    = 2.46
cp_ff         = 84.9
stage_thd_pct = 0.518

[corner.fast]
tail_mv       = 342.0
nmos_mv       = 255.9
stack_mv      = 377.5
stage_ua      = 144.7
r1_pair_ua    = 166.4
divider_ua    = 4.19
cp_ff         = 80.9
stage_thd_pct = 0.341

[corner.slow_passives_low]
tail_mv       = 313.3
nmos_mv       = 119.6
stack_mv      = 273.0
stage_ua      = 195.4
r1_pair_ua    = 160.3
divider_ua    = 4.02
cp_ff         = 80.6
stage_thd_pct = 0.237

[corner.slow_cold]
tail_mv       = 26.4
nmos_mv       = 146.4
stack_mv      = 480.4
stage_ua      = 112.9
r1_pair_ua    = 104.4
divider_ua    = 2.63
cp_ff         = 90.8
stage_thd_pct = 1.322

[corner.fast_hot]
tail_mv       = 467.2
nmos_mv       = 131.0
stack_mv      = 84.9
stage_ua      = 191.6
r1_pair_ua    = 156.9
divider_ua    = 3.94
cp_ff         = 77.2
stage_thd_pct = 0.226
