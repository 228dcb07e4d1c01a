* ==============================================================================
* gain.inc  Gain of the all-pass section at one frequency
* ==============================================================================
* Control lines, included inside a .control block. Leaves gain_db, the gain
* of I(out)/I(in) in dB at the frequency at_hz, in the new ac plot.

ac lin 1 $&at_hz $&at_hz
let gain_db = db(i(vout))
