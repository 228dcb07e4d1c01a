* tran: THD of the output current at 40 uA peak-to-peak and 1 MHz
* ==============================================================================
* tran.sp  Large-signal bench of the all-pass section
* ==============================================================================
* The trim search of trim_search.inc runs first. The first period settles and
* the post script takes the THD of the last three from iout.txt. ngspice's own
* fourier of the last period is logged beside it.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice
.param csource=0

xdut vdd 0 in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune allpass
vsupply vdd 0 {vdd}
iin     0 in dc 0 ac 1 sin(0 20u 1meg)
* the source's capacitance, 0 for an ideal source
csource in 0 {csource}
* out into a load held at the section's reference level
vout    out 0 dc {ref*vdd}

.include trim_search.inc

.control
tran 1n 4u 0 1n
let iout = i(vout)
linearize iout
wrdata iout.txt iout
set nfreqs = 10
fourier 1meg iout
.endc
.end
