.include bsw.spice

.subckt ffsum vinp vinn v1p v1n v2p v2n vcmi tm_en qp qn rs p1 p1b p1d p1db vdd vss

* switch controls
xmexna ex p1db vss vss sg13_lv_nmos w=0.5u l=0.13u
xmexnb ex tm_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmexpa sx p1db vdd vdd sg13_lv_pmos w=2u l=0.13u
xmexpb ex tm_en sx vdd sg13_lv_pmos w=2u l=0.13u
xmexbn exb ex vss vss sg13_lv_nmos w=0.5u l=0.13u
xmexbp exb ex vdd vdd sg13_lv_pmos w=1u l=0.13u
xmshna shb rs vss vss sg13_lv_nmos w=0.5u l=0.13u
xmshnb shb tm_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmshpa so rs vdd vdd sg13_lv_pmos w=2u l=0.13u
xmshpb shb tm_en so vdd sg13_lv_pmos w=2u l=0.13u
xmshn sh shb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmshp sh shb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrsbn rsb rs vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrsbp rsb rs vdd vdd sg13_lv_pmos w=1u l=0.13u

* x path, off in test mode
xbp vinp c0p ex exb vdd vss bsw
xbn vinn c0n ex exb vdd vss bsw

* v1 and v2 paths, 12 kohm at ss_cold
xmv1pn v1p p1d c1p vss sg13_lv_nmos w=6u l=0.13u ng=2
xmv1pp v1p p1db c1p vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmv1nn v1n p1d c1n vss sg13_lv_nmos w=6u l=0.13u ng=2
xmv1np v1n p1db c1n vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmv2pn v2p p1d c2p vss sg13_lv_nmos w=6u l=0.13u ng=2
xmv2pp v2p p1db c2p vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmv2nn v2n p1d c2n vss sg13_lv_nmos w=6u l=0.13u ng=2
xmv2np v2n p1db c2n vdd sg13_lv_pmos w=12u l=0.13u ng=4

* summing capacitors, c0 is one 50 ff unit, c1 two units, c2 1.989 units
xc0p qp c0p cap_cmim w=5.72u l=5.72u
xc0n qn c0n cap_cmim w=5.72u l=5.72u
xc1pa qp c1p cap_cmim w=5.72u l=5.72u
xc1pb qp c1p cap_cmim w=5.72u l=5.72u
xc1na qn c1n cap_cmim w=5.72u l=5.72u
xc1nb qn c1n cap_cmim w=5.72u l=5.72u
xc2pa qp c2p cap_cmim w=5.72u l=5.72u
xc2pb qp c2p cap_cmim w=5.72u l=5.657u
xc2na qn c2n cap_cmim w=5.72u l=5.72u
xc2nb qn c2n cap_cmim w=5.72u l=5.657u

* reset, summing nodes to vcmi and input plates shorted across
xmrp qp rs vcmi vss sg13_lv_nmos w=1u l=0.13u
xmrn qn rs vcmi vss sg13_lv_nmos w=1u l=0.13u
xms0n c0p sh c0n vss sg13_lv_nmos w=2u l=0.13u
xms0p c0p shb c0n vdd sg13_lv_pmos w=4u l=0.13u
xms1n c1p rs c1n vss sg13_lv_nmos w=4u l=0.13u
xms1p c1p rsb c1n vdd sg13_lv_pmos w=8u l=0.13u ng=2
xms2n c2p rs c2n vss sg13_lv_nmos w=4u l=0.13u
xms2p c2p rsb c2n vdd sg13_lv_pmos w=8u l=0.13u ng=2

* wire load estimate
cw_qp qp vss 2f
cw_qn qn vss 2f
.ends ffsum
