.subckt ledrix_coil_pair a1 b1 a2 b2 l_dm=0.3n l_cm=0.2n
* coupled pair for a differential path: each winding carries one side, and the negative
* coupling adds m for the differential current and takes it away for the common mode
L1 a1 mid1 {(l_dm+l_cm)/2}
L2 a2 mid2 {(l_dm+l_cm)/2}
K12 L1 L2 {-(l_dm-l_cm)/(l_dm+l_cm)}
R1 mid1 b1 {2*3.14159265*10e9*(l_dm+l_cm)/2/10}
R2 mid2 b2 {2*3.14159265*10e9*(l_dm+l_cm)/2/10}
.ends ledrix_coil_pair
