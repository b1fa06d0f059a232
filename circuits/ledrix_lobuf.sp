.subckt ledrix_lobuf in_p in_n out_p out_n vdd vss ib

* termination
Xtermp in_p cm vss rppd w=4e-6 l=0.5e-6 $ 50 ohm, half of the 100 ohm match
Xtermn in_n cm vss rppd w=4e-6 l=0.5e-6 $ 50 ohm, half of the 100 ohm match
Xcmdec cm vss cap_cmim w=20e-6 l=20e-6 $ 0.6 pF, cm quiet at the lo

* input common mode
* cm is 0.7 vdd less a drop from ib, which keeps the pair and its tail active
* from slow_cold to fast_cold and holds the off device under 1.4 V
Xrcmt vdd cm vss rppd w=1e-6 l=7.6e-6 $ 2.0 k, top of the divider
Xrcmb cm vss vss rppd w=1e-6 l=18.2e-6 $ 4.8 k, bottom of the divider
Xrcmc cm ccm vss rppd w=1e-6 l=15.2e-6 $ 4.0 k, sink vce near 0.6 V
Xqcm ccm ib ecm vss npn13G2 Nx=2 $ 0.2 mA sink, twice the reference
Xrecm ecm vss vss rppd w=1.142e-6 l=0.83e-6 $ 250 ohm, half the reference resistor

* pair
Xqp out_n in_p tail vss npn13G2 Nx=3 $ near peak ft at the full tail
Xqn out_p in_n tail vss npn13G2 Nx=3 $ near peak ft at the full tail

* loads
Xrdrop vdd top vss rppd w=8e-6 l=3.24e-6 $ 114 ohm, output level 0.85 V below vdd with the larger loads
Xctop top vdd cap_cmim w=26e-6 l=26e-6 $ 1 pF, shunts the 2f common-mode current
Xrlp top midp vss rppd w=4e-6 l=1.179e-6 $ 94 ohm, lo amplitude near 0.28 V, shorter quad transition
Xrln top midn vss rppd w=4e-6 l=1.179e-6 $ 94 ohm, side n
Xlp midp out_p ledrix_coil l=100p $ shunt peaking, flat amplitude to 18 GHz
Xln midn out_n ledrix_coil l=100p $ shunt peaking, flat amplitude to 18 GHz

* reference
Xqref ib ib eref vss npn13G2 Nx=1 $ 100 uA at the tail density
Xrref eref vss vss rppd w=0.571e-6 l=0.83e-6 $ 500 ohm, seven tail resistors
* the tail node moves at 2f and its devices' base-collector capacitance drags ib along,
* so ib is held by a capacitor to keep the tail current flat
Xcib ib vss cap_cmim w=36e-6 l=36e-6 $ 2 pF, holds the mirror at 2f

* tail
Xqt1 tail ib et1 vss npn13G2 Nx=7 $ 56 Nx in all, reference density
Xrt1 et1 vss vss rppd w=4e-6 l=0.83e-6 $ 71 ohm, 50 mV like the reference
Xqt2 tail ib et2 vss npn13G2 Nx=7 $ 56 Nx in all, reference density
Xrt2 et2 vss vss rppd w=4e-6 l=0.83e-6 $ 71 ohm, 50 mV like the reference
Xqt3 tail ib et3 vss npn13G2 Nx=7 $ 56 Nx in all, reference density
Xrt3 et3 vss vss rppd w=4e-6 l=0.83e-6 $ 71 ohm, 50 mV like the reference
Xqt4 tail ib et4 vss npn13G2 Nx=7 $ 56 Nx in all, reference density
Xrt4 et4 vss vss rppd w=4e-6 l=0.83e-6 $ 71 ohm, 50 mV like the reference
Xqt5 tail ib et5 vss npn13G2 Nx=7 $ 56 Nx in all, reference density
Xrt5 et5 vss vss rppd w=4e-6 l=0.83e-6 $ 71 ohm, 50 mV like the reference
Xqt6 tail ib et6 vss npn13G2 Nx=7 $ 56 Nx in all, reference density
Xrt6 et6 vss vss rppd w=4e-6 l=0.83e-6 $ 71 ohm, 50 mV like the reference
Xqt7 tail ib et7 vss npn13G2 Nx=7 $ 56 Nx in all, reference density
Xrt7 et7 vss vss rppd w=4e-6 l=0.83e-6 $ 71 ohm, 50 mV like the reference
Xqt8 tail ib et8 vss npn13G2 Nx=7 $ 56 Nx in all, reference density
Xrt8 et8 vss vss rppd w=4e-6 l=0.83e-6 $ 71 ohm, 50 mV like the reference
* estimated wire loads at 0.1 fF/um of route (datasheet floorplan), dropped once the buffer is drawn
Xw_inp in_p vss cap_cmim w=1.6u l=1.6u $ 40 um from the pad feed to termination and base, 4 fF
Xw_inn in_n vss cap_cmim w=1.6u l=1.6u
Xw_tail tail vss cap_cmim w=1.14u l=1.14u $ 20 um to the tail devices, 2 fF
Xw_outp out_p vss cap_cmim w=1.6u l=1.6u $ 40 um, collector to the peaking coil, 4 fF
Xw_outn out_n vss cap_cmim w=1.6u l=1.6u
Xw_midp midp vss cap_cmim w=1.14u l=1.14u $ 20 um, coil to load, 2 fF
Xw_midn midn vss cap_cmim w=1.14u l=1.14u
.ends ledrix_lobuf
