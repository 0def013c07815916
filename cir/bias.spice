.subckt bias ibias vbp vbpc vbn vbnc vdd vss

* sink gate
* density of the otas' folding sinks
* vbn and ibias must be separate pins, so they are joined by a resistor that carries no dc
* current. It is kept near 300 ohm because with the sinks' gate load a larger one made the
* sink currents, and the output common mode, settle over many cycles after power-up.
xn0 ibias ibias vss vss sg13_lv_nmos w=5.2u l=2u
xr0 ibias vbn vss rppd w=0.5u l=0.5u

* tail and top source gate
xn1 vbp ibias vss vss sg13_lv_nmos w=5.2u l=2u
* density of the otas' tails and top sources
xp1 vbp vbp vdd vdd sg13_lv_pmos w=7u l=0.5u

* pmos cascode gate
* vbpc sits one cascode vsg plus about 0.25 v under vdd, which raises the top sources' output
* resistance and still leaves the upper swing
xn2 vbpc ibias vss vss sg13_lv_nmos w=5.2u l=2u
xp2 vbpc vbpc vdd vdd sg13_lv_pmos w=2.2u l=1u

* booster cascode gate
* about 0.25 v above the booster cs drain saturation, at 5 ua
xp3 vbnc vbp vdd vdd sg13_lv_pmos w=3.5u l=0.5u
xn3 vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=2.8u
.ends bias
