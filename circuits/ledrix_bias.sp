.subckt ledrix_bias vdd vss ib_lna1 ib_lna2 ib_lo ib_cb ib_bleed

* ptat pair, 1 against 8
XQ1 vb vb vss vss npn13G2 Nx=1
XQ2a q2c vb q2e vss npn13G2 Nx=1
XQ2b q2c vb q2e vss npn13G2 Nx=1
XQ2c q2c vb q2e vss npn13G2 Nx=1
XQ2d q2c vb q2e vss npn13G2 Nx=1
XQ2e q2c vb q2e vss npn13G2 Nx=1
XQ2f q2c vb q2e vss npn13G2 Nx=1
XQ2g q2c vb q2e vss npn13G2 Nx=1
XQ2h q2c vb q2e vss npn13G2 Nx=1
XRptat q2e vss vss rppd w=2u l=4.2u

* core mirror
XMP1 d1 pb vdd vdd sg13_hv_pmos w=160u l=2u ng=16
XMP1c nc pc d1 vdd sg13_hv_pmos w=80u l=1u ng=8
XMN1 nc nc vb vss sg13_hv_nmos w=160u l=0.5u ng=16
XMP2 d2 pb vdd vdd sg13_hv_pmos w=160u l=2u ng=16
XMP2c pb pc d2 vdd sg13_hv_pmos w=80u l=1u ng=8
XRcas pb pc vss rppd w=1u l=15u
XMN2 pc nc q2c vss sg13_hv_nmos w=160u l=2u ng=16

* pmos outputs
XMP3 d3 pb vdd vdd sg13_hv_pmos w=160u l=2u ng=16
XMP3c ib_lna1 pc d3 vdd sg13_hv_pmos w=80u l=1u ng=8
XMP4 d4 pb vdd vdd sg13_hv_pmos w=160u l=2u ng=16
XMP4c ib_lna2 pc d4 vdd sg13_hv_pmos w=80u l=1u ng=8
XMP5 d5 pb vdd vdd sg13_hv_pmos w=160u l=2u ng=16
XMP5c ib_lo pc d5 vdd sg13_hv_pmos w=80u l=1u ng=8
XMP6 d6 pb vdd vdd sg13_hv_pmos w=320u l=2u ng=32
XMP6c ib_cb pc d6 vdd sg13_hv_pmos w=160u l=1u ng=16

* bleed sink
XMP7 d7 pb vdd vdd sg13_hv_pmos w=160u l=2u ng=16
XMP7c ngc pc d7 vdd sg13_hv_pmos w=80u l=1u ng=8
XRncas ngc ng vss rppd w=1u l=13u
XMN7c ng ngc s7 vss sg13_hv_nmos w=80u l=1u ng=8
XMN7 s7 ng vss vss sg13_hv_nmos w=160u l=4u ng=16
XMN8c ib_bleed ngc s8 vss sg13_hv_nmos w=80u l=1u ng=8
XMN8 s8 ng vss vss sg13_hv_nmos w=160u l=4u ng=16

* start-up
XMS1 st vss vdd vdd sg13_hv_pmos w=0.5u l=40u
XMS2 st vb vss vss sg13_hv_nmos w=10u l=1u
XMS3 pb st vss vss sg13_hv_nmos w=1u l=2u
.ends ledrix_bias
