.subckt ota1 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd vss

* input pair and tail
* tail 400 ua at the vbp density, gm/id 12.5
xmt tail vbp vdd vdd sg13_lv_pmos w=280u l=0.5u ng=40
* gm/id 14.5 at 200 ua for gbw, 27 um2 each for 0.6 mv pair offset
xm1 xn inp tail vdd sg13_lv_pmos w=108.4u l=0.25u ng=8
xm2 xp inn tail vdd sg13_lv_pmos w=108.4u l=0.25u ng=8

* folding sinks and cascodes
* 300 ua at the vbn density (280 ua at the lower drain voltage), l 2u for offset
xms1 xp vbn vss vss sg13_lv_nmos w=156u l=2u ng=30
xms2 xn vbn vss vss sg13_lv_nmos w=156u l=2u ng=30
* gm/id 18 at 75 ua, short for the folding pole since the booster supplies the gain
xmc1 outp gp xp vss sg13_lv_nmos w=26.5u l=0.25u ng=2
xmc2 outn gn xn vss sg13_lv_nmos w=26.5u l=0.25u ng=2

* top sources under common-mode control and their cascodes
* 75 ua at the vbp density, so the cmfb settles with ctl near vbp
xmp1 yp ctl vdd vdd sg13_lv_pmos w=60.8u l=0.5u ng=8
xmp2 yn ctl vdd vdd sg13_lv_pmos w=60.8u l=0.5u ng=8
* gm/id 17 at 75 ua, low vdsat for the upper swing
xmq1 outp vbpc yp vdd sg13_lv_pmos w=71.6u l=0.25u ng=8
xmq2 outn vbpc yn vdd sg13_lv_pmos w=71.6u l=0.25u ng=8

* cascode boosters
* The folding node settles where the cs device carries its load current, at the threshold
* difference of a short nmos and a long pmos (about 0.2 v at every corner), so keep these
* lengths and densities together.
xmfb1 fp vbp vdd vdd sg13_lv_pmos w=3.5u l=0.5u
xmfb2 fn vbp vdd vdd sg13_lv_pmos w=3.5u l=0.5u
xmf1 vss xp fp fp sg13_lv_pmos w=17u l=2u ng=2
xmf2 vss xn fn fn sg13_lv_pmos w=17u l=2u ng=2
xmbl1 gp vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2
xmbl2 gn vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2
xmbc1 gp vbnc bp vss sg13_lv_nmos w=4u l=0.13u
xmbc2 gn vbnc bn vss sg13_lv_nmos w=4u l=0.13u
xmb1 bp fp vss vss sg13_lv_nmos w=0.75u l=0.13u
xmb2 bn fn vss vss sg13_lv_nmos w=0.75u l=0.13u

* switched-capacitor common-mode feedback
* 48 ff each, refreshed to vcm and vbp in p1 and shared with the fixed pair in p2
xcc1 outp ctl cap_cmim w=5.6u l=5.6u
xcc2 outn ctl cap_cmim w=5.6u l=5.6u
xcs1 sp1 sc1 cap_cmim w=5.6u l=5.6u
xcs2 sp2 sc2 cap_cmim w=5.6u l=5.6u
xsa1 sp1 p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsa1b sp1 p1b vcm vdd sg13_lv_pmos w=1u l=0.13u
xsa2 sp2 p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xsa2b sp2 p1b vcm vdd sg13_lv_pmos w=1u l=0.13u
xsb1 sc1 p1b vbp vdd sg13_lv_pmos w=1u l=0.13u
xsb2 sc2 p1b vbp vdd sg13_lv_pmos w=1u l=0.13u
xsc1 sp1 p2 outp vss sg13_lv_nmos w=0.5u l=0.13u
xsc1b sp1 p2b outp vdd sg13_lv_pmos w=1u l=0.13u
xsc2 sp2 p2 outn vss sg13_lv_nmos w=0.5u l=0.13u
xsc2b sp2 p2b outn vdd sg13_lv_pmos w=1u l=0.13u
xsd1 sc1 p2b ctl vdd sg13_lv_pmos w=1u l=0.13u
xsd2 sc2 p2b ctl vdd sg13_lv_pmos w=1u l=0.13u

* wire load estimate
cw_ctl ctl vss 2f
.ends ota1
