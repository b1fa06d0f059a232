* small-signal fixture: the quad held by a dc lo, rf and supply ac sources, baseband load
.include circuits/ledrix.sp

* 1 Tohm from every node to ground. Without it a psrr mismatch sample at slow_hot lost its
* operating point to a NaN in the npn13G2 self-heating on one cut of the lna.
.options rshunt=1e12

* lo_state +1 or -1 holds the quad, 0 balances it; lo_cm is set from the buffer's own input level
.param lo_state=1 lo_cm=1.5 r_lo=50 lo_dbm=0
* open-circuit hold level equal to the peak of the lo, no spaces inside the braces (see fixture_tran.inc)
.param lo_steer={sqrt(8*100*1e-3*pwr(10,lo_dbm/10))}
.param rf_ac=0 sup_ac=0

Vsup vsup 0 dc {vdd} ac {sup_ac}
Rsup vsup vdd_chip 0.2 noisy=0

Vrf_p rs_p 0 dc 0 ac {rf_ac/2}
Vrf_n rs_n 0 dc 0 ac {rf_ac/2} 180
Rrf_p rs_p rb_p 50
Rrf_n rs_n rb_n 50
* bench dc blocks
Crf_p rb_p rf_p 10p
Crf_n rb_n rf_n 10p

* the sine only runs in a transient, where it measures the lo amplitude at the quad
.param f_lo=9.9g lo_side={lo_steer/2}
Vlo_p ls_p 0 dc {lo_cm+lo_state*lo_steer/2} sin({lo_cm+lo_state*lo_steer/2} {lo_side} {f_lo} 0 0 0)
Vlo_n ls_n 0 dc {lo_cm-lo_state*lo_steer/2} sin({lo_cm-lo_state*lo_steer/2} {lo_side} {f_lo} 0 0 180)
Rlo_p ls_p lo_p {r_lo}
Rlo_n ls_n lo_n {r_lo}

.include benches/gain_drive.inc

Xdut rf_p rf_n lo_p lo_n if_p if_n g0 g1 g2 g3 vdd_logic vdd_chip 0 ledrix

* baseband input, noiseless because it belongs to the baseband
Rbb if_p if_n 1k noisy=0
Cbb if_p if_n 0.5p
