* bias cell outputs into their consumers' input devices through 0 V ammeters; supply node vsup
* lna stage bias diodes
Vi_lna1 n_lna1 l1 0
XQl1 l1 l1 0 0 npn13G2 Nx=2
Vi_lna2 n_lna2 l2 0
XQl2 l2 l2 0 0 npn13G2 Nx=1
Vi_lo n_lo l3 0
XQl3 l3 l3 0 0 npn13G2 Nx=1

* mixer cb replica
Vi_cb n_cb cb 0
XQc1 cb cb ecb 0 npn13G2 Nx=1
XQc2 cb cb ecb 0 npn13G2 Nx=1
XQc3 cb cb ecb 0 npn13G2 Nx=1
XQc4 cb cb ecb 0 npn13G2 Nx=1
XRcb ecb 0 0 rppd w=1u l=2u

* mixer bleed replica, in its own well tied to its source as in the core
Vi_bleed bl n_bleed 0
XRbl vsup sbl 0 rppd w=1u l=7.5u
XMbl bl bl sbl sbl sg13_hv_pmos w=20u l=0.5u ng=2
