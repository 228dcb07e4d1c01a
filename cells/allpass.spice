* ==============================================================================
* allpass.spice  First-order MCBTA all-pass section
* ==============================================================================
* Written by `altphase-sizer netlist allpass` (src/altphase_sizer/netlist.py) from
* build/size/allpass.json (`altphase-sizer size allpass`). Do not edit: change the generator or the sizing.

.subckt allpass_bias vdd vss pt vcnt vcpt vrc wp wn
* tail line, which is the tune port of the section
XTAILDIODE pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.35 l=1
* cascode gate of the stage's NMOS mirrors
XVCNTFEED vcnt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.25 l=1
XVCNT vcnt vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=4
* reference of the conveyor, a triode device in place of its resistor
XREFD wd wd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
XREFK wk wd wt vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1
XREFKC wp wg wk vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
XREFG wg wg wt vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=4
XREFT wt wg vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=4
XREFP wp wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XREFPD wd wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XREFPG wg wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
* copy to wn, for the NMOS devices that the reference biases
XREFPCOPY wn wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XREF wn wn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
* start-up into the core's diode, until wn is up
XSTARTW wp suw wd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
XSENSEW suw wn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XPULLUPW suw vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
* reference level and PMOS cascode gate, from VDD
XDTOP vdd vrc vss sky130_fd_pr__res_high_po w=1 l=1938
XDMID vrc vcpt vss sky130_fd_pr__res_high_po w=1 l=668.4
XDLOW vcpt vss vss sky130_fd_pr__res_high_po w=1 l=288.7
.ends allpass_bias

.subckt allpass_servo vdd vss pt vcnt vcpt vrc wp wn
* drop across the servo resistor, returned to the reference level
XSRC sa wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XSRCC ga vcpt sa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XRSERVO ga vrc vss sky130_fd_pr__res_high_po w=1 l=49.21
XSINK vrc wn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
* replica of one pair, its cascodes and its mirror
XRTAIL rt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=53.6 l=1
XRA ra ga rt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XRB rb vrc rt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XRCASA x rg ra rt sky130_fd_pr__pfet_01v8_lvt w=12.7 l=0.5
XRCASB rm rg rb rt sky130_fd_pr__pfet_01v8_lvt w=12.7 l=0.5
* cascode gate rg, one diode below rt
XSHIFTR rg rg rt rt sky130_fd_pr__pfet_01v8_lvt w=0.63 l=4
XSHIFTSINKR rg vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14
XCSHIFTR rg rt sky130_fd_pr__cap_mim_m3_1 w=4.81 l=4.81
XRMIRIN rm vcnt rms vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5
XRMIRINB rms rm vss vss sky130_fd_pr__nfet_01v8_lvt w=28.55 l=4
XRMIROUT rmo rm vss vss sky130_fd_pr__nfet_01v8_lvt w=28.55 l=4
XRMIROUTC x vcnt rmo vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5
* copy of the drop current, compared with the replica's at x
XCMP sb wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8
XCMPC x vcpt sb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XCX x vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* x sets the tail line
XTAILCOPY pt x xs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XRLIMIT xs vss vss sky130_fd_pr__res_high_po w=1 l=60.31
.ends allpass_servo

