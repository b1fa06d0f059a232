.subckt ledrix rf_p rf_n lo_p lo_n if_p if_n g0 g1 g2 g3 vdd_logic vdd vss

Xpads rf_p rf_n lo_p lo_n if_p if_n vss ledrix_pads
Xbias vdd vss ib_lna1 ib_lna2 ib_lo ib_cb ib_bleed ledrix_bias

* gain bits from the logic supply into 2.5 v levels
Xlev0 g0 gh0 vdd_logic vdd vss ledrix_level
Xlev1 g1 gh1 vdd_logic vdd vss ledrix_level
Xlev2 g2 gh2 vdd_logic vdd vss ledrix_level
Xlev3 g3 gh3 vdd_logic vdd vss ledrix_level

* rf path
Xlna b1_p b1_n pk_p pk_n mid_p mid_n lna_p lna_n vdd vss ib_lna1 ib_lna2 gh0 gh1 gh2 gh3 ledrix_lna

* lna coils
* the input coil pair is one interleaved structure: 0.3 nH to the differential signal
* for the match at 18 GHz, and at most 0.2 nH to the common mode, whose loop in state 4
* loses phase margin as the input coil grows
Xlin rf_p b1_p rf_n b1_n ledrix_coil_pair l_dm=0.3n l_cm=0.2n
Xlpeak_p pk_p vdd_s1 ledrix_coil l=0.8n $ shunt peaking, holds the loop gain at 18 GHz against the collectors and plates
Xlpeak_n pk_n vdd_s1 ledrix_coil l=0.8n
Xlload_p mid_p lna_p ledrix_coil l=5n $ 190 ohm at 6 GHz, far above the 10 ohm mixer input
Xlload_n mid_n lna_n ledrix_coil l=5n

* stage 1 load supply
* supply ripple on the stage 1 collectors reaches the cb emitters as common-mode current
* of stage 2 near 200 MHz, so the loads take their supply through a 66 MHz low-pass
Xrs1 vdd vdd_s1 vss rppd w=20u l=1.27u $ 20 ohm, 0.12 V at 6.2 mA
Xcs1 vdd_s1 vss cap_cmim w=73u l=73u m=15 $ 120 pF

* coupling into the cb emitters
Xcc_p lna_p e_p cap_cmim w=36.5u l=36.5u $ 2 pF, 13 ohm at 6 GHz in series with a current source
Xcc_n lna_n e_n cap_cmim w=36.5u l=36.5u
* emitter coils carry the cb bias
Xle_p e_p le_p ledrix_coil l=2n $ 75 ohm at 6 GHz against the 11 ohm emitter input
Xle_n e_n le_n ledrix_coil l=2n
* The cb pair heats with its collector-emitter voltage, which follows vdd through the lo level,
* and the area mismatch turns the thermal current into differential if ripple from 1 to 10 MHz.
* A resistor under each coil holds the emitter current against it, bypassed above 1 GHz so it
* adds no noise in the band.
Xrle_p le_p vss vss rppd w=10u l=0.88u $ 30 ohm, 0.12 V at 4 mA
Xcle_p le_p vss cap_cmim w=58u l=58u m=2 $ 10 pF, 1.6 ohm at 10 GHz
Xrle_n le_n vss vss rppd w=10u l=0.88u
Xcle_n le_n vss cap_cmim w=58u l=58u m=2

* lo path
Xlo lo_p lo_n lob_p lob_n vdd vss ib_lo ledrix_lobuf

Xcore e_p e_n lob_p lob_n if_p if_n ib_cb ib_bleed vdd vss ledrix_mixer_core
Xwires lna_p lna_n e_p e_n lob_p lob_n if_p if_n rf_p rf_n b1_p b1_n pk_p pk_n mid_p mid_n vss ledrix_wires

* supply decoupling
Xcd1 vdd vss cap_cmim w=50u l=50u $ 3.75 pF each, 15 pF in all
Xcd2 vdd vss cap_cmim w=50u l=50u
Xcd3 vdd vss cap_cmim w=50u l=50u
Xcd4 vdd vss cap_cmim w=50u l=50u

.ends ledrix
