* op: supply current after a 1 us ramp, and its settling to the live state
* ==============================================================================
* op.sp  Supply and start-up bench of the all-pass section
* ==============================================================================
* The live-state operating point is solved first, with the servo and the
* reference set near their working point by node sets, so that a bias that
* never starts can't set its own reference, and the servo's second state
* (tails far above their value) is not taken.

.param ref=0.332

xdut vdd 0 in out 0 0 0 0 0 tune allpass
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iin     0 in dc 0
vout    out 0 dc {ref*vdd}

.nodeset v(xdut.xservo.x)=0.5 v(tune)=0.85
.nodeset v(xdut.xbias.wp)=0.8 v(xdut.xbias.wn)=0.55

.control
op
let live = -i(vsupply)
tran 20n 50u
let idd = -i(vsupply)
let deviation = abs(idd - op1.live) / op1.live
meas tran idd_mean avg idd from=40u to=50u
meas tran deviation_end find deviation at=50u
let outside = (deviation gt 0.02) * time
let last_out = vecmax(outside)
let idd_ua = idd_mean * 1e6
echo "idd_ua = $&idd_ua"
if deviation_end < 0.02
  let settle_us = (last_out - 1u) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
else
  echo "op: the supply current ends more than 2% from the live state, so settle_us has no value"
end
.endc
.end
