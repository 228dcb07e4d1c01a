* tune: pole over the tune current, with the trim code found at 27 C
* ==============================================================================
* tune.sp  Pole tuning bench of the all-pass section
* ==============================================================================
* The tune port is the stage's tail line. A current drawn from it raises the
* tail current and the pole, and a current pushed into it lowers them, once the
* servo's own range is used up. The range is -10 uA to +10 uA, drawn positive.

* pole target and reference level from the sizing
.include ../cells/allpass_targets.spice
.param itune=0

xdut vdd 0 in out trim0 trim1 trim2 trim3 trim4 rtrim0 rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune allpass
vsupply vdd 0 {vdd}
iin     0 in dc 0 ac 1
* out into a load held at the section's reference level
vout    out 0 dc {ref*vdd} ac 0
itune   tune 0 dc {itune}

.include trim_search.inc

.control
let highest = 0
let lowest = 1e30
foreach drawn -10e-6 -5e-6 0 5e-6 10e-6
  alterparam itune = $drawn
  reset
  .include pole.inc
  echo "tune: drawn $drawn A pole_mhz $&pole_mhz"
  if pole_mhz gt highest
    let highest = pole_mhz
  end
  if pole_mhz lt lowest
    let lowest = pole_mhz
  end
  destroy all
end
let pole_ratio = highest / lowest
echo "pole_ratio = $&pole_ratio"
.endc
.end
