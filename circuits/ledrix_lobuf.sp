.subckt ledrix_lobuf in_p in_n out_p out_n vdd vss ib

* termination
Xtermp in_p cm vss rppd w=4e-6 l=0.5e-6
Xtermn in_n cm vss rppd w=4e-6 l=0.5e-6
Xcmdec cm vss cap_cmim w=20e-6 l=20e-6

* input common mode
Xrcm vdd cm vss rppd w=1e-6 l=9.4e-6
Xrcmc cm ccm vss rppd w=1e-6 l=8.24e-6
Xqcm ccm ib ecm vss npn13G2 Nx=4
Xrecm ecm vss vss rppd w=2.29e-6 l=0.83e-6

* pair
Xqp out_n in_p tail vss npn13G2 Nx=3
Xqn out_p in_n tail vss npn13G2 Nx=3

* loads
Xrdrop vdd top vss rppd w=8e-6 l=3.455e-6
Xctop top vdd cap_cmim w=26e-6 l=26e-6
Xrlp top midp vss rppd w=4e-6 l=0.948e-6
Xrln top midn vss rppd w=4e-6 l=0.948e-6
Xlp midp out_p ledrix_coil l=250p
Xln midn out_n ledrix_coil l=250p

* reference
Xqref ib ib eref vss npn13G2 Nx=1
Xrref eref vss vss rppd w=0.571e-6 l=0.83e-6
Xcib ib vss cap_cmim w=36e-6 l=36e-6

* tail
Xqt1 tail ib et1 vss npn13G2 Nx=7
Xrt1 et1 vss vss rppd w=4e-6 l=0.83e-6
Xqt2 tail ib et2 vss npn13G2 Nx=7
Xrt2 et2 vss vss rppd w=4e-6 l=0.83e-6
Xqt3 tail ib et3 vss npn13G2 Nx=7
Xrt3 et3 vss vss rppd w=4e-6 l=0.83e-6
Xqt4 tail ib et4 vss npn13G2 Nx=7
Xrt4 et4 vss vss rppd w=4e-6 l=0.83e-6
Xqt5 tail ib et5 vss npn13G2 Nx=7
Xrt5 et5 vss vss rppd w=4e-6 l=0.83e-6
Xqt6 tail ib et6 vss npn13G2 Nx=7
Xrt6 et6 vss vss rppd w=4e-6 l=0.83e-6
Xqt7 tail ib et7 vss npn13G2 Nx=7
Xrt7 et7 vss vss rppd w=4e-6 l=0.83e-6
Xqt8 tail ib et8 vss npn13G2 Nx=7
Xrt8 et8 vss vss rppd w=4e-6 l=0.83e-6
.ends ledrix_lobuf
