.subckt ledrix_lna in_p in_n out_p out_n vdd vss ib1 ib2

* stage 1 supply filter
Xrf1 vdd vf1 vss rppd w=10u l=3.6u $ 100 ohm, drops stage 2 bases near 1.6 V
Xcf1 vf1 vss cap_cmim w=73u l=73u m=5 $ 40 pF, 40 MHz corner

* input bias reference
Xqr1 ib1 ib1r er1 vss npn13G2 Nx=1 $ 100 uA reference for 30x mirror
Xrer1 er1 vss vss rppd w=1u l=0.77u $ sets the 30x ratio with Nx 1 to 8
Xrbr1 ib1 ib1r vss rppd w=0.5u l=115u $ 30x the base resistor, cancels base current drop
Xcb1 ib1 vss cap_cmim w=26u l=26u $ 1 pF, grounds the bias line at rf

* cascode bias
Xrc1 vf1 vcas vss rppd w=0.5u l=7.4u $ divider near 0.8 of vf1
Xrc2 vcas vss vss rppd w=0.5u l=30u
Xccas vcas vss cap_cmim w=37u l=37u $ 2 pF, cascode base at rf ground

* stage 1, side p
Xq1pa c1p in_p vss vss npn13G2 Nx=4 $ input device Nx 8 in two halves
Xq1pb c1p in_p vss vss npn13G2 Nx=4
Xq2p n1p vcas c1p vss npn13G2 Nx=4 $ cascode
Xrl1p vf1 n1p vss rppd w=6u l=1.8u $ 90 ohm load
Xrfp n1p fb_p vss rppd w=2u l=2.04u $ 300 ohm feedback, sets 50 ohm input
Xcfp fb_p in_p cap_cmim w=37u l=37u $ 2 pF dc block
Xrbp ib1 in_p vss rppd w=1u l=7.4u $ 2k base bias

* stage 1, side n
Xq1na c1n in_n vss vss npn13G2 Nx=4
Xq1nb c1n in_n vss vss npn13G2 Nx=4
Xq2n n1n vcas c1n vss npn13G2 Nx=4
Xrl1n vf1 n1n vss rppd w=6u l=1.8u
Xrfn n1n fb_n vss rppd w=2u l=2.04u
Xcfn fb_n in_n cap_cmim w=37u l=37u
Xrbn ib1 in_n vss rppd w=1u l=7.4u

* stage 2 current reference
Xqr2 ib2 ib2 er2 vss npn13G2 Nx=1 $ 100 uA reference for 20x mirror
Xrer2 er2 vss vss rppd w=1u l=15.5u $ 3.9k, 20x the source resistor plus the vbe step
Xcb2 ib2 vss cap_cmim w=26u l=26u $ 1 pF

* stage 2 transconductor
Xq3p out_p n1p e3p vss npn13G2 Nx=4 $ 2 mA
Xq3n out_n n1n e3n vss npn13G2 Nx=4
Xre3 e3p e3n vss rppd w=2u l=2.04u $ 300 ohm across emitters, no dc
Xq4p e3p ib2 e4p vss npn13G2 Nx=2 $ per-side source, high cm impedance
Xq4n e3n ib2 e4n vss npn13G2 Nx=2
Xre4p e4p vss vss rppd w=4u l=2.04u $ 150 ohm degeneration
Xre4n e4n vss vss rppd w=4u l=2.04u

* stage 2 loads, filtered
Xrlap vdd midp vss rppd w=2u l=2.42u $ 350 ohm
Xrlbp midp out_p vss rppd w=3u l=1.46u $ 150 ohm
Xcmp midp vss cap_cmim w=73u l=73u m=10 $ 80 pF, ripple under 0.1 mA/V into the mixer
Xrlan vdd midn vss rppd w=2u l=2.42u
Xrlbn midn out_n vss rppd w=3u l=1.46u
Xcmn midn vss cap_cmim w=73u l=73u m=10
.ends ledrix_lna
