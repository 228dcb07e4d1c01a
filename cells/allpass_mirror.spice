* ==============================================================================
* allpass_mirror.spice  Matched NMOS mirror
* ==============================================================================
* Written by `altphase-sizer netlist` (src/altphase_sizer/netlist.py) from
* src/altphase_sizer/params.py. Do not edit: change the generator or the sizes.

.subckt allpass_mirror diode out vss
XA1 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XA2 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XA3 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XA4 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XB1 out diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XB2 out diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XB3 out diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XB4 out diode vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
* dummies, off, at the ends of the row
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends allpass_mirror
