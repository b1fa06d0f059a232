* lna drive fixture: pads, lna and coupling capacitors into the core's emitters, quad held
.param rf_dbm=-30 f_rf=10g
* open-circuit amplitude a side; no spaces inside the braces (see fixture_tran.inc)
.param rf_side={sqrt(8*100*1e-3*pwr(10,rf_dbm/10))/2}
* lo buffer output level, held in one steered state
.param lo_level={vdd-0.85} lo_hold=0.25

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2

* bias currents of the bias cell at this corner, from the model bench's own operating point of it
Iib1 0 ib1 dc {i_lna1}
Iib2 0 ib2 dc {i_lna2}
Icb 0 vb_cb dc {i_cb}
Ibleed vb_bleed 0 dc {i_bleed}

Vrf_p rs_p 0 sin(0 {rf_side} {f_rf} 0 0 0)
Vrf_n rs_n 0 sin(0 {rf_side} {f_rf} 0 0 180)
Rrf_p rs_p rb_p 50
Rrf_n rs_n rb_n 50
* bench dc blocks
Crf_p rb_p rf_p 10p
Crf_n rb_n rf_n 10p
Xpads rf_p rf_n 0 0 if_p if_n 0 ledrix_pads

Xlna rf_p rf_n lna_p lna_n vdd 0 ib1 ib2 ledrix_lna
Xcc_p lna_p e_p cap_cmim w=36.5u l=36.5u
Xcc_n lna_n e_n cap_cmim w=36.5u l=36.5u
Xle_p e_p 0 ledrix_coil l=2n
Xle_n e_n 0 ledrix_coil l=2n
Xwires lna_p lna_n e_p e_n lo_p lo_n if_p if_n 0 ledrix_wires

* current into the core's emitter pins
Vie_p e_p ce_p 0
Vie_n e_n ce_n 0
Xcore ce_p ce_n lo_p lo_n if_p if_n vb_cb vb_bleed vdd 0 ledrix_mixer_core

* lo buffer output held: level, 72 ohm rppd load and 100 pH peaking coil a side
Vlo_p lot_p 0 {lo_level+lo_hold}
Vlo_n lot_n 0 {lo_level-lo_hold}
Xrlo_p lot_p lom_p 0 rppd w=4u l=0.834u
Xrlo_n lot_n lom_n 0 rppd w=4u l=0.834u
Xllo_p lom_p lo_p ledrix_coil l=100p
Xllo_n lom_n lo_n ledrix_coil l=100p

* baseband input
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p
