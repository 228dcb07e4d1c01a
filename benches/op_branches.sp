* op_branches: supply current of each branch, and the stage's bias
* ==============================================================================
* op_branches.sp  Study bench of the section's supply and stage bias
* ==============================================================================
* Device names are those of the schematic, so run it with --schematic. The
* resistor currents are those of the kit model's head element.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice

* trims at the codes of trim_inputs.inc (C1 at 0, the gain trims at 8); the
* supply with the gain trims at their tops is taken with --at rb0=1,... gb0=1,...
xdut vdd 0 in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune allpass
.include trim_inputs.inc
vsupply vdd 0 {vdd}
iin     0 in dc 0
vout    out 0 dc {ref*vdd}

* The servo has a second state with the tails far above their value, so both
* the servo and the conveyor's reference are set near their working point.
.nodeset v(xdut.xservo.x)=0.5 v(tune)=0.85
.nodeset v(xdut.wp)=0.8 v(xdut.wn)=0.55

.control
op
let idd_ua = -i(vsupply) * 1e6
* the C pair's tail is its fixed part and its four slices
let stage_tails_ua = (abs(@m.xdut.xta.xtailz.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xta.xtailc.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xta.xslice0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xta.xslice1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xta.xslice2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xta.xslice3.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e6
let stage_bias_ua = (abs(@m.xdut.xbias.xtaildiode.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xservo.xrtail.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xservo.xsrc.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xservo.xcmp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xvcntfeed.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e6
let conveyor_reference_ua = (abs(@m.xdut.xbias.xrefp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xrefpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xrefpg.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xrefpcopy.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xpullupw.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e6
let conveyor_ua = (abs(@m.xdut.xconv.xeatail.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xabp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xstacknf.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xstackp2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xvcp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xvcnfeed.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xvcsfeed.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xsreffeed.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xoutpw.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xoutpp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xconv.xoutpn.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e6
* R1's plain bars at p carry the whole current of Ra and of Rb, whatever the code
let r1_pair_ua = abs(@r.xdut.xr1.xra.rhead[i]) * 1e6
let divider_ua = abs(@r.xdut.xbias.xdtop.rhead[i]) * 1e6
let rest_ua = idd_ua - stage_tails_ua - stage_bias_ua - conveyor_reference_ua - conveyor_ua - r1_pair_ua - divider_ua
* pair A side of the z pair, and its cascode
let pair_gm_us = (@m.xdut.xta.xpairz1.xa1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xta.xpairz1.xa2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xta.xpairz1.xa3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xta.xpairz1.xa4.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xta.xpairz2.xa1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xta.xpairz2.xa2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xta.xpairz2.xa3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xta.xpairz2.xa4.msky130_fd_pr__pfet_01v8_lvt[gm]) * 1e6
let pair_gds_us = (@m.xdut.xta.xpairz1.xa1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xta.xpairz1.xa2.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xta.xpairz1.xa3.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xta.xpairz1.xa4.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xta.xpairz2.xa1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xta.xpairz2.xa2.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xta.xpairz2.xa3.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xta.xpairz2.xa4.msky130_fd_pr__pfet_01v8_lvt[gds]) * 1e6
let cascode_gm_us = @m.xdut.xta.xcasaz.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let pair_id_ua = abs(@m.xdut.xta.xpairz1.xa1.msky130_fd_pr__pfet_01v8_lvt[id]) * 8e6
let pair_vsd_v = v(xdut.xta.tz) - v(xdut.xta.az)
let pair_margin_mv = (pair_vsd_v - abs(@m.xdut.xta.xpairz1.xa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let replica_vsd_v = v(xdut.xservo.rt) - v(xdut.xservo.ra)
let replica_margin_mv = (replica_vsd_v - abs(@m.xdut.xservo.xra.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
* cascode gate shifts, carried by the tails
let shift_ua = (abs(@m.xdut.xta.xshiftsinkz.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xta.xshiftsinkc.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xservo.xshiftsinkr.msky130_fd_pr__nfet_01v8_lvt[id])) * 1e6
let servo_x_v = v(xdut.xservo.x)
* one branch of the conveyor's reference, the drop across its triode device and its gate
let reference_ua = abs(@m.xdut.xbias.xrefpcopy.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let reference_drop_mv = v(xdut.xbias.wt) * 1e3
let reference_gate_v = v(xdut.xbias.wg)
* level of in against the reference level
let in_offset_mv = (v(in) - v(xdut.vrc)) * 1e3
let r1_kohm = 1 / (1 / ((v(vdd) - v(xdut.p)) / abs(@r.xdut.xr1.xra.rhead[i])) + 1 / (v(xdut.p) / abs(@r.xdut.xr1.xrb.rhead[i]))) / 1e3
* drop across the switch of the tail's top slice, the one on at code 8
let slice_switch_mv = (v(vdd) - v(xdut.xta.slice3)) * 1e3
echo "idd_ua = $&idd_ua"
echo "stage_tails_ua = $&stage_tails_ua"
echo "stage_bias_ua = $&stage_bias_ua"
echo "conveyor_reference_ua = $&conveyor_reference_ua"
echo "conveyor_ua = $&conveyor_ua"
echo "r1_pair_ua = $&r1_pair_ua"
echo "divider_ua = $&divider_ua"
echo "rest_ua = $&rest_ua"
echo "pair_gm_us = $&pair_gm_us"
echo "pair_gds_us = $&pair_gds_us"
echo "cascode_gm_us = $&cascode_gm_us"
echo "pair_id_ua = $&pair_id_ua"
echo "pair_vsd_v = $&pair_vsd_v"
echo "pair_margin_mv = $&pair_margin_mv"
echo "replica_vsd_v = $&replica_vsd_v"
echo "replica_margin_mv = $&replica_margin_mv"
echo "shift_ua = $&shift_ua"
echo "servo_x_v = $&servo_x_v"
echo "reference_ua = $&reference_ua"
echo "reference_drop_mv = $&reference_drop_mv"
echo "reference_gate_v = $&reference_gate_v"
echo "in_offset_mv = $&in_offset_mv"
echo "r1_kohm = $&r1_kohm"
echo "slice_switch_mv = $&slice_switch_mv"
.endc
.end