.subckt allpass_ta vdd vss p n out pt vcnt gtrim0 gtrim1 gtrim2 gtrim3
* pair Z: A gate at p, B gate at n
XTAILZ tz pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=321.5 l=1
XPAIRZ1 p n az bz tz vdd vss allpass_pair
XPAIRZ2 p n az bz tz vdd vss allpass_pair
XCASAZ za gz az tz sky130_fd_pr__pfet_01v8_lvt w=76.1 l=0.5
XCASBZ n gz bz tz sky130_fd_pr__pfet_01v8_lvt w=76.1 l=0.5
* cascode gate gz, one diode below tz
XSHIFTZ gz gz tz tz sky130_fd_pr__pfet_01v8_lvt w=3.78 l=4
XSHIFTSINKZ gz vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=4
XCSHIFTZ gz tz sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMIRINZ za vcnt zas vss sky130_fd_pr__nfet_01v8_lvt w=20.35 l=0.5
XMIRINBZ zas za vss vss sky130_fd_pr__nfet_01v8_lvt w=42.8 l=1
XMIROUTZ zao za vss vss sky130_fd_pr__nfet_01v8_lvt w=42.8 l=1
XMIROUTCZ n vcnt zao vss sky130_fd_pr__nfet_01v8_lvt w=20.35 l=0.5
* pair C: A gate at p, B gate at n
* tail of pair C, a fixed part and slices on gtrim0 to gtrim3
XTAILC tc pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=257.18 l=1
XINVPG0 gtrimb0 gtrim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XINVNG0 gtrimb0 gtrim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XSLICESW0 slice0 gtrimb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=0.35
XSLICE0 tc pt slice0 vdd sky130_fd_pr__pfet_01v8_lvt w=8.04 l=1
XINVPG1 gtrimb1 gtrim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XINVNG1 gtrimb1 gtrim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XSLICESW1 slice1 gtrimb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.4 l=0.35
XSLICE1 tc pt slice1 vdd sky130_fd_pr__pfet_01v8_lvt w=16.08 l=1
XINVPG2 gtrimb2 gtrim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XINVNG2 gtrimb2 gtrim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XSLICESW2 slice2 gtrimb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32.8 l=0.35
XSLICE2 tc pt slice2 vdd sky130_fd_pr__pfet_01v8_lvt w=32.16 l=1
XINVPG3 gtrimb3 gtrim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XINVNG3 gtrimb3 gtrim3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XSLICESW3 slice3 gtrimb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=65.55 l=0.35
XSLICE3 tc pt slice3 vdd sky130_fd_pr__pfet_01v8_lvt w=64.32 l=1
XPAIRC1 p n ac bc tc vdd vss allpass_pair
XPAIRC2 p n ac bc tc vdd vss allpass_pair
XCASAC out gc ac tc sky130_fd_pr__pfet_01v8_lvt w=76.1 l=0.5
XCASBC cb gc bc tc sky130_fd_pr__pfet_01v8_lvt w=76.1 l=0.5
* cascode gate gc, one diode below tc
XSHIFTC gc gc tc tc sky130_fd_pr__pfet_01v8_lvt w=3.78 l=4
XSHIFTSINKC gc vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=4
XCSHIFTC gc tc sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMIRINC cb vcnt cbs vss sky130_fd_pr__nfet_01v8_lvt w=20.35 l=0.5
XMIRINBC cbs cb vss vss sky130_fd_pr__nfet_01v8_lvt w=42.8 l=1
XMIROUTC cbo cb vss vss sky130_fd_pr__nfet_01v8_lvt w=42.8 l=1
XMIROUTCC out vcnt cbo vss sky130_fd_pr__nfet_01v8_lvt w=20.35 l=0.5
.ends allpass_ta

.subckt allpass_conveyor vdd vss in sense p n vcpt wp wn
* error amplifier, sensing w on the diode side
XEATAIL et wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2
XEAA ead sense et vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
XEAB ebd sref et vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
XEACA ea vcpt ead vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
XEACB gn vcpt ebd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
XEAMC1 ea vcn eas vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
XEAM1 eas ea vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1
XEAM2 ems ea vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1
XEAMC2 gn vcn ems vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
* class-AB control between the gate nodes
XABP gp wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.33 l=2
XABN gn wn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=2
XFLOATN gp vbn gn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1
XFLOATP gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1
XSTACKNF vbn wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.67 l=2
XSTACKN1 vbn vbn xn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
XSTACKN2 xn xn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XSTACKPF vbp wn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.67 l=2
XSTACKP1 vbp vbp xp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XSTACKP2 xp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.33 l=0.7
* nulling zero at gn
XRCN gn gnc vss sky130_fd_pr__res_high_po w=1 l=20.04
XCCN gnc vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* shunt at w, copied to p and n
* The shunt keeps w from acting as a second integrator in the loop. Its current is
* conveyed, and the error amplifier compares w with the shunt's own replica (sref),
* so the shunt carries only its bias at DC.
XRSHUNT in sd vss sky130_fd_pr__res_high_po w=1 l=0.5
XSHUNTC sd vcs sds vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5
XSHUNT sds sd vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5
XSHUNTP sdp sd vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5
XSHUNTCP p vcs sdp vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5
XSHUNTN sdn sd vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5
XSHUNTCN n vcs sdn vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5
XSREFFEED sref wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XSREF sref sref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5
* cascode gate of the shunt
XVCSFEED vcs wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.67 l=2
XVCS vcs vcs vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4
* cascode gates of the output pair
XVCPSINK vcp wn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.67 l=2
XVCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4
XVCNFEED vcn wp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.67 l=2
XVCN vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=4
* output pair at w and its copies to p and n, cascoded alike
XOUTPW apw gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7
XOUTPCW in vcp apw vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XOUTNW anw gn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1
XOUTNCW in vcn anw vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
XOUTPP app gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7
XOUTPCP p vcp app vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XOUTNP anp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1
XOUTNCP p vcn anp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
XOUTPN apn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7
XOUTPCN n vcp apn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XOUTNN ann gn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1
XOUTNCN n vcn ann vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
* gate nodes tied at high frequency
* Written last, because the kit's MIM capacitor draws mismatch and a device
* written earlier would shift the draws of every device after it.
XCCG gp gn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends allpass_conveyor

