* the core as the lna sees it: coupling capacitors, emitter coils, wire loads, the core with its bias,
* the lo buffer with its pads and source, and the baseband input; the fixture sets lo_on and lo_hold
.param f_lo=9.9g lo_dbm=0
* open-circuit amplitude a side; no spaces inside the braces (see fixture_tran.inc)
.param lo_side={sqrt(8*100*1e-3*pwr(10,lo_dbm/10))/2*lo_on}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2

* bias currents of the bias cell at this corner, from the model bench's own operating point of it
Icb 0 vb_cb dc {i_cb}
Ibleed vb_bleed 0 dc {i_bleed}
Ilo 0 vb_lo dc {i_lo}

Xcc_p lna_p e_p cap_cmim w=36.5u l=36.5u
Xcc_n lna_n e_n cap_cmim w=36.5u l=36.5u
Xle_p e_p 0 ledrix_coil l=2n
Xle_n e_n 0 ledrix_coil l=2n
Xwires lna_p lna_n e_p e_n lo_p lo_n if_p if_n 0 ledrix_wires

* current into the core's emitter pins
Vie_p e_p ce_p 0
Vie_n e_n ce_n 0
Xcore ce_p ce_n lo_p lo_n if_p if_n vb_cb vb_bleed vdd 0 ledrix_mixer_core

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
Xlo lpad_p lpad_n lo_p lo_n vdd 0 vb_lo ledrix_lobuf

* baseband input
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p
