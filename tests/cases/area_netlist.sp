.subckt chip in out vdd vss
Xpads in out vss ledrix_pads
Xamp in out vdd vss amp
Xamp2 in out vdd vss amp m=2
Xdec vdd vss cap_cmim w=20u l=25u $ 500 um2
Xl in vss ledrix_coil l=2n
Xroute in out vss ledrix_wires
.ends chip

.subckt amp in out vdd vss
Xq out in e vss npn13G2 Nx=3
Xre e vss vss rppd w=2u
+ l=5u
Xm out in vdd vdd sg13_hv_pmos w=8e-6 l=0.5u ng=2
Xc in out cap_cmim w=10u l=10u m=2
Xlp vdd out ledrix_coil
Xw_in in vss cap_cmim w=30u l=30u
.ends amp

.subckt ledrix_coil a b l=0.5n
L1 a mid {l}
R1 mid b {2*3.14159265*10e9*l/10}
.ends ledrix_coil

.subckt ledrix_pads in out vss
Xc_in in vss cap_cmim w=40u l=40u
Xc_out out vss cap_cmim w=40u l=40u
.ends ledrix_pads

.subckt ledrix_wires in out vss
Xc_in in vss cap_cmim w=100u l=100u
.ends ledrix_wires
