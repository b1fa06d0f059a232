* ledrix front end, top level; the leaf blocks come from their own files
.subckt ledrix rf_p rf_n lo_p lo_n if_p if_n vdd vss

Xpads rf_p rf_n lo_p lo_n if_p if_n vss ledrix_pads
Xbias vdd vss ib_lna1 ib_lna2 ib_lo ib_cb ib_bleed ledrix_bias

* rf path
Xlna rf_p rf_n lna_p lna_n vdd vss ib_lna1 ib_lna2 ledrix_lna
* coupling into the cb emitters, 2 pF is 13 ohm at 6 GHz in series with a current source
Xcc_p lna_p e_p cap_cmim w=36.5u l=36.5u
Xcc_n lna_n e_n cap_cmim w=36.5u l=36.5u
* emitter coils carry the cb bias and resonate with the emitter node near 11 GHz
Xle_p e_p vss ledrix_coil l=2n
Xle_n e_n vss ledrix_coil l=2n

* lo path
Xlo lo_p lo_n lob_p lob_n vdd vss ib_lo ledrix_lobuf

Xcore e_p e_n lob_p lob_n if_p if_n ib_cb ib_bleed vdd vss ledrix_mixer_core
Xwires e_p e_n lob_p lob_n if_p if_n vss ledrix_wires

* supply decoupling, 15 pF
Xcd1 vdd vss cap_cmim w=50u l=50u
Xcd2 vdd vss cap_cmim w=50u l=50u
Xcd3 vdd vss cap_cmim w=50u l=50u
Xcd4 vdd vss cap_cmim w=50u l=50u

.ends ledrix
