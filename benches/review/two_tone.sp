ledrix two-tone intermodulation at 10 and 10.01 GHz
.include circuits/ledrix.sp
.options method=gear reltol=1e-4

.param f_if=100meg tone_dbm=-25 lo_dbm=0
.param f_tone1=10g f_tone2=10.01g
* open-circuit amplitude a side of each tone; no spaces inside the braces (see fixture_tran.inc)
.param tone_side={sqrt(8*100*1e-3*pwr(10,tone_dbm/10))/2}
.param lo_side={sqrt(8*100*1e-3*pwr(10,lo_dbm/10))/2}

Vsup vsup 0 {vdd}
Rsup vsup vdd_chip 0.2

* two tones in series on each side
Vrf1_p rs_p rt_p sin(0 {tone_side} {f_tone1} 0 0 0)
Vrf2_p rt_p 0 sin(0 {tone_side} {f_tone2} 0 0 0)
Vrf1_n rs_n rt_n sin(0 {tone_side} {f_tone1} 0 0 180)
Vrf2_n rt_n 0 sin(0 {tone_side} {f_tone2} 0 0 180)
Rrf_p rs_p rb_p 50
Rrf_n rs_n rb_n 50
* bench dc blocks
Crf_p rb_p rf_p 10p
Crf_n rb_n rf_n 10p

Vlo_p ls_p 0 sin(0 {lo_side} {f_tone1-f_if} 0 0 0)
Vlo_n ls_n 0 sin(0 {lo_side} {f_tone1-f_if} 0 0 180)
Rlo_p ls_p lb_p 50
Rlo_n ls_n lb_n 50
Clo_p lb_p lo_p 10p
Clo_n lb_n lo_n 10p

.include benches/gain_drive.inc

Xdut rf_p rf_n lo_p lo_n if_p if_n g0 g1 g2 g3 vdd_logic vdd_chip 0 ledrix

* baseband input
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p

.save v(if_p) v(if_n) v(rs_p) v(rs_n)

.control
set wr_singlescale
set wr_vecnames
* one 100 ns record after 5 ns, on the 10 MHz grid of both tones and both products
tran 2p 105n 0 2p
let vif = v(if_p) - v(if_n)
let voc = v(rs_p) - v(rs_n)
wrdata two_tone vif voc
.endc
.end
