* transient fixture: supply with its package resistance, rf and lo through 100 ohm, baseband load
.include circuits/ledrix.sp

.param rf_ghz=10 f_if=100meg rf_dbm=-30 lo_dbm=0
.param f_rf={rf_ghz*1e9}
* open-circuit amplitude a side that gives the available power into 100 ohm differential
* no spaces inside the braces, or signoff does not see that a run's rf_dbm or lo_dbm is used
.param rf_side={sqrt(8*100*1e-3*pwr(10,rf_dbm/10))/2}
.param lo_side={sqrt(8*100*1e-3*pwr(10,lo_dbm/10))/2}

Vsup vsup 0 {vdd}
Rsup vsup vdd_chip 0.2

Vrf_p rs_p 0 sin(0 {rf_side} {f_rf} 0 0 0)
Vrf_n rs_n 0 sin(0 {rf_side} {f_rf} 0 0 180)
Rrf_p rs_p rb_p 50
Rrf_n rs_n rb_n 50
* bench dc blocks
Crf_p rb_p rf_p 10p
Crf_n rb_n rf_n 10p

Vlo_p ls_p 0 sin(0 {lo_side} {f_rf-f_if} 0 0 0)
Vlo_n ls_n 0 sin(0 {lo_side} {f_rf-f_if} 0 0 180)
Rlo_p ls_p lb_p 50
Rlo_n ls_n lb_n 50
Clo_p lb_p lo_p 10p
Clo_n lb_n lo_n 10p

.include benches/gain_drive.inc

Xdut rf_p rf_n lo_p lo_n if_p if_n g0 g1 g2 g3 vdd_logic vdd_chip 0 ledrix

* baseband input
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p
