.subckt bsw4 in out0 out1 out2 out3 clk clkb vdd vss

* main switches, one per cs1 unit
xmain0 in gate out0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmain1 in gate out1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmain2 in gate out2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmain3 in gate out3 vss sg13_lv_nmos w=2u l=0.13u ng=1

* boost capacitor, charged to vdd while off
* 22 um (0.73 pf) holds the gate 0.92 v over the plate at ss_cold with the drawn wiring of the gate,
* top and bottom plates and cs1 plates and with the well below. 12 um gave 0.73 v there.
xcb top bot cap_cmim w=22u l=22u
xmtop vdd gate top top sg13_lv_pmos w=16u l=0.13u ng=8
* 6 um, twice xmin: at turn-off xmbot pulls the bottom plate down against xmin, which the gate still
* holds on. At 2 um the gate took up to 2.1 ns to fall at ss_cold and the switch stayed on into p2.
xmbot bot clkb vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* lift the gate onto the input
xmpass gate ctl top top sg13_lv_pmos w=4u l=0.13u ng=2
* 3 um: at 2 um the bottom plate dipped to -0.195 v
xmin bot gate in vss sg13_lv_nmos w=3u l=0.13u ng=2
xmctlup ctl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmctln ctl clk bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmctlp ctl clkb bot vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* gate discharge through a cascode into the bottom plate
xmprot gate vdd mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xmoff mid clkb bot vss sg13_lv_nmos w=2u l=0.13u ng=1

* xmtop and xmpass sit in one n-well on the top plate. Neither PSP nor Magic's deck models its
* junction to the substrate, so the kit's well diode (ddnwpsub) stands for it, sized for a 15 x 3.6 um
* well that holds both devices with a tap at each end (27 fF at 0 V, 18 fF at 1.5 V). signoff reads the
* kit's isolbox but not ddnwpsub itself, so it goes in as an isolbox with its inner p-well on the n-well,
* which shorts the isolbox's other diode and leaves ddnwpsub alone.
xwell top top vss isolbox w=15u l=3.6u

.ends bsw4
