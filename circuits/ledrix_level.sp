.subckt ledrix_level a y vdd_logic vdd vss

* input inverter on the logic supply
* xmp_in sits in an nwell of its own on vdd_logic, because with its body at vdd it carries
* almost nothing at 1.08 V of gate drive
Xmp_in ab a vdd_logic vdd_logic sg13_hv_pmos w=6u l=0.45u $ a sixth of the nmos current per um at 1.08 V, trip near mid-supply
Xmn_in ab a vss vss sg13_hv_nmos w=1u l=0.45u $ drives only the gate of xmn_reset

* latch
Xmn_set qb a vss vss sg13_hv_nmos w=8u l=0.45u $ 7x the pull-up it overrides at ss, -40 C and 1.08 V, switches down to 0.85 V
Xmn_reset q ab vss vss sg13_hv_nmos w=8u l=0.45u $ as xmn_set
Xmp_set q qb vdd vdd sg13_hv_pmos w=0.5u l=1u $ weak so that the pull-downs win, and sets the fall edge
Xmp_reset qb q vdd vdd sg13_hv_pmos w=0.5u l=1u $ as xmp_set

* output inverter
Xmp_out y qb vdd vdd sg13_hv_pmos w=3u l=0.45u $ 30 fF of lna gates in under 0.3 ns
Xmn_out y qb vss vss sg13_hv_nmos w=1.5u l=0.45u $ half the pmos width for equal drive
.ends ledrix_level
