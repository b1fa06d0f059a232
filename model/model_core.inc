* core fixture: the lna's output as a norton source, lo running
* irf_ua is the source's peak differential current in uA
.param f_rf=10g irf_ua=420 inj_ac=0
.param irf_diff={irf_ua*1e-6}
.param lo_on=1 lo_hold=0
.include model/model_core_load.inc

* lna stage 2 output as in the core bench: 8.7 kohm and 16 fF a side, coil to a node held at rf ground
Vmid mid 0 {vdd-0.63}
Xlc_p mid lna_p ledrix_coil l=5n
Xlc_n mid lna_n ledrix_coil l=5n
Rcol_p lna_p mid 8.7k
Rcol_n lna_n mid 8.7k
Ccol_p lna_p mid 16f
Ccol_n lna_n mid 16f
Irf_p lna_p 0 dc 1.9m sin(1.9m {irf_diff/2} {f_rf} 0 0 0)
Irf_n lna_n 0 dc 1.9m sin(1.9m {irf_diff/2} {f_rf} 0 0 180)

* small-signal current into the emitters, for the if response
Iinj_p 0 e_p dc 0 ac {inj_ac/2}
Iinj_n 0 e_n dc 0 ac {inj_ac/2} 180

* lo and if pads
Xpads 0 0 lpad_p lpad_n if_p if_n 0 ledrix_pads
