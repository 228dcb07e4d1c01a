* ==============================================================================
* pole.inc  Pole measurement of the all-pass section
* ==============================================================================
* Control lines, included inside a .control block. The pole is the -3 dB
* frequency of V(n)/I(in) against its value at 10 kHz, because that response
* shows the denominator of T(s) alone. Leaves pole_mhz, and fpole in Hz, in
* the new ac plot.

ac dec 50 10k 100meg
let zn = mag(v(xdut.n))
meas ac zlow find zn at=10k
let zpole = zlow / sqrt(2)
meas ac fpole when zn=zpole fall=1
let pole_mhz = fpole / 1e6
