ledrix_mixer_core alone: conversion transimpedance at 10 GHz
.include circuits/ledrix_mixer_core.sp
.include circuits/ledrix_coil.sp
.options method=gear reltol=1e-4

.param f_rf=10g f_lo=9.9g
* 0.42 mA is the lna's short-circuit output current at -30 dBm, differential
.param irf_diff=0.42m
* lo buffer output level and amplitude a side, as lobuf_block gives them at 10 GHz
.param lo_level={vdd-0.85} lo_side=0.28

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2

* bias currents as the bias cell gives them, ptat
Bcb 0 vb_cb i={350u*(temper+273.15)/300.15}
Bbleed vb_bleed 0 i={75u*(temper+273.15)/300.15}

* lna stage 2 output as a norton source
* The collector shows 8.7 kohm in parallel with 16 fF at 10 GHz in differential
* mode (ledrix_lna alone at tt, coils lifted), and its coil returns to a node
* near vdd - 0.63 V that 64 pF holds at rf ground.
Vmid mid 0 {vdd-0.63}
Xlc_p mid lna_p ledrix_coil l=5n
Xlc_n mid lna_n ledrix_coil l=5n
Rcol_p lna_p mid 8.7k
Rcol_n lna_n mid 8.7k
Ccol_p lna_p mid 16f
Ccol_n lna_n mid 16f
Irf_p isrc_p 0 dc 1.9m sin(1.9m {irf_diff/2} {f_rf} 0 0 0)
Irf_n isrc_n 0 dc 1.9m sin(1.9m {irf_diff/2} {f_rf} 0 0 180)
Vrf_p lna_p isrc_p 0
Vrf_n lna_n isrc_n 0

* coupling into the cb emitters, and the emitter coils with their resistors
Xcc_p lna_p e_p cap_cmim w=36.5u l=36.5u
Xcc_n lna_n e_n cap_cmim w=36.5u l=36.5u
Xle_p e_p le_p ledrix_coil l=2n
Xle_n e_n le_n ledrix_coil l=2n
Xrle_p le_p 0 0 rppd w=10u l=0.88u
Xcle_p le_p 0 cap_cmim w=58u l=58u m=2
Xrle_n le_n 0 0 rppd w=10u l=0.88u
Xcle_n le_n 0 cap_cmim w=58u l=58u m=2

* lo buffer output: level, 94 ohm rppd load and 100 pH peaking coil a side
Vlo_p lot_p 0 dc {lo_level} sin({lo_level} {lo_side} {f_lo} 0 0 0)
Vlo_n lot_n 0 dc {lo_level} sin({lo_level} {lo_side} {f_lo} 0 0 180)
Xrlo_p lot_p lom_p 0 rppd w=4u l=1.179u
Xrlo_n lot_n lom_n 0 rppd w=4u l=1.179u
Xllo_p lom_p lo_p ledrix_coil l=100p
Xllo_n lom_n lo_n ledrix_coil l=100p

Xcore e_p e_n lo_p lo_n if_p if_n vb_cb vb_bleed vdd 0 ledrix_mixer_core

* baseband input and if pads
Rbb if_p if_n 1k
Cbb if_p if_n 0.5p
Xpad_p if_p 0 cap_cmim w=5.1u l=5.1u
Xpad_n if_n 0 cap_cmim w=5.1u l=5.1u

.save v(if_p) v(if_n) i(Vrf_p) i(Vrf_n) v(lo_p) v(lo_n)

.control
set wr_singlescale
set wr_vecnames
tran 2p 25n 0 2p
let vif = v(if_p) - v(if_n)
let irf = i(Vrf_p) - i(Vrf_n)
let vlo = v(lo_p) - v(lo_n)
wrdata core_record vif irf vlo
.endc
.end
