* ==============================================================================
* trim_code.inc  Search of one trim code
* ==============================================================================
* Control lines, included by trim_search.inc once for each trim, with the
* trim's settings in the variables trim_label, trim_bits and trim_figure and
* the vectors bit_count, slope (1 if the figure rises with the code, -1 if it
* falls), measure_pole, target and at_hz.
*
* A successive approximation from the top bit finds the last code whose
* figure is on the starting side of the target, the code above it is
* measured too, and then both neighbours of the nearer one, so that the kept
* code is nearest among its neighbours. The approximation has already
* measured the code it ends on (unless that is 0) and the code above it, so
* a search takes bit_count or bit_count + 1 AC analyses. The chosen code is
* left applied.

let codes = 2^bit_count
let values = vector(codes) * 0
let tried = vector(codes) * 0

* successive approximation
let code = 0
let weight = codes / 2
while weight >= 1
  let trial = code + weight
  .include trim_step.inc
  if slope * (values[trial] - target) < 0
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
if trial < codes
  if abs(values[trial] - target) < abs(values[code] - target)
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
while index < codes
  if tried[index] > 0
    if abs(values[index] - target) < error
      let error = abs(values[index] - target)
      let best = index
    end
  end
  let index = index + 1
end
echo "$trim_label: chosen $&best"

* chosen code
let place = 0
while place < bit_count
  let bit = floor(best / 2^place) % 2
  alterparam {$trim_bits}$&place = $&bit
  let place = place + 1
end
