level_block: ledrix_level rise and fall from a logic driver into the lna gate load
.include benches/logic_drive.inc

Vsup vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* gain bit: low until 20 ns, high until 60 ns, then low
Vdrive drive 0 pulse(0 {vdd_logic} 20n {logic_edge} {logic_edge} 40n 1)
Rdrive drive a {logic_r}
Xdut a y vdd_logic vdd 0 ledrix_level

* lna gate load, 12 um of gate at 0.45 um on a supply of its own
Vload vdd_load 0 {vdd}
Xmp_load1 out1 y vdd_load vdd_load sg13_hv_pmos w=4u l=0.45u
Xmn_load1 out1 y 0 0 sg13_hv_nmos w=2u l=0.45u
Xmp_load2 out2 y vdd_load vdd_load sg13_hv_pmos w=4u l=0.45u
Xmn_load2 out2 y 0 0 sg13_hv_nmos w=2u l=0.45u

.save v(a) v(y) v(vdd) v(vdd_logic) i(vsup) i(vlogic)

.control
tran 10p 100n
let half_logic = v(vdd_logic)[0]/2
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* delays and edges
meas tran delay_rise_s trig v(a) val=$&half_logic rise=1 targ v(y) val=$&half rise=1
meas tran delay_fall_s trig v(a) val=$&half_logic fall=1 targ v(y) val=$&half fall=1
meas tran edge_rise_s trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
meas tran edge_fall_s trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
let delay_rise_ps = delay_rise_s*1e12
let delay_fall_ps = delay_fall_s*1e12
let delay_ps = max(delay_rise_ps, delay_fall_ps)
let edge_ps = max(edge_rise_s, edge_fall_s)*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
echo "edge_ps = $&edge_ps"

* settled states, high from 50 ns and low from 90 ns
let idd_vdd = -i(vsup)*1e9
let idd_logic = -i(vlogic)*1e9
meas tran y_high_v avg v(y) from=50n to=59n
meas tran y_low_v avg v(y) from=90n to=99n
meas tran idd_vdd_high_na avg idd_vdd from=50n to=59n
meas tran idd_vdd_low_na avg idd_vdd from=90n to=99n
meas tran idd_logic_high_na avg idd_logic from=50n to=59n
meas tran idd_logic_low_na avg idd_logic from=90n to=99n
let idd_static_na = max(max(idd_vdd_high_na, idd_vdd_low_na), max(idd_logic_high_na, idd_logic_low_na))
echo "idd_static_na = $&idd_static_na"

* lowest logic supply that still switches both ways within its 40 ns state, in 25 mV steps
* every tran opens a new plot, so the loop keeps its values in shell variables
set high = $&high
set low = $&low
let logic_corner = v(vdd_logic)[0]
set logic_corner = $&logic_corner
set logic_min = $logic_corner
repeat 40
  let level = $logic_min - 0.025
  if level < 0.5
    break
  end
  set level = $&level
  alterparam vdd_logic = $level
  reset
  tran 10p 100n
  meas tran y_end_high_v find v(y) at=59n
  meas tran y_end_low_v find v(y) at=99n
  if y_end_high_v < $high
    break
  end
  if y_end_low_v > $low
    break
  end
  set logic_min = $level
end
let logic_margin = $logic_corner - $logic_min
echo "logic_min_v = $logic_min"
echo "logic_margin_v = $&logic_margin"
.endc
.end
