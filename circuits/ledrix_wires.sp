.subckt ledrix_wires lna_p lna_n e_p e_n lo_p lo_n if_p if_n vss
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
.ends ledrix_wires
