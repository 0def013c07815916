.subckt clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db lat rs vdd vss

* clock input
xmckn ckb clk vss vss sg13_lv_nmos w=1u l=0.13u
xmckp ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xmcbn ck ckb vss vss sg13_lv_nmos w=1u l=0.13u
xmcbp ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u

* phase 1, enabled once p2d has fallen
xmg1na g1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmg1nb g1 f2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmg1pa s1 ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmg1pb g1 f2 s1 vdd sg13_lv_pmos w=3u l=0.13u
xma1n a1 g1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xma1p a1 g1 vdd vdd sg13_lv_pmos w=3u l=0.13u
* outputs drive 150 to 200 ff
xmp1n p1 a1 vss vss sg13_lv_nmos w=4u l=0.13u
xmp1p p1 a1 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmp1bn p1b p1 vss vss sg13_lv_nmos w=4u l=0.13u
xmp1bp p1b p1 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmp1dn p1d p1b vss vss sg13_lv_nmos w=4u l=0.13u
xmp1dp p1d p1b vdd vdd sg13_lv_pmos w=8u l=0.13u
xmp1dbn p1db p1d vss vss sg13_lv_nmos w=4u l=0.13u
xmp1dbp p1db p1d vdd vdd sg13_lv_pmos w=8u l=0.13u

* non-overlap delay after p1d
xme1n e1 p1d vss vss sg13_lv_nmos w=0.3u l=0.25u
xme1p e1 p1d vdd vdd sg13_lv_pmos w=0.6u l=0.25u
xmf1n f1 e1 vss vss sg13_lv_nmos w=0.3u l=0.25u
xmf1p f1 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.25u

* phase 2, enabled once p1d has fallen
xmg2na g2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u
xmg2nb g2 f1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmg2pa s2 ck vdd vdd sg13_lv_pmos w=3u l=0.13u
xmg2pb g2 f1 s2 vdd sg13_lv_pmos w=3u l=0.13u
xma2n a2 g2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xma2p a2 g2 vdd vdd sg13_lv_pmos w=3u l=0.13u
* outputs drive 150 to 200 ff
xmp2n p2 a2 vss vss sg13_lv_nmos w=4u l=0.13u
xmp2p p2 a2 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmp2bn p2b p2 vss vss sg13_lv_nmos w=4u l=0.13u
xmp2bp p2b p2 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmp2dn p2d p2b vss vss sg13_lv_nmos w=4u l=0.13u
xmp2dp p2d p2b vdd vdd sg13_lv_pmos w=8u l=0.13u
xmp2dbn p2db p2d vss vss sg13_lv_nmos w=4u l=0.13u
xmp2dbp p2db p2d vdd vdd sg13_lv_pmos w=8u l=0.13u

xme2n e2 p2d vss vss sg13_lv_nmos w=0.3u l=0.25u
xme2p e2 p2d vdd vdd sg13_lv_pmos w=0.6u l=0.25u
xmf2n f2 e2 vss vss sg13_lv_nmos w=0.3u l=0.25u
xmf2p f2 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.25u

* latch enable, low from the rise of g1 until p1 has fallen
* a single nor drives lat so that it falls before p1 rises
xmlna lat g1 vss vss sg13_lv_nmos w=2.5u l=0.13u
xmlnb lat p1 vss vss sg13_lv_nmos w=1u l=0.13u
xmlpa sl g1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmlpb lat p1 sl vdd sg13_lv_pmos w=4u l=0.13u

* summer reset, p2 and a copy of p2 delayed by four long-channel inverters
* rs rises 2.4 ns after lat at ff_cold and 5.3 ns after it at ss_hot
xmd1n d1 p2b vss vss sg13_lv_nmos w=0.3u l=1.2u
xmd1p d1 p2b vdd vdd sg13_lv_pmos w=0.6u l=1.2u
xmd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=1.2u
xmd2p d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=1.2u
xmd3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=1.2u
xmd3p d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=1.2u
xmd4n d4 d3 vss vss sg13_lv_nmos w=0.3u l=1.2u
xmd4p d4 d3 vdd vdd sg13_lv_pmos w=0.6u l=1.2u
xmdn dl d4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdp dl d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrna rn p2 sr vss sg13_lv_nmos w=1u l=0.13u
xmrnb sr dl vss vss sg13_lv_nmos w=1u l=0.13u
xmrpa rn p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrpb rn dl vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrsn rs rn vss vss sg13_lv_nmos w=1u l=0.13u
* rs rises through 20 kohm, over about 1.3 ns, so that no single time step turns on every summer reset switch,
* and falls through the nmos alone. A weak pmos in place of the resistor stopped a run on the supply ramp.
xmrsp ru rn vdd vdd sg13_lv_pmos w=2u l=0.13u
xrr ru rs vss rppd w=0.5u l=40u

* wire load estimate
cw_g1 g1 vss 2f
cw_g2 g2 vss 2f
.ends clkgen
