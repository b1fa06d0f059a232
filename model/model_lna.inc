* lna drive fixture: pads and lna into the core's emitters, quad held
.param rf_dbm=-30 f_rf=10g
* open-circuit amplitude a side; no spaces inside the braces (see fixture_tran.inc)
.param rf_side={sqrt(8*100*1e-3*pwr(10,rf_dbm/10))/2}
* lo buffer output held in one steered state
.param lo_level={vdd-0.85} lo_hold=0.25
.include model/model_core_load.inc

* The held quad is driven from an ideal level behind the buffer's load network. The buffer
* itself in this fixture lost its operating point at fast_cold, and the lna's current into the
* emitters read the same either way at slow_cold.
Vlo_p lot_p 0 dc {lo_level+lo_hold}
Vlo_n lot_n 0 dc {lo_level-lo_hold}
Xrlo_p lot_p lom_p 0 rppd w=4u l=1.179u
Xrlo_n lot_n lom_n 0 rppd w=4u l=1.179u
Xllo_p lom_p lo_p ledrix_coil l=100p
Xllo_n lom_n lo_n ledrix_coil l=100p

Iib1 0 ib1 dc {i_lna1}
Iib2 0 ib2 dc {i_lna2}

Vrf_p rs_p 0 sin(0 {rf_side} {f_rf} 0 0 0)
Vrf_n rs_n 0 sin(0 {rf_side} {f_rf} 0 0 180)
Rrf_p rs_p rb_p 50
Rrf_n rs_n rb_n 50
* bench dc blocks
Crf_p rb_p rf_p 10p
Crf_n rb_n rf_n 10p
Xpads rf_p rf_n 0 0 if_p if_n 0 ledrix_pads

* gain bits at 2.5 V levels, 0 full gain to 4 lowest
.param gain_state=0
Vg0 g0 0 {gain_state>=1 ? vdd : 0}
Vg1 g1 0 {gain_state>=2 ? vdd : 0}
Vg2 g2 0 {gain_state>=3 ? vdd : 0}
Vg3 g3 0 {gain_state>=4 ? vdd : 0}
Xlna b1_p b1_n pk_p pk_n mid_p mid_n lna_p lna_n vdd 0 ib1 ib2 g0 g1 g2 g3 ledrix_lna

* the lna's coils, as at the top level
Xlin rf_p b1_p rf_n b1_n ledrix_coil_pair l_dm=0.3n l_cm=0.2n
Xlpeak_p pk_p vdd_s1 ledrix_coil l=0.8n
Xlpeak_n pk_n vdd_s1 ledrix_coil l=0.8n
Xrs1 vdd vdd_s1 0 rppd w=20u l=1.27u
Xcs1 vdd_s1 0 cap_cmim w=73u l=73u m=15
Xlload_p mid_p lna_p ledrix_coil l=5n
Xlload_n mid_n lna_n ledrix_coil l=5n
Xwires lna_p lna_n e_p e_n lo_p lo_n if_p if_n rf_p rf_n b1_p b1_n pk_p pk_n mid_p mid_n 0 ledrix_wires
