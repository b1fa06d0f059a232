ledrix gain change from state 0 to 4 through the gain register, rf tone and lo running
.include circuits/ledrix.sp
.include benches/gain_register.inc
.options method=gear reltol=1e-3

* rf and lo as in the conversion-gain fixture, no spaces inside the braces
.param rf_ghz=10 f_if=100meg rf_dbm=-30 lo_dbm=0
.param f_rf={rf_ghz*1e9}
.param rf_side={sqrt(8*100*1e-3*pwr(10,rf_dbm/10))/2}
.param lo_side={sqrt(8*100*1e-3*pwr(10,lo_dbm/10))/2}
.param t_clock=10n t_reset=5n t_change=30n

Vsup vsup 0 {vdd}
Rsup vsup vdd_chip 0.2

Vrf_p rs_p 0 sin(0 {rf_side} {f_rf} 0 0 0)
Vrf_n rs_n 0 sin(0 {rf_side} {f_rf} 0 0 180)
Rrf_p rs_p rb_p 50
Rrf_n rs_n rb_n 50
Crf_p rb_p rf_p 10p
Crf_n rb_n rf_n 10p

Vlo_p ls_p 0 sin(0 {lo_side} {f_rf-f_if} 0 0 0)
Vlo_n ls_n 0 sin(0 {lo_side} {f_rf-f_if} 0 0 180)
Rlo_p ls_p lb_p 50
Rlo_n ls_n lb_n 50
Clo_p lb_p lo_p 10p
Clo_n lb_n lo_n 10p

* logic inputs at vdd_logic levels, clock rising at every multiple of t_clock
* rst_n is low from the start, because d_cosim passes an unknown output as 0
Vlogic vdd_logic 0 {vdd_logic}
Vclk clk 0 pulse(0 {vdd_logic} 0 {logic_edge} {logic_edge} {t_clock/2-logic_edge} {t_clock})
Vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+logic_edge} {vdd_logic})

* word 4 loaded on the clock edge at t_change, set up half a clock ahead
Vword2 word2 0 pwl(0 0 {t_change-t_clock/2} 0 {t_change-t_clock/2+logic_edge} {vdd_logic})
Vword1 word1 0 0
Vword0 word0 0 0
Vload gain_load 0 pwl(0 0 {t_change-t_clock/2} 0 {t_change-t_clock/2+logic_edge} {vdd_logic}
+ {t_change+t_clock/2} {vdd_logic} {t_change+t_clock/2+logic_edge} 0)

Xdut rf_p rf_n lo_p lo_n if_p if_n g0 g1 g2 g3 vdd_logic vdd_chip 0 ledrix

* baseband input
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p

.save v(if_p) v(if_n) v(rs_p) v(rs_n) v(g0) v(g1) v(g2) v(g3)

.control
* an xspice device lowers trtol to 1; keep the default of 7 of the conversion-gain bench.
* the lowest state takes about 150 ns to reach its gain, so the record runs 250 ns
set xtrtol=7
set wr_singlescale
set wr_vecnames
shell iverilog -g2012 -o ledrix_gain_ctrl.vvp $ROOT/logic/ledrix_gain_ctrl.sv
tran 2p 250n 0 2p
let vif = v(if_p) - v(if_n)
let voc = v(rs_p) - v(rs_n)
wrdata gain_change_rf vif voc g0 g1 g2 g3
.endc
.end
