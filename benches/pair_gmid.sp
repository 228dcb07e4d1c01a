* pair_gmid: current and gm/ID of the drawn input pair at 20 uA per side
* ==============================================================================
* pair_gmid.sp  Study bench of the input pair's operating point
* ==============================================================================

xdut inp inn dp dn tail vdd 0 allpass_pair
vsupply vdd 0 {vdd}
itail   vdd tail dc 40u
vinp    inp 0 dc 0.5 ac 1
vinn    inn 0 dc 0.5
vdp     dp  0 dc 0.3
vdn     dn  0 dc 0.3

.control
op
let id = i(vdp)
let vsg = v(tail) - v(inp)
let headroom = v(vdd) - v(tail)
ac lin 1 10k 10k
* half the differential input reaches each side, so one device's gm is twice the drain's share
let gm = 2 * mag(i(vdp))
let gmid = real(gm) / op1.id
let id_ua = op1.id * 1e6
let gm_us = real(gm) * 1e6
let vsg_v = op1.vsg
let headroom_v = op1.headroom
echo "id_ua = $&id_ua"
echo "gm_us = $&gm_us"
echo "gmid = $&gmid"
echo "vsg_v = $&vsg_v"
echo "headroom_v = $&headroom_v"
.endc
.end
