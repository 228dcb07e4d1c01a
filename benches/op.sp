* op: supply current after a 1 us ramp, and its settling to the live state
* ==============================================================================
* op.sp  Supply and start-up bench of the all-pass section
* ==============================================================================
* The live-state operating point is solved first, with the servo and the
* reference set near their working point by node sets, so that a bias that
* never starts can't set its own reference. The figures are taken from the
* waveform by the bench's post script.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice
.param csource=0

* gain trims at code 8 (rtrim3 and gtrim3 high)
xdut vdd 0 in out 0 0 0 0 0 0 0 0 vdd 0 0 0 vdd tune allpass
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iin     0 in dc 0
* the source's capacitance, 0 for an ideal source
csource in 0 {csource}
vout    out 0 dc {ref*vdd}

.nodeset v(xdut.xservo.x)=0.5 v(tune)=0.85
.nodeset v(xdut.wp)=0.8 v(xdut.wn)=0.55

* Gear integration, because the trapezoidal rule rang from sample to sample at
* the 20 ns step once the gain trims were in, and the settling window read the
* ringing as a supply that never settles (30 us at fast in `signoff sim
* signoff/allpass.toml op --schematic --samples 0` without this option).
.option method=gear

.control
op
let live = -i(vsupply)
echo "op live current: $&live A"
tran 20n 50u
let idd = -i(vsupply)
wrdata idd.txt idd
* ngspice's own average, beside the post script's idd_ua
meas tran idd_mean avg idd from=40u to=50u
.endc
.end
