.subckt swvcmi a b on vss
* 0.41 kohm at ss_cold, carries a whole 0.5 pf side
xm a on b vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends swvcmi

.subckt swvrefn a b on vss
* one 125 ff unit, in series with a shared bus switch
xm a on b vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends swvrefn

.subckt swvrefp a b onb vdd
* one 125 ff unit, in series with a shared bus switch, twice the nmos width for the weaker pmos
xm a onb b vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends swvrefp

.subckt swvrefnbus a b on vss
* four units' current at a quarter of the unit switch resistance
xm a on b vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends swvrefnbus

.subckt swvrefpbus a b onb vdd
xm a onb b vdd sg13_lv_pmos w=32u l=0.13u ng=16
.ends swvrefpbus

.subckt swtg a b on onb vdd vss
* sized for cs2 at 0.55 v, where both devices are near threshold at ss_cold
xn a on b vss sg13_lv_nmos w=12u l=0.13u ng=4
xp a onb b vdd sg13_lv_pmos w=24u l=0.13u ng=8
.ends swtg

.subckt swtgsmall a b on onb vdd vss
* for the 5.7 ff cg plates, 0.3 ns at ss_cold
xn a on b vss sg13_lv_nmos w=2u l=0.13u ng=1
xp a onb b vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends swtgsmall
