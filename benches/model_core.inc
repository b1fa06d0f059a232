* core fixture: the lna's output as a norton source, coupling capacitors and coils, lo buffer output network
.param f_rf=10g f_lo=9.9g irf_diff=0.42m inj_ac=0
.param lo_level={vdd-0.85} lo_side=0.25 lo_hold=0

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2

* bias currents of the bias cell at this corner, from the model bench's own operating point of it
Icb 0 vb_cb dc {i_cb}
Ibleed vb_bleed 0 dc {i_bleed}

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

Xcc_p lna_p e_p cap_cmim w=36.5u l=36.5u
Xcc_n lna_n e_n cap_cmim w=36.5u l=36.5u
Xle_p e_p 0 ledrix_coil l=2n
Xle_n e_n 0 ledrix_coil l=2n
Xwires lna_p lna_n e_p e_n lo_p lo_n if_p if_n 0 ledrix_wires
* small-signal current into the emitters, for the if response
Iinj_p 0 e_p dc 0 ac {inj_ac/2}
Iinj_n 0 e_n dc 0 ac {inj_ac/2} 180

* current into the core's emitter pins
Vie_p e_p ce_p 0
Vie_n e_n ce_n 0
Xcore ce_p ce_n lo_p lo_n if_p if_n vb_cb vb_bleed vdd 0 ledrix_mixer_core

* lo buffer output: level, 72 ohm rppd load and 100 pH peaking coil a side
Vlo_p lot_p 0 dc {lo_level+lo_hold} sin({lo_level+lo_hold} {lo_side} {f_lo} 0 0 0)
Vlo_n lot_n 0 dc {lo_level-lo_hold} sin({lo_level-lo_hold} {lo_side} {f_lo} 0 0 180)
Xrlo_p lot_p lom_p 0 rppd w=4u l=0.834u
Xrlo_n lot_n lom_n 0 rppd w=4u l=0.834u
Xllo_p lom_p lo_p ledrix_coil l=100p
Xllo_n lom_n lo_n ledrix_coil l=100p

* baseband input and if pads
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p
Xpads 0 0 0 0 if_p if_n 0 ledrix_pads
