.subckt ledrix_pads rf_p rf_n lo_p lo_n if_p if_n vss
* pad, esd-free bond pad and feed wire, 40 fF a pin; stays in every bench after extraction
Xc_rf_p rf_p vss cap_cmim w=5.1u l=5.1u
Xc_rf_n rf_n vss cap_cmim w=5.1u l=5.1u
Xc_lo_p lo_p vss cap_cmim w=5.1u l=5.1u
Xc_lo_n lo_n vss cap_cmim w=5.1u l=5.1u
Xc_if_p if_p vss cap_cmim w=5.1u l=5.1u
Xc_if_n if_n vss cap_cmim w=5.1u l=5.1u
.ends ledrix_pads
