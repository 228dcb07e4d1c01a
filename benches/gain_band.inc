* ==============================================================================
* gain_band.inc  Gain error of the all-pass section over its band
* ==============================================================================
* Control lines, included inside a .control block, with the section's output
* current in i(vout). Runs its own ac analysis, so the figures of an earlier
* plot must be echoed first. Leaves gain_error_db, the largest deviation from
* 0 dB over the sweep and at both band edges.

* ngspice spaces a decade sweep so that its stop frequency is its last point,
* and each edge is read at its own frequency as well
ac dec 50 10k 30meg
let gain = db(i(vout))
meas ac gain_high max gain from=10k to=30meg
meas ac gain_low min gain from=10k to=30meg
meas ac gain_bottom find gain at=10k
meas ac gain_top find gain at=30meg
let gain_sweep = max(abs(gain_high), abs(gain_low))
let gain_edges = max(abs(gain_bottom), abs(gain_top))
let gain_error_db = max(gain_sweep, gain_edges)
