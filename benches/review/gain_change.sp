ledrix gain change from state 0 to 4 and back through the gain register, quad held, no rf tone
.include circuits/ledrix.sp
.include benches/gain_register.inc
.options method=gear reltol=1e-4
.param lo_hold=0.45 t_clock=10n t_reset=25n t_full=0.2u t_up=0.5u t_down=1.25u

Vsup vsup 0 {vdd}
Rsup vsup vdd_chip 0.2

* rf pins terminated, no tone
Rrf_p rb_p 0 50
Rrf_n rb_n 0 50
Crf_p rb_p rf_p 10p
Crf_n rb_n rf_n 10p

* quad held by a dc lo through 50 ohm a side
* the source floats, so that the buffer's own termination sets the common mode without an operating
* point run ahead of the transient
Vlo ls_p ls_n {lo_hold}
Rlo_p ls_p lo_p 50
Rlo_n ls_n lo_n 50

* logic inputs at vdd_logic levels, clock rising at every multiple of t_clock
* rst_n is low from the start, because d_cosim passes an unknown output as 0 and an unreset register
* would pass for full gain
Vlogic vdd_logic 0 {vdd_logic}
Vclk clk 0 pulse(0 {vdd_logic} 0 {logic_edge} {logic_edge} {t_clock/2-logic_edge} {t_clock})
Vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+logic_edge} {vdd_logic})

* word 0 loaded at t_full, word 4 at t_up and word 0 at t_down, each set up half a clock ahead
Vword2 word2 0 pwl(0 0 {t_up-t_clock/2} 0 {t_up-t_clock/2+logic_edge} {vdd_logic}
+ {t_down-t_clock/2} {vdd_logic} {t_down-t_clock/2+logic_edge} 0)
Vword1 word1 0 0
Vword0 word0 0 0
Vload gain_load 0 pwl(0 0
+ {t_full-t_clock/2} 0 {t_full-t_clock/2+logic_edge} {vdd_logic} {t_full+t_clock/2} {vdd_logic} {t_full+t_clock/2+logic_edge} 0
+ {t_up-t_clock/2} 0 {t_up-t_clock/2+logic_edge} {vdd_logic} {t_up+t_clock/2} {vdd_logic} {t_up+t_clock/2+logic_edge} 0
+ {t_down-t_clock/2} 0 {t_down-t_clock/2+logic_edge} {vdd_logic} {t_down+t_clock/2} {vdd_logic} {t_down+t_clock/2+logic_edge} 0)

Xdut rf_p rf_n lo_p lo_n if_p if_n g0 g1 g2 g3 vdd_logic vdd_chip 0 ledrix

* baseband input
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p

.save v(if_p) v(if_n) v(xdut.b1_p) v(xdut.b1_n) v(xdut.ib_lna1) v(xdut.ib_lna2) v(xdut.ib_cb)
.save v(xdut.ib_bleed) v(xdut.ib_lo) v(xdut.xlna.vcas) v(xdut.xlna.voff) v(xdut.e_p) v(xdut.e_n) v(xdut.gh0) v(xdut.xlo.cm)
.save v(g0) v(g1) v(g2) v(g3) v(gain_error) v(vdd_logic)

.control
* an xspice device lowers trtol to 1; keep the default of 7 of every other whole-circuit bench
set xtrtol=7
shell iverilog -g2012 -o ledrix_gain_ctrl.vvp $ROOT/logic/ledrix_gain_ctrl.sv
tran 0.2n 2u 0 1n

* register outputs: each gain bit at its level from 5 ns after each load, within 1 % of vdd_logic
* the level shifter's latch kicks back into its input for about 2 ns after a falling bit
let full = v(vdd_logic)[0]
let half = full / 2
let after = 5e-9
let low_before = (time lt 0.5e-6)
let high = (time gt 0.5e-6 + after) * (time lt 1.25e-6)
let low_after = (time gt 1.25e-6 + after)
let level_error = vecmax(abs(v(gain_error)))
foreach pin v(g0) v(g1) v(g2) v(g3)
  let wave = $pin
  let error = vecmax(low_before * abs(wave) + high * abs(wave - full) + low_after * abs(wave))
  if error > level_error
    let level_error = error
  end
end
let level_error_mv = level_error * 1e3
echo "gain bits and gain_error lie within $&level_error_mv mV of their levels"
if level_error > 0.01 * full
  echo "error: the gain register did not set the gain bits"
  quit 1
end

* delay from the clock edge to each gain bit crossing half of vdd_logic, interpolated
let index = vector(length(time))
set delay_max = 0
foreach pin g0 g1 g2 g3
  let wave = v($pin)
  let past = (time gt 0.5e-6) * (wave gt half)
  let k = vecmin(past * index + (1 - past) * length(time))
  let up_ns = (time[k - 1] + (half - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1]) - 0.5e-6) * 1e9
  let past = (time gt 1.25e-6) * (wave lt half)
  let k = vecmin(past * index + (1 - past) * length(time))
  let down_ns = (time[k - 1] + (half - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1]) - 1.25e-6) * 1e9
  echo "$pin crosses half of vdd_logic $&up_ns ns after the clock edge rising and $&down_ns ns falling"
  if up_ns > $delay_max
    set delay_max = "$&up_ns"
  end
  if down_ns > $delay_max
    set delay_max = "$&down_ns"
  end
end
echo "bit_delay_max_ns = $delay_max"

* settling after each edge: last time a node is outside its band about its value at the window's end
let if_dc = v(if_p) - v(if_n)
set worst = 0
foreach edge 1 2
  if $edge = 1
    let t0 = 0.5e-6
    let t1 = 1.25e-6
  else
    let t0 = 1.25e-6
    let t1 = 2e-6
  end
  let inside = (time ge t0) * (time le t1)
  let last = vecmax(inside * vector(length(time)))
  * input devices' vbe to 2.9 mV (1 dB of gm), the if and the bias lines to 1 mV
  foreach group 1 2
    if $group = 1
      let band = 1e-3
      set nodes = ( if_dc v(if_p) v(if_n) v(xdut.ib_lna1) v(xdut.ib_lna2) v(xdut.ib_cb) v(xdut.ib_bleed) v(xdut.ib_lo) v(xdut.xlna.vcas) v(xdut.xlna.voff) )
    else
      let band = 2.9e-3
      set nodes = ( v(xdut.b1_p) v(xdut.b1_n) )
    end
    foreach node $nodes
      let wave = $node
      let final = wave[last - 1]
      let outside = inside * (abs(wave - final) gt band)
      let settle = vecmax(outside * (time - t0)) * 1e9
      let excursion = vecmax(inside * abs(wave - final)) * 1e3
      echo "edge $edge $node settles in $&settle ns, largest excursion $&excursion mV"
      if settle > $worst
        set worst = "$&settle"
      end
    end
  end
end
echo "settle_max_ns = $worst"
.endc
.end
