ledrix bleed sink headroom with the quad held
.include benches/fixture_ac.inc

* forcing source on the bleed line, left open for the operating point; its value is
* the line's negative, so the sweep runs down from 1.2 V on a rising scale
.param r_force=1e12
Vforce 0 force dc 0
Rforce force xdut.ib_bleed {r_force}

.control
* lo common mode from the buffer itself, then the hold
alterparam r_lo = 1e12
reset
op
let lo_level = v(xdut.xlo.cm)
alterparam lo_cm = $&lo_level
alterparam r_lo = 50
reset

* operating point of the sink
op
let bleed_line = v(xdut.ib_bleed)
let sink_vce = v(xdut.ib_bleed) - v(xdut.xbias.es2)
print bleed_line sink_vce > sink_op
destroy all

* output characteristic of the sink in the same sample, the line held by vforce
* rshunt and more dc iterations carry the sweep through the low lines at cold
alterparam r_force = 1m
reset
option itl2=500 rshunt=1e12
save @q.xdut.xbias.xqs2a.qnpn13g2[ic] @q.xdut.xbias.xqs2b.qnpn13g2[ic] @q.xdut.xbias.xqs2c.qnpn13g2[ic] @q.xdut.xbias.xqs2d.qnpn13g2[ic] xdut.ib_bleed xdut.xbias.es2
dc vforce -1.2 -0.05 0.005
let ic = @q.xdut.xbias.xqs2a.qnpn13g2[ic] + @q.xdut.xbias.xqs2b.qnpn13g2[ic] + @q.xdut.xbias.xqs2c.qnpn13g2[ic] + @q.xdut.xbias.xqs2d.qnpn13g2[ic]
let vce = v(xdut.ib_bleed) - v(xdut.xbias.es2)
set wr_singlescale
set wr_vecnames
wrdata sink_sweep vce ic
.endc
.end
