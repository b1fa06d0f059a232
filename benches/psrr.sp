ledrix supply to differential if rejection in both steered states, full and lowest gain
.include benches/fixture_ac.inc
.param sup_ac=1

.control
* lo common mode from the buffer itself, then the hold
alterparam r_lo = 1e12
reset
op
let lo_level = v(xdut.xlo.cm)
alterparam lo_cm = $&lo_level
alterparam r_lo = 50

set wr_singlescale
set wr_vecnames
foreach gain 0 4
alterparam gain_state = $gain
foreach state 1 -1
  alterparam lo_state = $state
  reset
  ac dec 20 1e6 200e6
  let ripple = mag(v(if_p) - v(if_n)) / mag(v(vsup))
  set record = "psrr_gain{$gain}_state$state"
  wrdata $record ripple
  destroy all
end
end
.endc
.end
