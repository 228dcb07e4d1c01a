* pair_opgm: gm/ID of the input pair from the devices' own operating point
* ==============================================================================
* pair_opgm.sp  Second computation of the input pair's gm/ID
* ==============================================================================
* Device names are those of the schematic, so run it with --schematic.

xdut inp inn dp dn tail vdd 0 allpass_pair
vsupply vdd 0 {vdd}
itail   vdd tail dc 40u
vinp    inp 0 dc 0.5
vinn    inn 0 dc 0.5
vdp     dp  0 dc 0.3
vdn     dn  0 dc 0.3

.control
op
let gm = @m.xdut.xa1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xa2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xa3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xa4.msky130_fd_pr__pfet_01v8_lvt[gm]
let op_gmid = gm / i(vdp)
echo "op_gmid = $&op_gmid"
.endc
.end
