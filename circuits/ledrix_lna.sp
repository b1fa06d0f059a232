.subckt ledrix_lna b1p b1n pkp pkn midp midn out_p out_n vdd vss ib1 ib2 g0 g1 g2 g3

* input bias reference
Xqr1 ib1 ib1r er1 vss npn13G2 Nx=1 $ 1 to 10 in area against the input devices
Xrer1 er1 vss vss rppd w=1u l=1.4u $ 430 ohm, trims the mirror to 3.1 mA per side
Xrbr1 ib1 ib1r vss rppd w=0.5u l=115u $ 30 x the base resistors, matches their base current drop
Xcb1 ib1 vss cap_cmim w=26u l=26u $ 1 pF, bias line at rf ground

* stage 1 input devices, common emitter to vss
Xq1pa c1p b1p vss vss npn13G2 Nx=5 $ Nx 10 per side in two halves, rb plus re near 17 ohm
Xq1pb c1p b1p vss vss npn13G2 Nx=5 $ second half, side p
Xq1na c1n b1n vss vss npn13G2 Nx=5 $ first half, side n
Xq1nb c1n b1n vss vss npn13G2 Nx=5 $ second half, side n
Xrbp ib1 b1p vss rppd w=1u l=7.4u $ 2k, base bias with little noise against 50 ohm
Xrbn ib1 b1n vss rppd w=1u l=7.4u $ 2k, side n

* cascode bias and the off level of the steered units
Xrc1 vdd vcas vss rppd w=0.5u l=9.6u $ divider at 0.75 of vdd, 125 uA
Xrc2 vcas voff vss rppd w=0.5u l=20.4u $ off level at 0.22 of vdd, 0.55 V at tt
Xrc3 voff vss vss rppd w=0.5u l=8.4u $ lower leg of the divider
Xccas vcas vss cap_cmim w=52u l=52u $ 4 pF, cascode bases at rf ground, and takes the base lines' charge at a gain change
Xcoff voff vss cap_cmim w=52u l=52u $ 4 pF, as xccas for the off level

* stage 1 cascodes, split for cross steering
* with g rising the units on the other side's load go 0, 1 of 9, 2 of 10, 2 of 8 and 2 of 7,
* so the signal current reaching the loads falls to 1, 0.78, 0.60, 0.50 and 0.43 while each
* load keeps its dc current
Xq2p n1p vcas c1p vss npn13G2 Nx=5 $ always straight, 390 uA a unit in full gain
Xq2p_s2 n1p bs2 c1p vss npn13G2 Nx=2 $ straight until g2
Xq2p_s3 n1p bs3 c1p vss npn13G2 Nx=1 $ straight until g3
Xq2p_x0 n1n bx0 c1p vss npn13G2 Nx=1 $ crossed from g0
Xq2p_x1 n1n bx1 c1p vss npn13G2 Nx=1 $ crossed from g1
Xq2n n1n vcas c1n vss npn13G2 Nx=5 $ side n, as side p
Xq2n_s2 n1n bs2 c1n vss npn13G2 Nx=2
Xq2n_s3 n1n bs3 c1n vss npn13G2 Nx=1
Xq2n_x0 n1p bx0 c1n vss npn13G2 Nx=1
Xq2n_x1 n1p bx1 c1n vss npn13G2 Nx=1

* stage 1 loads
* The peaking coil at the top level returns each load to vdd. With the coil at the supply end,
* its leads carry a third of the collector swing at 18 GHz and n1 never leaves the block.
Xrl1p n1p pkp vss rppd w=6u l=3.0u $ 142 ohm, loop gain for a 50 ohm input
Xrl1n n1n pkn vss rppd w=6u l=3.0u $ 142 ohm, side n

* cascode base selection at dc, each line decoupled to vss
* an off unit's base sits at voff, 0.45 to 0.6 V below its emitter, so it neither conducts nor
* sees much more than half a volt of reverse base-emitter bias
Xmi0n g0b g0 vss vss sg13_hv_nmos w=1u l=0.45u $ bit inverters, static
Xmi0p g0b g0 vdd vdd sg13_hv_pmos w=2u l=0.45u
Xmi1n g1b g1 vss vss sg13_hv_nmos w=1u l=0.45u
Xmi1p g1b g1 vdd vdd sg13_hv_pmos w=2u l=0.45u
Xmx0p bx0 g0b vcas vdd sg13_hv_pmos w=4u l=0.45u $ a few kohm to vcas, carries one unit's base current
Xmx0n bx0 g0b voff vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
Xcx0 bx0 vss cap_cmim w=18u l=18u $ 0.5 pF, base at rf ground
Xmx1p bx1 g1b vcas vdd sg13_hv_pmos w=4u l=0.45u
Xmx1n bx1 g1b voff vss sg13_hv_nmos w=1u l=0.45u
Xcx1 bx1 vss cap_cmim w=18u l=18u
Xms2p bs2 g2 vcas vdd sg13_hv_pmos w=4u l=0.45u
Xms2n bs2 g2 voff vss sg13_hv_nmos w=1u l=0.45u
Xcs2 bs2 vss cap_cmim w=18u l=18u
Xms3p bs3 g3 vcas vdd sg13_hv_pmos w=4u l=0.45u
Xms3n bs3 g3 voff vss sg13_hv_nmos w=1u l=0.45u
Xcs3 bs3 vss cap_cmim w=18u l=18u

