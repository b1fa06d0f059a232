ledrix dsb noise estimate from held and balanced quad states
.include benches/fixture_ac.inc
.param probe_ac=0
* probe into the quad emitters, zero at dc; gives the quad-current to if transimpedance
Iprobe xdut.xcore.qe_n xdut.xcore.qe_p dc 0 ac {probe_ac}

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
foreach state 1 -1
  alterparam lo_state = $state
  alterparam probe_ac = 0
  reset
  noise v(if_p,if_n) vrf_p lin 1 10e9 10e9 1
  setplot noise1
  set record = "noise_rf_state$state"
  print all > $record
  destroy all
  noise v(if_p,if_n) vrf_p lin 1 100e6 100e6 1
  setplot noise1
  set record = "noise_if_state$state"
  print all > $record
  destroy all
  alterparam probe_ac = 1
  reset
  ac dec 1 100e6 10e9
  let zq = mag(v(if_p) - v(if_n))
  set record = "zq_state$state"
  wrdata $record zq
  destroy all
end

alterparam lo_state = 0
alterparam probe_ac = 0
reset
noise v(if_p,if_n) vrf_p lin 1 100e6 100e6 1
setplot noise1
print all > noise_if_balanced
destroy all

* lo amplitude at the quad bases sets the share of the period in transition
save v(xdut.lob_p) v(xdut.lob_n)
tran 1p 1.5n 0 1p
let vlo = v(xdut.lob_p) - v(xdut.lob_n)
wrdata lo_record vlo
.endc
.end
