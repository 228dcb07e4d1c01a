* ==============================================================================
* trim_step.inc  One code of a trim search
* ==============================================================================
* Control lines of trim_code.inc. Measures the figure at 27 C for the code in
* trial, unless that code is out of range or has been measured already, and
* logs it.

if trial >= 0
  if trial < codes
    if tried[trial] eq 0
      let place = 0
      while place < bit_count
        let bit = floor(trial / 2^place) % 2
        alterparam {$trim_bits}$&place = $&bit
        let place = place + 1
      end
      reset
      option temp = 27
      if measure_pole
        .include pole.inc
        let figure = pole_mhz
      else
        .include gain.inc
        let figure = gain_db
      end
      * rounded to 100 Hz or 0.1 mdB, which echo prints in full, so that the
      * log holds exactly the values that the search compares
      let logged = floor(figure * 1e4 + 0.5) / 1e4
      echo "$trim_label: code $&trial $trim_figure $&logged"
      let values[trial] = logged
      let tried[trial] = 1
      destroy all
    end
  end
end