* stage 1 shunt feedback, ac coupled at both ends
* the network sits at voff, so the segment switches are nmos with their gates at the bit itself,
* a fifth of the pmos width for the same resistance and so a fifth of its capacitance
Xcnp n1p fo_p cap_cmim w=37u l=37u $ 2 pF, takes the network off the load's dc level
Xcnn n1n fo_n cap_cmim w=37u l=37u
Xrfp fo_p fb_p vss rppd w=2u l=3.42u $ 480 ohm, gain near 8.2 from the pin in full gain
Xrfn fo_n fb_n vss rppd w=2u l=3.42u $ 480 ohm, side n
Xcfp fb_p b1p cap_cmim w=37u l=37u $ 2 pF, the input keeps its own bias
Xcfn fb_n b1n cap_cmim w=37u l=37u
Xrvp fo_p voff vss rppd w=0.5u l=39u $ 20k, holds the network at voff
Xrvn fo_n voff vss rppd w=0.5u l=39u

* switched feedback segments, one a bit, each switch at the output end of its segment and a
* quarter of its resistance, so the switch's spread over corners moves a segment by a quarter as much
* every gate floats at rf behind its own 20k, so no gate capacitance loads the loop
Xsw0p fo_p sg0p m0p vss sg13_hv_nmos w=8.31u l=0.45u ng=2 $ on with g0, about 289 ohm at tt
Xrs0p m0p fb_p vss rppd w=1u l=3.10u $ 867 ohm, with the switch a segment of about 1156 ohm
Xrg0p g0 sg0p vss rppd w=0.5u l=39u $ 20k, gate floats at rf
Xsw0n fo_n sg0n m0n vss sg13_hv_nmos w=8.31u l=0.45u ng=2
Xrs0n m0n fb_n vss rppd w=1u l=3.10u
Xrg0n g0 sg0n vss rppd w=0.5u l=39u
Xsw1p fo_p sg1p m1p vss sg13_hv_nmos w=9.30u l=0.45u ng=2 $ on with g1, about 258 ohm at tt
Xrs1p m1p fb_p vss rppd w=1u l=2.74u $ 774 ohm, with the switch a segment of about 1032 ohm
Xrg1p g1 sg1p vss rppd w=0.5u l=39u
Xsw1n fo_n sg1n m1n vss sg13_hv_nmos w=9.30u l=0.45u ng=2
Xrs1n m1n fb_n vss rppd w=1u l=2.74u
Xrg1n g1 sg1n vss rppd w=0.5u l=39u
Xsw2p fo_p sg2p m2p vss sg13_hv_nmos w=16.71u l=0.45u ng=3 $ on with g2, about 144 ohm at tt
Xrs2p m2p fb_p vss rppd w=1u l=1.40u $ 430 ohm, with the switch a segment of about 573 ohm
Xrg2p g2 sg2p vss rppd w=0.5u l=39u
Xsw2n fo_n sg2n m2n vss sg13_hv_nmos w=16.71u l=0.45u ng=3
Xrs2n m2n fb_n vss rppd w=1u l=1.40u
Xrg2n g2 sg2n vss rppd w=0.5u l=39u
Xsw3p fo_p sg3p m3p vss sg13_hv_nmos w=21.8u l=0.45u ng=4 $ on with g3, about 110 ohm at tt
Xrs3p m3p fb_p vss rppd w=1u l=1.01u $ 330 ohm, with the switch a segment of about 440 ohm
Xrg3p g3 sg3p vss rppd w=0.5u l=39u
Xsw3n fo_n sg3n m3n vss sg13_hv_nmos w=21.8u l=0.45u ng=4
Xrs3n m3n fb_n vss rppd w=1u l=1.01u
Xrg3n g3 sg3n vss rppd w=0.5u l=39u

