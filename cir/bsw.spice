.subckt bsw in out clk clkb vdd vss

* main switch
xmain in gate out vss sg13_lv_nmos w=2u l=0.13u ng=1

* boost capacitor, charged to vdd while off
* 9 um brings the boost back to 0.89 v at ss_cold with the well below, where 7 um gave about 0.8 v.
* no wiring is added beyond the bottom-plate estimate, since the summer is not drawn
xcb top bot cap_cmim w=9u l=9u
xmtop vdd gate top top sg13_lv_pmos w=4u l=0.13u ng=2
xmbot bot clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* lift the gate onto the input
xmpass gate ctl top top sg13_lv_pmos w=2u l=0.13u ng=1
xmin bot gate in vss sg13_lv_nmos w=1u l=0.13u ng=1
xmctlup ctl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* ctl follows the bottom plate through a transmission gate to keep the pass device within vdd
xmctln ctl clk bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmctlp ctl clkb bot vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* gate discharge into the bottom plate, which holds top - gate within vdd while the switch opens.
* the cascode keeps the clocked device within vdd.
xmprot gate vdd mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xmoff mid clkb bot vss sg13_lv_nmos w=1u l=0.13u ng=1

* bottom plate estimate, 5% of the cmim
cb_bot bot vss 6.1f

* one n-well under xmtop and xmpass on the top plate, with the kit's well diode for its junction,
* which PSP leaves out. 11.5 x 3.6 um holds both devices with a tap at each end. The isolbox's inner
* p-well sits on the n-well, as in bsw4.
xwell top top vss isolbox w=11.5u l=3.6u

.ends bsw
