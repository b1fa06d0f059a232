ledrix gain change from state 0 to 4 and back, quad held, no rf tone
* a pulse source with a logic cell's edges and output resistance stands in for the gain-control
* logic, which is not built yet; every bit switches on the same edge, as a register would
.include circuits/ledrix.sp
.include benches/logic_drive.inc
.options method=gear reltol=1e-4
.param lo_cm=1.5 lo_hold=0.45 r_lo=50 t_up=0.5u t_down=1.25u

Vsup vsup 0 {vdd}
Rsup vsup vdd_chip 0.2

* rf pins terminated, no tone
Rrf_p rb_p 0 50
Rrf_n rb_n 0 50
Crf_p rb_p rf_p 10p
Crf_n rb_n rf_n 10p

* quad held by a dc lo through 50 ohm a side
Vlo_p ls_p 0 {lo_cm+lo_hold/2}
Vlo_n ls_n 0 {lo_cm-lo_hold/2}
Rlo_p ls_p lo_p {r_lo}
Rlo_n ls_n lo_n {r_lo}

* gain bits
Vlogic vdd_logic 0 {vdd_logic}
Vbits gd 0 pwl(0 0 {t_up} 0 {t_up+logic_edge} {vdd_logic} {t_down} {vdd_logic} {t_down+logic_edge} 0)
Rg0 gd g0 {logic_r}
Rg1 gd g1 {logic_r}
Rg2 gd g2 {logic_r}
Rg3 gd g3 {logic_r}

Xdut rf_p rf_n lo_p lo_n if_p if_n g0 g1 g2 g3 vdd_logic vdd_chip 0 ledrix

* baseband input
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p

.save v(if_p) v(if_n) v(xdut.xlna.b1p) v(xdut.xlna.b1n) v(xdut.ib_lna1) v(xdut.ib_lna2) v(xdut.ib_cb)
.save v(xdut.ib_bleed) v(xdut.ib_lo) v(xdut.xlna.vcas) v(xdut.xlna.voff) v(xdut.e_p) v(xdut.e_n) v(g0) v(xdut.gh0) v(xdut.xlo.cm)

.control
* lo common mode from the buffer's own level, then the hold
alterparam r_lo = 1e12
reset
op
let lo_level = v(xdut.xlo.cm)
alterparam lo_cm = $&lo_level
alterparam r_lo = 50
reset
tran 0.2n 2u 0 1n

* settling after each edge: last time a node is outside its band about its value at the window's end
let if_dc = v(if_p) - v(if_n)
let n = length(time) - 1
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
      set nodes = ( v(xdut.xlna.b1p) v(xdut.xlna.b1n) )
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
