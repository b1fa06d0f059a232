level_powerup: ledrix_level output with vdd up ahead of vdd_logic, input held at reset
.include benches/logic_drive.inc
.param ramp = 10u

* vdd over one ramp, then vdd_logic over one ramp from twice the ramp
Vsup vdd 0 pwl(0 0 {ramp} {vdd})
Vlogic vdd_logic 0 pwl(0 0 {2*ramp} 0 {3*ramp} {vdd_logic})

* gain bit at reset, the logic driver's low output through its own resistance
Rdrive a 0 {logic_r}
Xdut a y vdd_logic vdd 0 ledrix_level

* lna gate load as in level_block, its supply ramped with vdd
Vload vdd_load 0 pwl(0 0 {ramp} {vdd})
Xmp_load1 out1 y vdd_load vdd_load sg13_hv_pmos w=4u l=0.45u
Xmn_load1 out1 y 0 0 sg13_hv_nmos w=2u l=0.45u
Xmp_load2 out2 y vdd_load vdd_load sg13_hv_pmos w=4u l=0.45u
Xmn_load2 out2 y 0 0 sg13_hv_nmos w=2u l=0.45u

.save v(y) i(vsup)

.control
* the start-up row's 10 us and 1 ms ramps. On the slow one, leakage sets the latch and mismatch decides its state
set failed = 0
foreach tag 10us 1ms
  if $tag eq 10us
    let ramp = 10e-6
  else
    let ramp = 1e-3
  end
  alterparam ramp = $&ramp
  reset
  let step = ramp/1000
  let stop = 4*ramp
  tran $&step $&stop

  * a failed measure keeps the value set here
  let unread = -1e3
  let y_before_{$tag}_v = unread
  let y_after_{$tag}_v = unread
  let y_peak_{$tag}_v = unread
  let idd_before_{$tag}_na = unread
  let idd_after_{$tag}_na = unread

  * output 0.1 ramp before vdd_logic starts and one ramp after it is up, highest output from vdd up
  let at_before = 1.9*ramp
  let at_after = 4*ramp
  let from_vdd = ramp
  meas tran y_before_{$tag}_v find v(y) at=$&at_before
  meas tran y_after_{$tag}_v find v(y) at=$&at_after
  meas tran y_peak_{$tag}_v max v(y) from=$&from_vdd to=$&at_after

  * settled vdd current over the last 0.1 ramp before vdd_logic starts and of the run
  let idd_vdd = -i(vsup)*1e9
  let from_before = 1.8*ramp
  let from_after = 3.9*ramp
  meas tran idd_before_{$tag}_na avg idd_vdd from=$&from_before to=$&at_before
  meas tran idd_after_{$tag}_na avg idd_vdd from=$&from_after to=$&at_after

  * stop on a failed measure
  let missing = (y_before_{$tag}_v eq unread) | (y_after_{$tag}_v eq unread) | (y_peak_{$tag}_v eq unread)
  let missing = missing | (idd_before_{$tag}_na eq unread) | (idd_after_{$tag}_na eq unread)
  if missing
    echo "error: a measure of the $tag ramp failed"
    set failed = 1
  end
end

if $failed eq 1
  quit 1
end
.endc
.end
