* ==============================================================================
* trim_search.inc  Trim searches at 27 C, shared by the section's benches
* ==============================================================================
* The trims are searched as a part is trimmed at test, at 27 C and in this
* order: the C pair's tail (gtrim) for the gain at 10 kHz nearest 0 dB, R1
* for the gain at three times the pole target nearest 0 dB, and C1 for the
* pole nearest its target. C1 is held at code 16 during the gain searches, and
* every search leaves its chosen code applied for the ones that follow. The
* last reset returns the corner's temperature for the bench's own analyses.
*
* Each search runs trim_code.inc, which reads the settings below. The target
* comes from allpass_targets.spice, and the deck connects the section's trim
* inputs to the nets of trim_inputs.inc.

.include trim_inputs.inc

.control

* C1 at code 16 for the gain searches
foreach k 0 1 2 3
  alterparam b$k = 0
end
alterparam b4 = 1

* gtrim, gain at 10 kHz rising with the code
set trim_label  = "trim search gtrim"
set trim_bits   = gb
set trim_figure = gain_db
let bit_count    = 4
let slope        = 1
let measure_pole = 0
let target       = 0
let at_hz        = 10e3
echo "trim search gtrim: target_db $&target at_hz $&at_hz"
.include trim_code.inc

* R1, gain at three times the pole target falling with the code
set trim_label  = "trim search r1"
set trim_bits   = rb
set trim_figure = gain_db
let bit_count    = 4
let slope        = -1
let measure_pole = 0
let target       = 0
let at_hz        = 3 * pole_target_hz
echo "trim search r1: target_db $&target at_hz $&at_hz"
.include trim_code.inc

* C1, pole falling with the code
set trim_label  = "trim search"
set trim_bits   = b
set trim_figure = pole_mhz
let bit_count    = 5
let slope        = -1
let measure_pole = 1
let target       = pole_target_hz / 1e6
echo "trim search: target_mhz $&target"
.include trim_code.inc

* chosen codes at the corner's temperature
reset
.endc