.subckt allpass_r1 vdd vss p rtrim0 rtrim1 rtrim2 rtrim3
* plain bars at p
XRA ra4 p vss sky130_fd_pr__res_high_po w=1 l=18.5
XRB p rb4 vss sky130_fd_pr__res_high_po w=1 l=8.57
* Ra's segments at vdd and Rb's at vss, the least bit's outermost
XINVPR0 rtrimb0 rtrim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XINVNR0 rtrimb0 rtrim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XRASEG0 vdd ra1 vss sky130_fd_pr__res_high_po w=7 l=3.16
XRASW0 ra1 rtrimb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=499.75 l=0.35
XRBSEG0 rb1 vss vss sky130_fd_pr__res_high_po w=14 l=3.1
XRBSW0 rb1 rtrim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=171.05 l=0.15
XINVPR1 rtrimb1 rtrim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XINVNR1 rtrimb1 rtrim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XRASEG1 ra1 ra2 vss sky130_fd_pr__res_high_po w=4 l=3.81
XRASW1 ra2 rtrimb1 ra1 vdd sky130_fd_pr__pfet_01v8_lvt w=255.1 l=0.35
XRBSEG1 rb2 rb1 vss sky130_fd_pr__res_high_po w=7 l=3.11
XRBSW1 rb2 rtrim1 rb1 vss sky130_fd_pr__nfet_01v8_lvt w=86.3 l=0.15
XINVPR2 rtrimb2 rtrim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XINVNR2 rtrimb2 rtrim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XRASEG2 ra2 ra3 vss sky130_fd_pr__res_high_po w=2 l=3.85
XRASW2 ra3 rtrimb2 ra2 vdd sky130_fd_pr__pfet_01v8_lvt w=133.25 l=0.35
XRBSEG2 rb3 rb2 vss sky130_fd_pr__res_high_po w=4 l=3.76
XRBSW2 rb3 rtrim2 rb2 vss sky130_fd_pr__nfet_01v8_lvt w=43.95 l=0.15
XINVPR3 rtrimb3 rtrim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XINVNR3 rtrimb3 rtrim3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XRASEG3 ra3 ra4 vss sky130_fd_pr__res_high_po w=1 l=3.78
XRASW3 ra4 rtrimb3 ra3 vdd sky130_fd_pr__pfet_01v8_lvt w=183.85 l=0.35
XRBSEG3 rb4 rb3 vss sky130_fd_pr__res_high_po w=2 l=3.66
XRBSW3 rb4 rtrim3 rb3 vss sky130_fd_pr__nfet_01v8_lvt w=57.15 l=0.15
.ends allpass_r1

.subckt allpass_c1 n vss trim0 trim1 trim2 trim3 trim4
* fixed part, 28 units
XCF1 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF2 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF3 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF4 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF5 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF6 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF7 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF8 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF9 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF10 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF11 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF12 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF13 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF14 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF15 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF16 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF17 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF18 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF19 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF20 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF21 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF22 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF23 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF24 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF25 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF26 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF27 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCF28 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
* trim0, 1 units on a bottom-plate switch
XCB0_1 n bottom0 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XSW0 bottom0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
* trim1, 2 units on a bottom-plate switch
XCB1_1 n bottom1 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB1_2 n bottom1 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XSW1 bottom1 trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
* trim2, 4 units on a bottom-plate switch
XCB2_1 n bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB2_2 n bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB2_3 n bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB2_4 n bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XSW2 bottom2 trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
* trim3, 8 units on a bottom-plate switch
XCB3_1 n bottom3 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB3_2 n bottom3 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB3_3 n bottom3 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB3_4 n bottom3 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB3_5 n bottom3 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB3_6 n bottom3 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB3_7 n bottom3 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB3_8 n bottom3 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XSW3 bottom3 trim3 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
* trim4, 16 units on a bottom-plate switch
XCB4_1 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_2 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_3 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_4 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_5 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_6 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_7 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_8 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_9 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_10 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_11 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_12 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_13 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_14 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_15 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XCB4_16 n bottom4 sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
XSW4 bottom4 trim4 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
.ends allpass_c1

.subckt allpass vdd vss in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune
XBIAS vdd vss tune vcnt vcpt vrc wp wn allpass_bias
XSERVO vdd vss tune vcnt vcpt vrc wp wn allpass_servo
XTA vdd vss p n out tune vcnt gtrim0 gtrim1 gtrim2 gtrim3 allpass_ta
XCONV vdd vss in in p n vcpt wp wn allpass_conveyor
XR1 vdd vss p rtrim0 rtrim1 rtrim2 rtrim3 allpass_r1
XC1 n vss trim0 trim1 trim2 trim3 trim4 allpass_c1
.ends allpass
