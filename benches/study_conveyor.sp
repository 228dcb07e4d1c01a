* study_conveyor: conveyor alone, its THD, current gain and loop gain
* ==============================================================================
* study_conveyor.sp  Study bench of the section's current conveyor
* ==============================================================================
* A second conveyor takes its bias from the section and drives p and n into
* sources at the reference level. Its error amplifier's gate is a port of its
* own, so the loop can be opened at w by a series source (vinject) and a
* current source (iinject), after Middlebrook's double injection. w is driven
* from an ideal current source throughout.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice
.param bias=0 csource=0

* gain trims at code 8 (rtrim3 and gtrim3 high)
xdut vdd 0 in out 0 0 0 0 0 0 0 0 vdd 0 0 0 vdd tune allpass
vsupply vdd 0 {vdd}
iin     0 in dc 0
vout    out 0 dc {ref*vdd}

xcopy   vdd 0 w sense pc nc xdut.vcpt xdut.wp xdut.wn allpass_conveyor
iw      0 w dc {bias} ac 1 sin({bias} 20u 1meg)
vinject sense w dc 0 ac 0
iinject 0 w dc 0 ac 0
csource w 0 {csource}
vpc     pc 0 dc {ref*vdd}
vnc     nc 0 dc {ref*vdd}

.nodeset v(xdut.xservo.x)=0.5 v(tune)=0.85
.nodeset v(xdut.wp)=0.8 v(xdut.wn)=0.55

.control
* conveyed currents at 20 uA peak, p and n held at the reference level
tran 1n 4u 0 1n
let ip = i(vpc)
let in = i(vnc)
linearize ip in
wrdata conveyor_p.txt ip
wrdata conveyor_n.txt in
destroy all

* current gain, the copy's over the input
ac dec 20 10k 100meg
let gain_p = mag(i(vpc))
let gain_n = mag(i(vnc))
meas ac conveyor_gain_p_10k find gain_p at=10k
meas ac conveyor_gain_p_30m find gain_p at=30meg
meas ac conveyor_gain_n_10k find gain_n at=10k
meas ac conveyor_gain_n_30m find gain_n at=30meg
destroy all

* loop gain at three input currents
alter iw acmag = 0
let margin = 1e30
let margin_crossing = 0
foreach input -20e-6 0 20e-6
  alterparam bias = $input
  reset
  alter iw acmag = 0
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 10k 1g
  let voltage_ratio = -v(w) / v(sense)
  set voltage_plot = $curplot
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 10k 1g
  let current_ratio = -(1 + i(vinject)) / i(vinject)
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let loop_deg = loop_deg - 360 * floor((loop_deg[0] + 180) / 360)
  meas ac crossing when loop_db=0 fall=last
  meas ac phase_at_crossing find loop_deg at=crossing
  meas ac loop_db_1m find loop_db at=1meg
  let crossing_mhz = crossing / 1e6
  let pm = 180 + phase_at_crossing
  echo "loop: input $input A loop_db_1m $&loop_db_1m crossing_mhz $&crossing_mhz pm_deg $&pm"
  if $input lt 0
    echo "loop_pm_drawn_deg = $&pm"
  end
  if $input eq 0
    echo "loop_pm_rest_deg = $&pm"
  end
  if $input gt 0
    echo "loop_pm_pushed_deg = $&pm"
  end
  if pm lt margin
    let margin = pm
    let margin_crossing = crossing_mhz
  end
  destroy all
end
echo "loop_pm_deg = $&margin"
echo "loop_crossing_mhz = $&margin_crossing"
.endc
.end
