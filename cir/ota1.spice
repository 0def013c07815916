.subckt ota1 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd vss

* input pair and tail
* tail 410 ua at the vbp density, about 440 ua at its own drain voltage
xmt tail vbp vdd vdd sg13_lv_pmos w=287u l=0.5u ng=41
* gm/id 16 at 220 ua
xm1 xn inp tail vdd sg13_lv_pmos w=176u l=0.25u ng=8
xm2 xp inn tail vdd sg13_lv_pmos w=176u l=0.25u ng=8

* folding sinks and cascodes
* Each sink carries about 465 ua, more than the whole tail, so a fully steered pair never
* cuts off a cascode and both outputs slew at about 220 ua.
xms1 xp vbn vss vss sg13_lv_nmos w=254.4u l=2u ng=48
xms2 xn vbn vss vss sg13_lv_nmos w=254.4u l=2u ng=48
* gm/id 16 at 245 ua, a small gate for a fast booster
xmc1 outp gp xp vss sg13_lv_nmos w=56.4u l=0.25u ng=4
xmc2 outn gn xn vss sg13_lv_nmos w=56.4u l=0.25u ng=4

* top sources and their cascodes
* Only the smaller source of each pair is under common-mode control, so the control node
* carries a small gate against the cmfb capacitors.
xmp1 yp vbp vdd vdd sg13_lv_pmos w=97.75u l=0.5u ng=17
xmp2 yn vbp vdd vdd sg13_lv_pmos w=97.75u l=0.5u ng=17
xmr1 yp ctl vdd vdd sg13_lv_pmos w=68.5u l=0.5u ng=10
xmr2 yn ctl vdd vdd sg13_lv_pmos w=68.5u l=0.5u ng=10
* gm/id 18.5 at 245 ua, low vdsat for the upper swing
xmq1 outp vbpc yp vdd sg13_lv_pmos w=308u l=0.25u ng=22
xmq2 outn vbpc yn vdd sg13_lv_pmos w=308u l=0.25u ng=22

* cascode boosters
* The folding node settles where the cs device carries its load current, at the threshold
* difference of a short nmos and a long pmos (about 0.2 v at every corner), so keep these
* lengths and densities together.
xmfb1 fp vbp vdd vdd sg13_lv_pmos w=3.5u l=0.5u
xmfb2 fn vbp vdd vdd sg13_lv_pmos w=3.5u l=0.5u
xmf1 vss xp fp fp sg13_lv_pmos w=17u l=2u ng=2
xmf2 vss xn fn fn sg13_lv_pmos w=17u l=2u ng=2
* 40 ua, so the booster recovers from the step ahead of the main loop
xmbl1 gp vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=4
xmbl2 gn vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=4
xmbc1 gp vbnc bp vss sg13_lv_nmos w=8u l=0.13u ng=2
xmbc2 gn vbnc bn vss sg13_lv_nmos w=8u l=0.13u ng=2
* Each cs device is three 0.13 um devices in series, which keep the short-channel threshold
* the folding node depends on with 7.8 times the gate area of the single 1.5 um device used
* first. Its threshold mismatch moves the folding node and, through the pair's output
* resistance, made half of the input offset.
xmb1 bp fp bsp vss sg13_lv_nmos w=3.9u l=0.13u ng=2
xmb3 bsp fp bsp2 vss sg13_lv_nmos w=3.9u l=0.13u ng=2
xmb5 bsp2 fp vss vss sg13_lv_nmos w=3.9u l=0.13u ng=2
xmb2 bn fn bsn vss sg13_lv_nmos w=3.9u l=0.13u ng=2
xmb4 bsn fn bsn2 vss sg13_lv_nmos w=3.9u l=0.13u ng=2
xmb6 bsn2 fn vss vss sg13_lv_nmos w=3.9u l=0.13u ng=2

* switched-capacitor common-mode feedback
* The 40 ff sampling capacitors are refreshed to vcm and vbp in p2 and shared in p1, so
* they load the outputs only while the integrator holds.
xcc1 outp ctl cap_cmim w=5.6u l=5.6u
xcc2 outn ctl cap_cmim w=5.6u l=5.6u
xcs1 sp1 sc1 cap_cmim w=5.2u l=5.2u
xcs2 sp2 sc2 cap_cmim w=5.2u l=5.2u
* Every switch is a transmission gate. vbp and ctl sit near 0.53 v at ss_cold, where a lone
* pmos with its body at vdd stays off and ctl stays at vbp. At 8/16 um a refresh or a share
* takes under 1 ns at ss_cold.
xsa1 sp1 p2 vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
xsa1b sp1 p2b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsa2 sp2 p2 vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
xsa2b sp2 p2b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsb1 sc1 p2 vbp vss sg13_lv_nmos w=8u l=0.13u ng=2
xsb1b sc1 p2b vbp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsb2 sc2 p2 vbp vss sg13_lv_nmos w=8u l=0.13u ng=2
xsb2b sc2 p2b vbp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsc1 sp1 p1 outp vss sg13_lv_nmos w=8u l=0.13u ng=2
xsc1b sp1 p1b outp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsc2 sp2 p1 outn vss sg13_lv_nmos w=8u l=0.13u ng=2
xsc2b sp2 p1b outn vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsd1 sc1 p1 ctl vss sg13_lv_nmos w=8u l=0.13u ng=2
xsd1b sc1 p1b ctl vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsd2 sc2 p1 ctl vss sg13_lv_nmos w=8u l=0.13u ng=2
xsd2b sc2 p1b ctl vdd sg13_lv_pmos w=16u l=0.13u ng=4

.ends ota1
