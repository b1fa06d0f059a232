ledrix lna gain steps at 10 GHz in every gain state, loaded by the mixer core
.include benches/fixture_ac.inc
.param rf_ac=1

.control
* lo common mode from the buffer itself, then the hold
alterparam r_lo = 1e12
reset
op
let lo_level = v(xdut.xlo.cm)
alterparam lo_cm = $&lo_level
alterparam r_lo = 50

* the lna's output current into the common-base emitters, as their voltage against the pin voltage
set step_min = 1e3
set step_max = -1e3
foreach gain 0 1 2 3 4
  alterparam gain_state = $gain
  reset
  ac lin 1 10e9 10e9
  let present = mag((v(xdut.e_p) - v(xdut.e_n)) / (v(rf_p) - v(rf_n)))
  if $gain = 0
    set full = "$&present"
  else
    let step = 20*log10($previous/present)
    let relative = 20*log10(present/$full)
    echo "lna_gain{$gain}_db = $&relative"
    echo "step{$gain}_db = $&step"
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set previous = "$&present"
  destroy all
end
echo "step_min_db = $step_min"
echo "step_max_db = $step_max"
.endc
.end
