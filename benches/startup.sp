startup: ledrix_bias start-up on 10 us and 1 ms supply ramps
* every output is loaded by its consumer's replica through a 0 V ammeter
.param tramp=10u

* supply from 0 V through 1 ohm
Vsup vs 0 pwl(0 0 {tramp} {vdd})
Rsup vs vsup 1

Xbias vsup 0 n_lna1 n_lna2 n_lo n_cb n_bleed ledrix_bias

.include benches/bias_loads.inc

.options method=gear reltol=1e-4

.control
save v(vsup) i(vi_lna1) i(vi_lna2) i(vi_lo) i(vi_cb) i(vi_bleed)
set worst = 0
set failed = 0

* the same measurement follows each ramp
foreach ramp 10u 1m
  alterparam tramp = $ramp
  reset
  if $ramp eq 10u
    let tstop = 60e-6
    tran 10n 60u 0 20n
  else
    let tstop = 1.06e-3
    tran 100n 1.06m 0 200n
  end
  set tstop = $&tstop
  let n = length(time) - 1
  let tend = time[n]
  if abs(tend - $tstop) > 1e-9
    echo "Error: the $ramp ramp stopped at $&tend s"
    set failed = 1
  end

  * time at which vdd reaches 95 % of its final value
  let v95 = 0.95*v(vsup)[n]
  let t95 = vecmin(time + 1*(v(vsup) lt v95))
  if t95 > tend
    echo "Error: vdd never reached 95 % on the $ramp ramp"
    set failed = 1
  end

  * last time any output is outside 2 % of its final value
  let tout = 0
  let imin = 1
  foreach k vi_lna1 vi_lna2 vi_lo vi_cb vi_bleed
    let ik = i($k)
    let fin = ik[n]
    let away = abs(ik - fin) gt 0.02*abs(fin)
    let tk = vecmax(time*away)
    if tk > tout
      let tout = tk
    end
    if abs(fin) < imin
      let imin = abs(fin)
    end
  end

  * a current that ends near zero or moves in the last 10 us has not settled
  let settle = tout - t95
  if settle < 0
    let settle = 0
  end
  let settle_us = settle*1e6
  if imin < 10e-6
    let settle_us = 1e6
  end
  if tout > tend - 10e-6
    let settle_us = 1e6
  end
  let fin_ua = imin*1e6
  echo "ramp $ramp: t95 $&t95 s, last excursion $&tout s, smallest output $&fin_ua uA, settling $&settle_us us"
  if settle_us > $worst
    set worst = $&settle_us
  end
end

if $failed eq 0
  echo "startup_us = $worst"
end
.endc
.end
