.include sw.spice

.subckt dac3 ap0 ap1 ap2 ap3 an0 an1 an2 an3 vrefp vrefn yp yn tm_en tp0 tp1 tp2 tp3 p1d p1db p2d vdd vss

* the unit switches follow the level alone and only the bus switches carry the enable.
* units on one bus are shorted together while they sample, which is harmless because they all sit at the same input.

xiyn ynb yn vss vss sg13_lv_nmos w=1u l=0.13u
xiyp ynb yn vdd vdd sg13_lv_pmos w=2u l=0.13u

* enable in p2d, and in p1d in test mode
xen1 enb p2d vss vss sg13_lv_nmos w=2u l=0.13u
xen2 enb p1d en3 vss sg13_lv_nmos w=4u l=0.13u
xen3 en3 tm_en vss vss sg13_lv_nmos w=4u l=0.13u
xen4 enb p2d en5 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xen5 en5 p1d vdd vdd sg13_lv_pmos w=4u l=0.13u
xen6 en5 tm_en vdd vdd sg13_lv_pmos w=4u l=0.13u
xen7 en enb vss vss sg13_lv_nmos w=2u l=0.13u
xen8 en enb vdd vdd sg13_lv_pmos w=4u l=0.13u

* reference buses
xbpp bpp vrefp enb vdd swvrefpbus
xbpn bpn vrefn en vss swvrefnbus
xbnp bnp vrefp enb vdd swvrefpbus
xbnn bnn vrefn en vss swvrefnbus

* unit 0
xmux0a tp0 p1d lv0 vss sg13_lv_nmos w=0.5u l=0.13u
xmux0b tp0 p1db lv0 vdd sg13_lv_pmos w=1u l=0.13u
xmux0c ynb p1db lv0 vss sg13_lv_nmos w=0.5u l=0.13u
xmux0d ynb p1d lv0 vdd sg13_lv_pmos w=1u l=0.13u
xinv0n lvb0 lv0 vss vss sg13_lv_nmos w=1u l=0.13u
xinv0p lvb0 lv0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xsp0p ap0 bpp lvb0 vdd swvrefp
xsp0n ap0 bpn lvb0 vss swvrefn
xsn0p an0 bnp lv0 vdd swvrefp
xsn0n an0 bnn lv0 vss swvrefn

* unit 1
xmux1a tp1 p1d lv1 vss sg13_lv_nmos w=0.5u l=0.13u
xmux1b tp1 p1db lv1 vdd sg13_lv_pmos w=1u l=0.13u
xmux1c ynb p1db lv1 vss sg13_lv_nmos w=0.5u l=0.13u
xmux1d ynb p1d lv1 vdd sg13_lv_pmos w=1u l=0.13u
xinv1n lvb1 lv1 vss vss sg13_lv_nmos w=1u l=0.13u
xinv1p lvb1 lv1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xsp1p ap1 bpp lvb1 vdd swvrefp
xsp1n ap1 bpn lvb1 vss swvrefn
xsn1p an1 bnp lv1 vdd swvrefp
xsn1n an1 bnn lv1 vss swvrefn

* unit 2
xmux2a tp2 p1d lv2 vss sg13_lv_nmos w=0.5u l=0.13u
xmux2b tp2 p1db lv2 vdd sg13_lv_pmos w=1u l=0.13u
xmux2c yp p1db lv2 vss sg13_lv_nmos w=0.5u l=0.13u
xmux2d yp p1d lv2 vdd sg13_lv_pmos w=1u l=0.13u
xinv2n lvb2 lv2 vss vss sg13_lv_nmos w=1u l=0.13u
xinv2p lvb2 lv2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xsp2p ap2 bpp lvb2 vdd swvrefp
xsp2n ap2 bpn lvb2 vss swvrefn
xsn2p an2 bnp lv2 vdd swvrefp
xsn2n an2 bnn lv2 vss swvrefn

* unit 3
xmux3a tp3 p1d lv3 vss sg13_lv_nmos w=0.5u l=0.13u
xmux3b tp3 p1db lv3 vdd sg13_lv_pmos w=1u l=0.13u
xmux3c yp p1db lv3 vss sg13_lv_nmos w=0.5u l=0.13u
xmux3d yp p1d lv3 vdd sg13_lv_pmos w=1u l=0.13u
xinv3n lvb3 lv3 vss vss sg13_lv_nmos w=1u l=0.13u
xinv3p lvb3 lv3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xsp3p ap3 bpp lvb3 vdd swvrefp
xsp3n ap3 bpn lvb3 vss swvrefn
xsn3p an3 bnp lv3 vdd swvrefp
xsn3n an3 bnn lv3 vss swvrefn

.ends dac3
