* ac: trim searches at 27 C, then pole, phase, gain, input and output impedance
* ==============================================================================
* ac.sp  Small-signal bench of the all-pass section
* ==============================================================================
* The trim searches of trim_search.inc run first and leave the chosen codes
* applied at the corner's temperature.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice
.param csource=0

xdut vdd 0 in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune allpass
vsupply vdd 0 {vdd}
iin     0 in dc 0 ac 1
* the source's capacitance, 0 for an ideal source
csource in 0 {csource}
* out into a load held at the section's reference level
vout    out 0 dc {ref*vdd} ac 0

.include trim_search.inc

.control
* figures with the chosen codes
.include pole.inc
let phase = cph(i(vout)) * 180 / pi
let phase = phase - phase[0]
meas ac phase_at_pole find phase at=fpole
meas ac zin find vm(in) at=1meg
let phase_deg = phase_at_pole
let zin_ohm = zin
echo "pole_mhz = $&pole_mhz"
echo "phase_deg = $&phase_deg"
echo "zin_ohm = $&zin_ohm"

* gain over the band, on a sweep of its own
.include gain_band.inc
echo "gain_error_db = $&gain_error_db"

* output impedance from a test source on out
alter iin acmag = 0
alter vout acmag = 1
ac lin 1 1meg 1meg
let zout_kohm = 1 / mag(i(vout)) / 1e3
echo "zout_kohm = $&zout_kohm"
.endc
.end
