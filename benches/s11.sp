ledrix differential input match in both steered states and every gain state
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

set wr_singlescale
set wr_vecnames
foreach gain 0 1 2 3 4
alterparam gain_state = $gain
foreach state 1 -1
  alterparam lo_state = $state
  reset
  ac lin 121 6e9 18e9
  let vpin = v(rf_p) - v(rf_n)
  let ipin = (v(rs_p) - v(rb_p)) / 50
  let v_re = real(vpin)
  let v_im = imag(vpin)
  let i_re = real(ipin)
  let i_im = imag(ipin)
  set record = "s11_gain{$gain}_state$state"
  wrdata $record v_re v_im i_re i_im
  destroy all
end
end
.endc
.end
