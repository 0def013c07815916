.subckt ota1 inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd vss

* input pair and tail
* tail 410 ua at the vbp density, about 440 ua at its own drain voltage
xmt tail vbp vdd vdd sg13_lv_pmos w=287u l=0.5u ng=41
* gm/id 16 at 220 ua. 1.5 times the area of the first pair, for the offset row.
xm1 xn inp tail vdd sg13_lv_pmos w=264u l=0.25u ng=12
xm2 xp inn tail vdd sg13_lv_pmos w=264u l=0.25u ng=12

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

* replica of one half at 1/16 for the cmfb refresh level, about 29 ua
* Its output is tied to the control gate, so cref settles at the control voltage where the
* half balances. Refreshing the sc side to cref leaves no offset for the wiring on sc1 and sc2
* to multiply. The input device stands on vbn, 0.04 to 0.12 v above the pair's input common mode,
* so the tail sees about its own drain voltage.
xrt rtail vbp vdd vdd sg13_lv_pmos w=8.97u l=0.5u
xri rx vbn rtail vdd sg13_lv_pmos w=16.5u l=0.25u
xrs rx vbn vss vss sg13_lv_nmos w=15.9u l=2u ng=3
* One cascode on each booster output, so both boosters carry the same load. The sink sits near
* the edge of saturation, so the replica's folding node must match the main one: at 1.76 um the
* cascodes held it 38 mv low and cref came out 8.8 mv high at ss_hot. At 2.2 um cref lies within
* 5 mv of the balance point at the four corners.
xrc1 cref gp rx vss sg13_lv_nmos w=2.2u l=0.25u
xrc2 cref gn rx vss sg13_lv_nmos w=2.2u l=0.25u
xrp ry vbp vdd vdd sg13_lv_pmos w=6.11u l=0.5u
xrr ry cref vdd vdd sg13_lv_pmos w=4.28u l=0.5u
xrq cref vbpc ry vdd sg13_lv_pmos w=19.25u l=0.25u

* switched-capacitor common-mode feedback
* The sampling capacitors are refreshed to vcm and cref in p2 and shared in p1, so they load
* the outputs only while the integrator holds. At 160 ff they stand well above the wiring on
* their plates, whose charge would otherwise move the common mode.
* In p2 ctl holds its charge against about 1 pf of gates, so any charge a switch leaves on
* ctl as p1 ends moves the output common mode by that charge over both cc. cc is 94 ff
* for that reason, which costs about 0.15 ns of settling at ss_hot against 47 ff.
xcc1 outp ctl cap_cmim w=7.9u l=7.9u
xcc2 outn ctl cap_cmim w=7.9u l=7.9u
xcs1 sp1 sc1 cap_cmim w=10.4u l=10.4u
xcs2 sp2 sc2 cap_cmim w=10.4u l=10.4u
* Every switch is a transmission gate, because cref and ctl sit near 0.5 v at ss_cold, where a
* lone pmos with its body at vdd stays off. The output side and the refresh to cref are 8 um
* wide. The gates on ctl are 4/2 um. 8/16 um put about 5 mv on ctl as p1 ended and the common
* mode drifted 14 mv through p2. 1/1 um shared too slowly at ss_cold, where the common mode then
* wandered by 40 mv during the integrator's steps, and 2/2 um by 32 mv as drawn. The wider nmos
* carries the share at ss_cold, where ctl sits low.
xsa1 sp1 p2 vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
xsa1b sp1 p2b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsa2 sp2 p2 vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
xsa2b sp2 p2b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsb1 sc1 p2 cref vss sg13_lv_nmos w=8u l=0.13u ng=2
xsb1b sc1 p2b cref vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsb2 sc2 p2 cref vss sg13_lv_nmos w=8u l=0.13u ng=2
xsb2b sc2 p2b cref vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsc1 sp1 p1 outp vss sg13_lv_nmos w=8u l=0.13u ng=2
xsc1b sp1 p1b outp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsc2 sp2 p1 outn vss sg13_lv_nmos w=8u l=0.13u ng=2
xsc2b sp2 p1b outn vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsd1 sc1 p1 ctl vss sg13_lv_nmos w=4u l=0.13u
xsd1b sc1 p1b ctl vdd sg13_lv_pmos w=2u l=0.13u
xsd2 sc2 p1 ctl vss sg13_lv_nmos w=4u l=0.13u
xsd2b sc2 p1b ctl vdd sg13_lv_pmos w=2u l=0.13u

.ends ota1
