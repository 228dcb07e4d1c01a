* study_stage: the transconductance stage's THD share and its peak current
* ==============================================================================
* study_stage.sp  Study bench of the section's transconductance stage
* ==============================================================================
* A second stage, R1 and C1 take their bias and trim code from the section,
* and an ideal conveyor (two current-controlled sources) conveys the input at
* a virtual ground. The THD of its output current is the stage's share at
* out. The trim search of trim_search.inc runs on the section first.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice

xdut vdd 0 in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune allpass
vsupply vdd 0 {vdd}
iin     0 in dc 0 ac 1
vout    out 0 dc {ref*vdd}

* stage, R1 and C1 around an ideal conveyor
xstage  vdd 0 ps ns outs tune xdut.vcnt gtrim0 gtrim1 gtrim2 gtrim3 allpass_ta
xr1s    vdd 0 ps rtrim0 rtrim1 rtrim2 rtrim3 allpass_r1
xc1s    ns 0 trim0 trim1 trim2 trim3 trim4 allpass_c1
iws     0 ws dc 0 sin(0 20u 1meg)
vws     ws 0 dc {ref*vdd}
fps     ps 0 vws 1
fns     ns 0 vws 1
vouts   outs 0 dc {ref*vdd}

.include trim_search.inc

.control
save all @m.xstage.xtailz.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 4u 0 1n
let iouts = i(vouts)
let tail = @m.xstage.xtailz.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran stage_mean avg iouts from=1u to=4u
meas tran stage_top max iouts from=1u to=4u
meas tran stage_bottom min iouts from=1u to=4u
meas tran tail_mean avg tail from=1u to=4u
let stage_peak_ua = max(stage_top - stage_mean, stage_mean - stage_bottom) * 1e6
let stage_tail_ua = abs(tail_mean) * 1e6
let stage_peak_over_tail = stage_peak_ua / stage_tail_ua
echo "stage_peak_ua = $&stage_peak_ua"
echo "stage_tail_ua = $&stage_tail_ua"
echo "stage_peak_over_tail = $&stage_peak_over_tail"
linearize iouts
wrdata stage_out.txt iouts
.endc
.end
