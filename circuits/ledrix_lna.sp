.subckt ledrix_lna in_p in_n out_p out_n vdd vss ib1 ib2

* input bias reference
Xqr1 ib1 ib1r er1 vss npn13G2 Nx=1 $ 1 to 10 in area against the input devices
Xrer1 er1 vss vss rppd w=1u l=1.4u $ 430 ohm, trims the mirror to 3.1 mA per side
Xrbr1 ib1 ib1r vss rppd w=0.5u l=115u $ 30 x the base resistors, matches their base current drop
Xcb1 ib1 vss cap_cmim w=26u l=26u $ 1 pF, bias line at rf ground

* cascode bias
Xrc1 vdd vcas vss rppd w=0.5u l=9.6u $ divider at 0.75 of vdd, 125 uA
Xrc2 vcas vss vss rppd w=0.5u l=28.8u $ lower leg of the divider
Xccas vcas vss cap_cmim w=37u l=37u $ 2 pF, cascode bases at rf ground

* stage 1 input devices, common emitter to vss
Xq1pa c1p in_p vss vss npn13G2 Nx=5 $ Nx 10 per side in two halves, rb plus re near 17 ohm
Xq1pb c1p in_p vss vss npn13G2 Nx=5 $ second half, side p
Xq1na c1n in_n vss vss npn13G2 Nx=5 $ first half, side n
Xq1nb c1n in_n vss vss npn13G2 Nx=5 $ second half, side n
Xrbp ib1 in_p vss rppd w=1u l=7.4u $ 2k, base bias with little noise against 50 ohm
Xrbn ib1 in_n vss rppd w=1u l=7.4u $ 2k, side n

* stage 1 cascodes and loads
Xq2p n1p vcas c1p vss npn13G2 Nx=4 $ cascode, 3.1 mA
Xq2n n1n vcas c1n vss npn13G2 Nx=4 $ cascode, side n
Xrl1p vdd n1p vss rppd w=6u l=3.0u $ 142 ohm, loop gain for a 50 ohm input
Xrl1n vdd n1n vss rppd w=6u l=3.0u $ 142 ohm, side n

* stage 1 shunt feedback, ac coupled so the input keeps its own bias
Xrfp n1p fb_p vss rppd w=2u l=3.42u $ 480 ohm, gain near 8.5 from the pin
Xrfn n1n fb_n vss rppd w=2u l=3.42u $ 480 ohm, side n
Xcfp fb_p in_p cap_cmim w=37u l=37u $ 2 pF, 13 ohm at 6 GHz
Xcfn fb_n in_n cap_cmim w=37u l=37u $ 2 pF, side n

* stage 2 tail reference
Xqr2 ib2 ib2 er2 vss npn13G2 Nx=1 $ 100 uA reference for the 40 x tail
Xrer2 er2 vss vss rppd w=1u l=6.6u $ 1.8k, trims the tail to 3.8 mA
Xcb2 ib2 vss cap_cmim w=26u l=26u $ 1 pF, quiets the tail base

* stage 2 transconductor
Xq3p out_p n1p e3p vss npn13G2 Nx=4 $ 1.9 mA, collector current is the output
Xq3n out_n n1n e3n vss npn13G2 Nx=4 $ side n
Xre3p e3p tail vss rppd w=3u l=2.74u $ 260 ohm, 3.6 mS per side
Xre3n e3n tail vss rppd w=3u l=2.74u $ 260 ohm, side n
Xq4 tail ib2 e4 vss npn13G2 Nx=8 $ shared tail, so its noise is common mode
Xre4 e4 vss vss rppd w=10u l=0.88u $ 30 ohm

* stage 2 loads
* A coil from a filtered node feeds each collector. Resistor loads with the same
* drop would add about 0.6 to the noise factor, while the coils add almost none.
Xrlap vdd midp vss rppd w=3u l=3.2u $ 300 ohm, collectors near vdd - 0.63 V
Xrlan vdd midn vss rppd w=3u l=3.2u $ 300 ohm, side n
Xcmp midp vss cap_cmim w=73u l=73u m=8 $ 64 pF, 8 MHz corner keeps ripple under 0.1 mA/V
Xcmn midn vss cap_cmim w=73u l=73u m=8 $ 64 pF, side n
Xlp midp out_p ledrix_coil l=5n $ 190 ohm at 6 GHz, far above the 10 ohm mixer input
Xln midn out_n ledrix_coil l=5n $ 5 nH, side n
* estimated wire loads at 0.1 fF/um of route (datasheet floorplan), dropped once the lna is drawn
Xw_in_p in_p vss cap_cmim w=2.0u l=2.0u $ 40 um from the pad feed to both input halves, 6 fF
Xw_in_n in_n vss cap_cmim w=2.0u l=2.0u
Xw_c1p c1p vss cap_cmim w=1.14u l=1.14u $ 15 um to the cascode, 2 fF
Xw_c1n c1n vss cap_cmim w=1.14u l=1.14u
Xw_n1p n1p vss cap_cmim w=2.0u l=2.0u $ 60 um joining load, feedback resistor and stage 2 base, 6 fF
Xw_n1n n1n vss cap_cmim w=2.0u l=2.0u
Xw_fbp fb_p vss cap_cmim w=1.6u l=1.6u $ 40 um to the far side of the feedback capacitor, 4 fF
Xw_fbn fb_n vss cap_cmim w=1.6u l=1.6u
Xw_e3p e3p vss cap_cmim w=1.14u l=1.14u $ 15 um, emitter to degeneration, 2 fF
Xw_e3n e3n vss cap_cmim w=1.14u l=1.14u
Xw_outp out_p vss cap_cmim w=2.3u l=2.3u $ 80 um from the collector to the 5 nH coil tap, 8 fF
Xw_outn out_n vss cap_cmim w=2.3u l=2.3u
.ends ledrix_lna
