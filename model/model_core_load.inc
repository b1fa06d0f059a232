* the core as the lna sees it: coupling capacitors, emitter coils, the core with its bias
* and the baseband input; the fixture drives the quad's bases lo_p and lo_n
.param f_lo=9.9g

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2

* bias currents of the bias cell at this corner, from the model bench's own operating point of it
Icb 0 vb_cb dc {i_cb}
Ibleed vb_bleed 0 dc {i_bleed}

Xcc_p lna_p e_p cap_cmim w=36.5u l=36.5u
Xcc_n lna_n e_n cap_cmim w=36.5u l=36.5u
Xle_p e_p le_p ledrix_coil l=2n
Xle_n e_n le_n ledrix_coil l=2n
Xrle_p le_p 0 0 rppd w=10u l=0.88u
Xcle_p le_p 0 cap_cmim w=58u l=58u m=2
Xrle_n le_n 0 0 rppd w=10u l=0.88u
Xcle_n le_n 0 cap_cmim w=58u l=58u m=2

* current into the core's emitter pins
Vie_p e_p ce_p 0
Vie_n e_n ce_n 0
Xcore ce_p ce_n lo_p lo_n if_p if_n vb_cb vb_bleed vdd 0 ledrix_mixer_core

* baseband input
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p
