.subckt ledrix_mixer_core e_p e_n lo_p lo_n if_p if_n vb_cb vb_bleed vdd vss

* common-base pair
Xcb_p1 qe_p cb_base e_p vss npn13G2 Nx=2 $ 1 mA each, four a side average the area draws to 5 %
Xcb_p2 qe_p cb_base e_p vss npn13G2 Nx=2 $ re 3.6 ohm a side with the four in parallel
Xcb_p3 qe_p cb_base e_p vss npn13G2 Nx=2
Xcb_p4 qe_p cb_base e_p vss npn13G2 Nx=2
Xcb_n1 qe_n cb_base e_n vss npn13G2 Nx=2
Xcb_n2 qe_n cb_base e_n vss npn13G2 Nx=2
Xcb_n3 qe_n cb_base e_n vss npn13G2 Nx=2
Xcb_n4 qe_n cb_base e_n vss npn13G2 Nx=2

* common-base replica, fed 350 uA by the bias cell
Xcb_rep1 vb_cb vb_cb rep_e vss npn13G2 Nx=1 $ a tenth of the cb current density
Xcb_rep2 vb_cb vb_cb rep_e vss npn13G2 Nx=1
Xcb_rep3 vb_cb vb_cb rep_e vss npn13G2 Nx=1
Xcb_rep4 vb_cb vb_cb rep_e vss npn13G2 Nx=1
Xr_rep rep_e vss vss rppd w=1u l=2.35u $ 690 ohm, with 350 uA covers the coil and emitter resistor drops for 4 mA a side
* bias-line ripple near 200 MHz moves both cb currents alike, so the bases sit behind a second pole
Xc_rep vb_cb vss cap_cmim w=58u l=58u $ 5 pF
Xr_cb vb_cb cb_base vss rppd w=4u l=2.6u $ 186 ohm, 2 mV of base-current drop
Xc_cb1 cb_base vss cap_cmim w=58u l=58u $ 10 pF in two halves, rf ground referred to vss like the emitters
Xc_cb2 cb_base vss cap_cmim w=58u l=58u $ one mim may not exceed 5625 um2

* switching quad
Xq1a if_p lo_p qe_p vss npn13G2 Nx=2 $ 2.4 mA a side after the bleed, nx 4 a device in two instances
Xq1b if_p lo_p qe_p vss npn13G2 Nx=2
Xq2a if_n lo_n qe_p vss npn13G2 Nx=2
Xq2b if_n lo_n qe_p vss npn13G2 Nx=2
Xq3a if_p lo_n qe_n vss npn13G2 Nx=2
Xq3b if_p lo_n qe_n vss npn13G2 Nx=2
Xq4a if_n lo_p qe_n vss npn13G2 Nx=2
Xq4b if_n lo_p qe_n vss npn13G2 Nx=2

* bleed, 1.5 of the 4 mA a side
* each bleed device and the replica sits in its own well tied to its source, which takes the
* body effect of the 0.3 V source drop off the threshold and lifts the gate line 0.09 to 0.15 V
Xr_bl_p vdd bs_p vss rppd w=4u l=1.9u $ 141 ohm of degeneration lowers the bleed noise current
Xm_bl_p qe_p vb_bleed bs_p bs_p sg13_hv_pmos w=80u l=0.45u ng=16 $ 1.5 mA from 75 uA in the replica
Xr_bl_n vdd bs_n vss rppd w=4u l=1.9u
Xm_bl_n qe_n vb_bleed bs_n bs_n sg13_hv_pmos w=80u l=0.45u ng=16

* bleed replica, sunk 75 uA by the bias cell
Xr_bl_rep vdd bs_rep vss rppd w=1u l=11u $ 20 x the bleed source resistor
Xm_bl_rep vb_bleed vb_bleed bs_rep bs_rep sg13_hv_pmos w=4u l=0.45u ng=1 $ 1/20 of a bleed device
Xc_bl vdd vb_bleed cap_cmim w=58u l=58u $ 5 pF, gate follows vdd above a few mhz against the sink and gate-drain load

* if loads and shunt capacitors
Xrl_p1 vdd if_p vss rppd w=1u l=2.8u $ 800 ohm, two a side make 400 ohm in a common-centroid quad
Xrl_p2 vdd if_p vss rppd w=1u l=2.8u
Xrl_n1 vdd if_n vss rppd w=1u l=2.8u
Xrl_n2 vdd if_n vss rppd w=1u l=2.8u
Xcl_p if_p vdd cap_cmim w=18u l=18u $ 0.5 pF, filters lo feedthrough, if pole stays above 300 MHz
Xcl_n if_n vdd cap_cmim w=18u l=18u

.ends ledrix_mixer_core
