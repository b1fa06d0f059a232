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
Xmn_default q d vss vss sg13_hv_nmos w=1u l=0.45u $ 7x to 9x xmp_set, holds q low while vdd_logic is down

* logic supply detector
* d rises with vdd and holds q low until xmn_flip pulls it down. Once flipped, the detector carries no current
Xmp_det d db vdd vdd sg13_hv_pmos w=0.3u l=2u $ strong side, yet a third of xmp_set so that xmn_flip wins below xmn_set's level
Xmn_det d db vss vss sg13_hv_nmos w=0.3u l=4u $ weak side, only holds d low once flipped
Xmp_detb db d vdd vdd sg13_hv_pmos w=0.3u l=10u $ weak side, a fifth of xmp_det, so d comes up high
Xmn_detb db d vss vss sg13_hv_nmos w=1u l=0.45u $ strong side, 23x xmn_det
Xmn_flip d vdd_logic vss vss sg13_hv_nmos w=4u l=0.45u $ 12x xmp_det at ss, -40 C and 1.08 V, twice xmn_set's margin

* output inverter
Xmp_out y qb vdd vdd sg13_hv_pmos w=3u l=0.45u $ 30 fF of lna gates in under 0.3 ns
Xmn_out y qb vss vss sg13_hv_nmos w=1.5u l=0.45u $ half the pmos width for equal drive
.ends ledrix_level
