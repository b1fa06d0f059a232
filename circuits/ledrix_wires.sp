.subckt ledrix_wires e_p e_n lo_p lo_n if_p if_n vss
* estimated core routing, to be dropped once the core is extracted
* emitter nets run from the coupling capacitors and coils, about 15 fF
Xc_e_p e_p vss cap_cmim w=3.1u l=3.1u
Xc_e_n e_n vss cap_cmim w=3.1u l=3.1u
* lo nets fan out to four quad bases, about 20 fF
Xc_lo_p lo_p vss cap_cmim w=3.6u l=3.6u
Xc_lo_n lo_n vss cap_cmim w=3.6u l=3.6u
* if nets to the loads and the pads, about 10 fF
Xc_if_p if_p vss cap_cmim w=2.5u l=2.5u
Xc_if_n if_n vss cap_cmim w=2.5u l=2.5u
.ends ledrix_wires
