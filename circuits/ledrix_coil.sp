.subckt ledrix_coil a b l=2n
* series r is the 10 GHz loss, kept at dc because the headroom and ripple budgets count it
L1 a mid {l}
R1 mid b {2*3.14159265*10e9*l/10}
.ends ledrix_coil
