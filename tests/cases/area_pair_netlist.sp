.subckt chip in_p in_n out_p out_n vss
Xlin in_p out_p in_n out_n ledrix_coil_pair l_dm=2.5n l_cm=0.5n
Xlin2 in_p out_p in_n out_n ledrix_coil_pair
Xdec out_p vss cap_cmim w=20u l=25u $ 500 um2
Xp_dec out_p vss cap_cmim w=30u l=30u
.ends chip

.subckt ledrix_coil_pair a1 b1 a2 b2 l_dm=0.3n l_cm=0.2n
L1 a1 mid1 {(l_dm+l_cm)/2}
L2 a2 mid2 {(l_dm+l_cm)/2}
K12 L1 L2 {-(l_dm-l_cm)/(l_dm+l_cm)}
R1 mid1 b1 1
R2 mid2 b2 1
.ends ledrix_coil_pair
