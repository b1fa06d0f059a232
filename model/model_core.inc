* core fixture: the lna's output as a norton source, lo running
* irf_ua is the source's peak differential current in uA
.param f_rf=10g irf_ua=420 inj_ac=0
.param irf_diff={irf_ua*1e-6}
.param lo_on=1 lo_hold=0 lo_dbm=0
* open-circuit amplitude a side; no spaces inside the braces (see fixture_tran.inc)
.param lo_side={sqrt(8*100*1e-3*pwr(10,lo_dbm/10))/2*lo_on}
.include model/model_core_load.inc

* lna stage 2 output as in the core bench: 8.7 kohm and 16 fF a side, coil to a node held at rf ground
Vmid mid 0 {vdd-0.63}
Xlc_p mid lna_p ledrix_coil l=5n
Xlc_n mid lna_n ledrix_coil l=5n
Rcol_p lna_p mid 8.7k
Rcol_n lna_n mid 8.7k
Ccol_p lna_p mid 16f
Ccol_n lna_n mid 16f
* the lna's input and stage 1 leads have no node in this fixture
Xwires lna_p lna_n e_p e_n lo_p lo_n if_p if_n 0 0 0 0 0 0 mid mid 0 ledrix_wires
Irf_p lna_p 0 dc 1.9m sin(1.9m {irf_diff/2} {f_rf} 0 0 0)
Irf_n lna_n 0 dc 1.9m sin(1.9m {irf_diff/2} {f_rf} 0 0 180)

* small-signal current into the emitters, for the if response
Iinj_p 0 e_p dc 0 ac {inj_ac/2}
Iinj_n 0 e_n dc 0 ac {inj_ac/2} 180

* lo from 100 ohm through bench dc blocks into the lo pads and the buffer, as in the whole circuit
* The quad must see the buffer's own edges and level, because a sine source behind the buffer's
* load network gave 0.5 dB less conversion at the slow corners.
Vlo_p ls_p 0 sin(0 {lo_side} {f_lo} 0 0 0)
Vlo_n ls_n 0 sin(0 {lo_side} {f_lo} 0 0 180)
Rlo_p ls_p lb_p 50
Rlo_n ls_n lb_n 50
Clo_p lb_p lpad_p 10p
Clo_n lb_n lpad_n 10p
* a held quad: a dc current through the buffer's termination steers its pair fully
Ihold_p 0 lpad_p dc {lo_hold/50}
Ihold_n lpad_n 0 dc {lo_hold/50}
Ilo 0 vb_lo dc {i_lo}
Xlo lpad_p lpad_n lo_p lo_n vdd 0 vb_lo ledrix_lobuf

* lo and if pads
Xpads 0 0 lpad_p lpad_n if_p if_n 0 ledrix_pads
