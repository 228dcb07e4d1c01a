* still: output current beside a slow sine of 40 uA peak-to-peak
* ==============================================================================
* still.sp  Stillness bench of the all-pass section
* ==============================================================================
* The trim search of trim_search.inc runs first, with the source's
* capacitance at in. The 10 kHz sine starts downward and dwells near each peak
* for microseconds, which a marginal conveyor loop needs to build up an
* oscillation. The post script takes the output current's content above the
* signal from iout.txt.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice
.param csource=0

xdut vdd 0 in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune allpass
vsupply vdd 0 {vdd}
* ac 1 drives the trim searches, the sine the transient
iin     0 in dc 0 ac 1 sin(0 -20u 10k)
* the source's capacitance, from an ideal source (0) to a like section's out
csource in 0 {csource}
* out into a load held at the section's reference level
vout    out 0 dc {ref*vdd}

.include trim_search.inc

.control
tran 2n 100u 0 2n
let iout = i(vout)
linearize iout
wrdata iout.txt iout
.endc
.end