* stage 2 tail reference
Xqr2 ib2 ib2 er2 vss npn13G2 Nx=1 $ 100 uA reference for the 40 x tail
Xrer2 er2 vss vss rppd w=1u l=6.6u $ 1.8k, trims the tail to 3.8 mA
Xcb2 ib2 vss cap_cmim w=26u l=26u $ 1 pF, quiets the tail base

* stage 2 transconductor
Xq3p out_p n1p e3p vss npn13G2 Nx=4 $ 1.9 mA, collector current is the output
Xq3n out_n n1n e3n vss npn13G2 Nx=4 $ side n
Xre3p e3p tail vss rppd w=3u l=1.81u $ 180 ohm, 5 mS per side, divides the mixer's noise by 1.9
Xre3n e3n tail vss rppd w=3u l=1.81u $ 180 ohm, side n
Xq4 tail ib2 e4 vss npn13G2 Nx=8 $ shared tail, so its noise is common mode
Xre4 e4 vss vss rppd w=10u l=0.88u $ 30 ohm

* stage 2 loads
* A coil at the top level feeds each collector from a filtered node here. Resistor loads
* with the same drop would add about 0.6 to the noise factor, while the coils add almost none.
Xrlap vdd midp vss rppd w=3u l=3.2u $ 300 ohm, collectors near vdd - 0.63 V
Xrlan vdd midn vss rppd w=3u l=3.2u $ 300 ohm, side n
Xcmp midp vss cap_cmim w=73u l=73u m=8 $ 64 pF, 8 MHz corner keeps ripple under 0.1 mA/V
Xcmn midn vss cap_cmim w=73u l=73u m=8 $ 64 pF, side n
* estimated wire loads at 0.1 fF/um of route (datasheet floorplan), dropped once the lna is drawn
Xw_in_p b1p vss cap_cmim w=2.0u l=2.0u $ 40 um from the input port to both input halves, 6 fF
Xw_in_n b1n vss cap_cmim w=2.0u l=2.0u
Xw_c1p c1p vss cap_cmim w=1.63u l=1.63u $ 25 um along five cascode units, 4 fF
Xw_c1n c1n vss cap_cmim w=1.63u l=1.63u
Xw_n1p n1p vss cap_cmim w=2.45u l=2.45u $ 90 um joining load, straight and crossed collectors, feedback and stage 2 base, 9 fF
Xw_n1n n1n vss cap_cmim w=2.45u l=2.45u
Xw_fop fo_p vss cap_cmim w=1.63u l=1.63u $ 40 um from the coupling capacitor along the four switches, 4 fF
Xw_fon fo_n vss cap_cmim w=1.63u l=1.63u
Xw_fbp fb_p vss cap_cmim w=1.83u l=1.83u $ 50 um joining the five feedback paths to the capacitor, 5 fF
Xw_fbn fb_n vss cap_cmim w=1.83u l=1.83u
Xw_m0p m0p vss cap_cmim w=1.14u l=1.14u $ 10 um from each switch to its resistor, 2 fF
Xw_m0n m0n vss cap_cmim w=1.14u l=1.14u
Xw_m1p m1p vss cap_cmim w=1.14u l=1.14u
Xw_m1n m1n vss cap_cmim w=1.14u l=1.14u
Xw_m2p m2p vss cap_cmim w=1.14u l=1.14u
Xw_m2n m2n vss cap_cmim w=1.14u l=1.14u
Xw_m3p m3p vss cap_cmim w=1.14u l=1.14u
Xw_m3n m3n vss cap_cmim w=1.14u l=1.14u
Xw_e3p e3p vss cap_cmim w=1.14u l=1.14u $ 15 um, emitter to degeneration, 2 fF
Xw_e3n e3n vss cap_cmim w=1.14u l=1.14u
Xw_outp out_p vss cap_cmim w=2.3u l=2.3u $ 80 um from the collector to the output port, 8 fF
Xw_outn out_n vss cap_cmim w=2.3u l=2.3u
* estimated mim bottom plates, metal5 over substrate at 7.136 aF/um2 and 27.5 aF/um of edge,
* each plate 38.2 um square (0.6 um past the 37 um mim), dropped once the lna is drawn
* xcnp's plate is on fo, so that n1 reaches the capacitor on topmetal1; on n1 it read the same
* s11 within 0.01 dB. xcfp's plate is on b1, 0.08 dB better s11 at slow_hot than on fb.
Xp_cnp fo_p vss cap_cmim w=3.07u l=3.07u $ 10.4 fF of area and 4.2 fF of edge, 14.6 fF
Xp_cnn fo_n vss cap_cmim w=3.07u l=3.07u
Xp_cfp b1p vss cap_cmim w=3.07u l=3.07u
Xp_cfn b1n vss cap_cmim w=3.07u l=3.07u
.ends ledrix_lna
