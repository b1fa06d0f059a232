.subckt ledrix_wires lna_p lna_n e_p e_n lo_p lo_n if_p if_n rf_p rf_n b1_p b1_n pk_p pk_n mid_p mid_n vss
* estimated routes between blocks at 0.1 fF/um (datasheet floorplan); the drawn core's own wiring comes from extraction
* lna output to the coupling capacitors, 60 um
Xc_lna_p lna_p vss cap_cmim w=2.0u l=2.0u
Xc_lna_n lna_n vss cap_cmim w=2.0u l=2.0u
* coupling capacitors and coils to the core's emitter pins, 80 um
Xc_e_p e_p vss cap_cmim w=2.3u l=2.3u
Xc_e_n e_n vss cap_cmim w=2.3u l=2.3u
* lo buffer to the core's lo pins, 80 um
Xc_lo_p lo_p vss cap_cmim w=2.3u l=2.3u
Xc_lo_n lo_n vss cap_cmim w=2.3u l=2.3u
* core's if pins to the pad feeds, 50 um
Xc_if_p if_p vss cap_cmim w=1.8u l=1.8u
Xc_if_n if_n vss cap_cmim w=1.8u l=1.8u

* lna coil leads
* Each coil sits with its 20 um keep-out against the lna's edge. The lead to the outer terminal
* crosses the keep-out, and the lead to the inner terminal also runs the coil's radius under it.
Xc_in_p rf_p vss cap_cmim w=1.24u l=1.24u $ input coil inner terminal to the pad feed, 25 um radius, 2.5 fF
Xc_in_n rf_n vss cap_cmim w=1.24u l=1.24u
Xc_b1_p b1_p vss cap_cmim w=1.1u l=1.1u $ input coil outer terminal to the lna, 20 um, 2 fF
Xc_b1_n b1_n vss cap_cmim w=1.1u l=1.1u
Xc_pk_p pk_p vss cap_cmim w=1.1u l=1.1u $ peaking coil outer terminal to the stage 1 load, 20 um, 2 fF
Xc_pk_n pk_n vss cap_cmim w=1.1u l=1.1u
Xc_load_p lna_p vss cap_cmim w=1.1u l=1.1u $ load coil outer terminal to the lna output, 20 um, 2 fF
Xc_load_n lna_n vss cap_cmim w=1.1u l=1.1u
Xc_mid_p mid_p vss cap_cmim w=2.78u l=2.78u $ load coil inner terminal to the filter node, 120 um, 12 fF
Xc_mid_n mid_n vss cap_cmim w=2.78u l=2.78u

* bottom plates of the coupling capacitors into the cb emitters, 37.7 um square (36.5 um mim),
* on the emitter side, where 14 fF is 620 ohm at 18 GHz against the emitters' 11 ohm
Xp_cc_p e_p vss cap_cmim w=3.03u l=3.03u $ 10.1 fF of area and 4.1 fF of edge, 14.3 fF
Xp_cc_n e_n vss cap_cmim w=3.03u l=3.03u
.ends ledrix_wires
