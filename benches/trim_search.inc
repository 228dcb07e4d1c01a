* ==============================================================================
* trim_search.inc  Pole trim search at 27 C, shared by the section's benches
* ==============================================================================
* C1 rises with the code, so the pole falls as the code rises. A successive
* approximation from the top bit finds the last code whose pole is above the
* target, the code above it is measured too, and then both neighbours of the
* nearer one, so that the kept code is nearest among its neighbours. That is
* 5 to 7 AC analyses in place of 32.
*
* Each reset re-reads the deck and restores the corner's temperature, so 27 C
* is set again after every reset. The chosen code is applied and the last
* reset returns the corner's temperature for the bench's own analyses. The
* target comes from allpass_targets.spice, and the deck connects the
* section's trim inputs to the nets of trim_inputs.inc.

.include trim_inputs.inc

.control
let target_mhz = pole_target_hz / 1e6
echo "trim search: target_mhz $&target_mhz"
let poles = vector(32) * 0
let tried = vector(32) * 0

* successive approximation
let code = 0
let weight = 16
while weight >= 1
  let trial = code + weight
  .include trim_step.inc
  if poles[trial] > target_mhz
    let code = trial
  end
  let weight = weight / 2
end

* the code and the one above, then the nearer one's neighbours
let trial = code
.include trim_step.inc
let trial = code + 1
.include trim_step.inc
let centre = code
if trial <= 31
  if abs(poles[trial] - target_mhz) < abs(poles[code] - target_mhz)
    let centre = trial
  end
end
let trial = centre - 1
.include trim_step.inc
let trial = centre + 1
.include trim_step.inc

* nearest of the codes measured, the lower on a tie
let best = -1
let error = 1e30
let index = 0
while index < 32
  if tried[index] > 0
    if abs(poles[index] - target_mhz) < error
      let error = abs(poles[index] - target_mhz)
      let best = index
    end
  end
  let index = index + 1
end
echo "trim search: chosen $&best"

* chosen code at the corner's temperature
foreach k 0 1 2 3 4
  let bit = floor(best / 2^$k) % 2
  alterparam b$k = $&bit
end
reset
.endc
