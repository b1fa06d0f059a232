.subckt ledrix_bias vdd vss ib_lna1 ib_lna2 ib_lo ib_cb ib_bleed

* ptat pair, 2 against 16 units
* each unit is a separate instance, so each draws its own area mismatch
XQ1a vb vb vss vss npn13G2 Nx=1
XQ1b vb vb vss vss npn13G2 Nx=1
XQ2a q2c vb q2e vss npn13G2 Nx=1
XQ2b q2c vb q2e vss npn13G2 Nx=1
XQ2c q2c vb q2e vss npn13G2 Nx=1
XQ2d q2c vb q2e vss npn13G2 Nx=1
XQ2e q2c vb q2e vss npn13G2 Nx=1
XQ2f q2c vb q2e vss npn13G2 Nx=1
XQ2g q2c vb q2e vss npn13G2 Nx=1
XQ2h q2c vb q2e vss npn13G2 Nx=1
XQ2i q2c vb q2e vss npn13G2 Nx=1
XQ2j q2c vb q2e vss npn13G2 Nx=1
XQ2k q2c vb q2e vss npn13G2 Nx=1
XQ2l q2c vb q2e vss npn13G2 Nx=1
XQ2m q2c vb q2e vss npn13G2 Nx=1
XQ2n q2c vb q2e vss npn13G2 Nx=1
XQ2o q2c vb q2e vss npn13G2 Nx=1
XQ2p q2c vb q2e vss npn13G2 Nx=1
XRptat q2e vss vss rppd w=2u l=4.08u $ 100 uA from dvbe at 27 c

* core mirror
XMP1 d1 pb vdd vdd sg13_hv_pmos w=160u l=2u ng=16 $ low vsg, long for output resistance
XMP1c nc pc d1 vdd sg13_hv_pmos w=80u l=1u ng=8 $ short, less drain capacitance
XMN1 nc nc vb vss sg13_hv_nmos w=160u l=0.5u ng=16 $ 4x xmn2 w/l, q2 collector below vb
XMP2 d2 pb vdd vdd sg13_hv_pmos w=160u l=2u ng=16 $ matches xmp1
XMP2c pb pc d2 vdd sg13_hv_pmos w=80u l=1u ng=8 $ matches xmp1c
XRcas pb pc vss rppd w=1u l=15u $ 0.4 v, drain room for the mirror
XMN2 pc nc q2c vss sg13_hv_nmos w=160u l=2u ng=16 $ long, holds q2 vce against vdd

* output gate lines
* the core current moves with vdd by a few percent per volt from 1 to 30 MHz, so the
* output mirrors take their gates through a low-pass held to vdd
XRpbf pb pbf vss rppd w=0.5u l=100u $ 51 k, carries no dc current
XCpbf1 pbf vdd cap_cmim w=58u l=58u $ 10 pF in two, 0.3 mhz corner; one mim may not exceed 5625 um2
XCpbf2 pbf vdd cap_cmim w=58u l=58u
XRpcf pc pcf vss rppd w=0.5u l=100u $ cascode gates, same corner
XCpcf1 pcf vdd cap_cmim w=58u l=58u
XCpcf2 pcf vdd cap_cmim w=58u l=58u

* pmos outputs
XMP3 d3 pbf vdd vdd sg13_hv_pmos w=160u l=2u ng=16 $ 1:1
XMP3c ib_lna1 pcf d3 vdd sg13_hv_pmos w=80u l=1u ng=8 $ 1:1
XMP4 d4 pbf vdd vdd sg13_hv_pmos w=160u l=2u ng=16 $ 1:1
XMP4c ib_lna2 pcf d4 vdd sg13_hv_pmos w=80u l=1u ng=8 $ 1:1
XMP5 d5 pbf vdd vdd sg13_hv_pmos w=160u l=2u ng=16 $ 1:1
XMP5c ib_lo pcf d5 vdd sg13_hv_pmos w=80u l=1u ng=8 $ 1:1
XMP6 d6 pbf vdd vdd sg13_hv_pmos w=560u l=2u ng=32 $ 3.5:1, the cb replica covers the emitter resistors' drop
XMP6c ib_cb pcf d6 vdd sg13_hv_pmos w=280u l=1u ng=16 $ 3.5:1

* bleed sink
* the bleed gate line sits near 0.45 v at slow_hot, 0.37 v in the worst sample, where a cascoded
* nmos sink is in triode, so the sink is an npn mirror, within 1 % of its current down to
* 0.13 v of collector-emitter at 85 c
XMP7 d7 pbf vdd vdd sg13_hv_pmos w=120u l=2u ng=16 $ 0.75:1, bleed 1.5 mA so the quad keeps 2.4 mA
XMP7c sb pcf d7 vdd sg13_hv_pmos w=60u l=1u ng=8 $ 0.75:1
XQs1a sb sb es1 vss npn13G2 Nx=1 $ four units a side average the area draws
XQs1b sb sb es1 vss npn13G2 Nx=1
XQs1c sb sb es1 vss npn13G2 Nx=1
XQs1d sb sb es1 vss npn13G2 Nx=1
XRs1 es1 vss vss rppd w=2u l=2.8u $ 400 ohm, 40 mv of degeneration
XQs2a ib_bleed sb es2 vss npn13G2 Nx=1
XQs2b ib_bleed sb es2 vss npn13G2 Nx=1
XQs2c ib_bleed sb es2 vss npn13G2 Nx=1
XQs2d ib_bleed sb es2 vss npn13G2 Nx=1
XRs2 es2 vss vss rppd w=2u l=2.78u $ shorter than xrs1, makes up the base currents and the lower vce

* start-up
* with vb low, st rises and xms3 and xms4 pull the filtered gate lines down, and the
* mirror gates follow through the filter resistors. once the core runs, xms2 holds st
* at vss and only the pull-up current remains
XMS1 st vss vdd vdd sg13_hv_pmos w=0.5u l=40u $ weak pull-up, under 1 ua
XMS2 st vb vss vss sg13_hv_nmos w=10u l=1u $ wins over xms1 once vb is up
XMS3 pbf st vss vss sg13_hv_nmos w=1u l=2u $ kick, about 100 ua at full vdd
XMS4 pcf st vss vss sg13_hv_nmos w=1u l=2u $ same kick on the cascode gates
.ends ledrix_bias
