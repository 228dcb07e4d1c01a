* ==============================================================================
* allpass_targets.spice  Bench targets of the all-pass section
* ==============================================================================
* Written by `altphase-sizer netlist allpass` (src/altphase_sizer/netlist.py) from
* build/size/allpass.json (`altphase-sizer size allpass`). Do not edit: change the generator or the sizing.

* pole that the trim search aims at, and the load's level at out as a share of vdd
.param pole_target_hz = 1e+07
.param ref = 0.331
* the trim search reads the target as a vector
.csparam pole_target_hz = {pole_target_hz}
