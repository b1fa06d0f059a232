.subckt ledrix_mixer_core e_p e_n lo_p lo_n if_p if_n vb_cb vb_bleed vdd vss

* common-base pair, 4 mA a side
* four nx=2 instances a side so the 10 % area draws average to 5 %, re 3.6 ohm a side
Xcb_p1 qe_p cb_base e_p vss npn13G2 Nx=2
Xcb_p2 qe_p cb_base e_p vss npn13G2 Nx=2
Xcb_p3 qe_p cb_base e_p vss npn13G2 Nx=2
Xcb_p4 qe_p cb_base e_p vss npn13G2 Nx=2
Xcb_n1 qe_n cb_base e_n vss npn13G2 Nx=2
Xcb_n2 qe_n cb_base e_n vss npn13G2 Nx=2
Xcb_n3 qe_n cb_base e_n vss npn13G2 Nx=2
Xcb_n4 qe_n cb_base e_n vss npn13G2 Nx=2

* cb base replica, 200 uA from the bias cell
* emitter resistor sets the cb current against the coil drop and the 10x density step
Xcb_rep1 vb_cb vb_cb rep_e vss npn13G2 Nx=1
Xcb_rep2 vb_cb vb_cb rep_e vss npn13G2 Nx=1
Xcb_rep3 vb_cb vb_cb rep_e vss npn13G2 Nx=1
Xcb_rep4 vb_cb vb_cb rep_e vss npn13G2 Nx=1
Xr_rep rep_e vss vss rppd w=1u l=2.35u
* bias-line ripple near 200 MHz moves both cb currents, so the bases sit behind a second pole
Xc_rep vb_cb vss cap_cmim w=58u l=58u
Xr_cb vb_cb cb_base vss rppd w=4u l=2.6u
* cb bases are an rf ground and stay referred to vss
Xc_cb cb_base vss cap_cmim w=82u l=82u

* switching quad, two nx=2 instances a device, 2 mA a side after the bleed
Xq1a if_p lo_p qe_p vss npn13G2 Nx=2
Xq1b if_p lo_p qe_p vss npn13G2 Nx=2
Xq2a if_n lo_n qe_p vss npn13G2 Nx=2
Xq2b if_n lo_n qe_p vss npn13G2 Nx=2
Xq3a if_p lo_n qe_n vss npn13G2 Nx=2
Xq3b if_p lo_n qe_n vss npn13G2 Nx=2
Xq4a if_n lo_p qe_n vss npn13G2 Nx=2
Xq4b if_n lo_p qe_n vss npn13G2 Nx=2

* bleed, 2 mA a side into the quad emitters
* 150 ohm source resistor keeps its noise near that of a 500 ohm resistor
Xr_bl_p vdd bs_p vss rppd w=4u l=1.9u
Xm_bl_p qe_p vb_bleed bs_p vdd sg13_hv_pmos w=80u l=0.45u ng=16
Xr_bl_n vdd bs_n vss rppd w=4u l=1.9u
Xm_bl_n qe_n vb_bleed bs_n vdd sg13_hv_pmos w=80u l=0.45u ng=16

* bleed replica at 1/20, sunk 100 uA by the bias cell
Xr_bl_rep vdd bs_rep vss rppd w=1u l=11u
Xm_bl_rep vb_bleed vb_bleed bs_rep vdd sg13_hv_pmos w=4u l=0.45u ng=1
* bleed gate follows vdd
Xc_bl vdd vb_bleed cap_cmim w=20u l=20u

* if loads, 400 ohm in two 800 ohm segments a side for the common-centroid layout
Xrl_p1 vdd if_p vss rppd w=1u l=2.8u
Xrl_p2 vdd if_p vss rppd w=1u l=2.8u
Xrl_n1 vdd if_n vss rppd w=1u l=2.8u
Xrl_n2 vdd if_n vss rppd w=1u l=2.8u
* shunt capacitors to vdd, 0.5 pF, filter lo and rf feedthrough, if pole stays above 300 MHz
Xcl_p if_p vdd cap_cmim w=18u l=18u
Xcl_n if_n vdd cap_cmim w=18u l=18u

.ends ledrix_mixer_core
