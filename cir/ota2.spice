.subckt ota2 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd vss

* input pair and tail
* tail 120 ua at the vbp density
xmt tail vbp vdd vdd sg13_lv_pmos w=84u l=0.5u ng=12
* gm/id 17 at 60 ua
xm1 xn inp tail vdd sg13_lv_pmos w=51.8u l=0.25u ng=4
xm2 xp inn tail vdd sg13_lv_pmos w=51.8u l=0.25u ng=4

* folding sinks and cascodes
* 90 ua at the vbn density
xms1 xp vbn vss vss sg13_lv_nmos w=46.8u l=2u ng=9
xms2 xn vbn vss vss sg13_lv_nmos w=46.8u l=2u ng=9
* gm/id 18 at 30 ua, boosted
xmc1 outp gp xp vss sg13_lv_nmos w=10.6u l=0.25u
xmc2 outn gn xn vss sg13_lv_nmos w=10.6u l=0.25u

* top sources under common-mode control and their cascodes
* 30 ua at the vbp density
xmp1 yp ctl vdd vdd sg13_lv_pmos w=24.3u l=0.5u ng=3
xmp2 yn ctl vdd vdd sg13_lv_pmos w=24.3u l=0.5u ng=3
* gm/id 17 at 30 ua
xmq1 outp vbpc yp vdd sg13_lv_pmos w=28.65u l=0.25u ng=3
xmq2 outn vbpc yn vdd sg13_lv_pmos w=28.65u l=0.25u ng=3

* cascode boosters
* half the currents of ota1 at the same densities, so the folding node sits at the same level
xmfb1 fp vbp vdd vdd sg13_lv_pmos w=1.75u l=0.5u
xmfb2 fn vbp vdd vdd sg13_lv_pmos w=1.75u l=0.5u
xmf1 vss xp fp fp sg13_lv_pmos w=8.5u l=2u
xmf2 vss xn fn fn sg13_lv_pmos w=8.5u l=2u
xmbl1 gp vbp vdd vdd sg13_lv_pmos w=7u l=0.5u
xmbl2 gn vbp vdd vdd sg13_lv_pmos w=7u l=0.5u
xmbc1 gp vbnc bp vss sg13_lv_nmos w=2u l=0.13u
xmbc2 gn vbnc bn vss sg13_lv_nmos w=2u l=0.13u
xmb1 bp fp vss vss sg13_lv_nmos w=0.4u l=0.13u
xmb2 bn fn vss vss sg13_lv_nmos w=0.4u l=0.13u

* switched-capacitor common-mode feedback
* 19 ff each, refreshed to vcm and vbp in p1 and shared with the fixed pair in p2
xcc1 outp ctl cap_cmim w=3.5u l=3.5u
xcc2 outn ctl cap_cmim w=3.5u l=3.5u
xcs1 sp1 sc1 cap_cmim w=3.5u l=3.5u
xcs2 sp2 sc2 cap_cmim w=3.5u l=3.5u
* transmission gates throughout, as in ota1, for the vbp and ctl levels at ss_cold
xsa1 sp1 p1 vcm vss sg13_lv_nmos w=1u l=0.13u
xsa1b sp1 p1b vcm vdd sg13_lv_pmos w=2u l=0.13u
xsa2 sp2 p1 vcm vss sg13_lv_nmos w=1u l=0.13u
xsa2b sp2 p1b vcm vdd sg13_lv_pmos w=2u l=0.13u
xsb1 sc1 p1 vbp vss sg13_lv_nmos w=1u l=0.13u
xsb1b sc1 p1b vbp vdd sg13_lv_pmos w=2u l=0.13u
xsb2 sc2 p1 vbp vss sg13_lv_nmos w=1u l=0.13u
xsb2b sc2 p1b vbp vdd sg13_lv_pmos w=2u l=0.13u
xsc1 sp1 p2 outp vss sg13_lv_nmos w=1u l=0.13u
xsc1b sp1 p2b outp vdd sg13_lv_pmos w=2u l=0.13u
xsc2 sp2 p2 outn vss sg13_lv_nmos w=1u l=0.13u
xsc2b sp2 p2b outn vdd sg13_lv_pmos w=2u l=0.13u
xsd1 sc1 p2 ctl vss sg13_lv_nmos w=1u l=0.13u
xsd1b sc1 p2b ctl vdd sg13_lv_pmos w=2u l=0.13u
xsd2 sc2 p2 ctl vss sg13_lv_nmos w=1u l=0.13u
xsd2b sc2 p2b ctl vdd sg13_lv_pmos w=2u l=0.13u

* wire load estimate
cw_ctl ctl vss 2f
.ends ota2
