* ==============================================================================
* trim_step.inc  One code of the pole trim search
* ==============================================================================
* Control lines, included inside the search's .control block. Measures the
* pole at 27 C for the code in trial, unless that code is outside 0 to 31 or
* has been measured already, and logs it.

if trial >= 0
  if trial <= 31
    if tried[trial] eq 0
      foreach k 0 1 2 3 4
        let bit = floor(trial / 2^$k) % 2
        alterparam b$k = $&bit
      end
      reset
      option temp = 27
      .include pole.inc
      * rounded to 100 Hz, which echo prints in full, so that the log holds
      * exactly the values that the search compares
      let logged = floor(pole_mhz * 1e4 + 0.5) / 1e4
      echo "trim search: code $&trial pole_mhz $&logged"
      let poles[trial] = logged
      let tried[trial] = 1
      destroy all
    end
  end
end
