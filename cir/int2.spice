.include sw.spice

.subckt int2 v1p v1n vcmi gp gn v2p v2n rst p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* cs2 and ci2 are equal cmims for b2 = 1
xcsp sp ap cap_cmim w=8.11u l=8.11u
xcsn sn an cap_cmim w=8.11u l=8.11u
xcip gp v2p cap_cmim w=8.11u l=8.11u
xcin gn v2n cap_cmim w=8.11u l=8.11u

* sample v1 in p2
xap v1p ap p2d p2db vdd vss swtg
xan v1n an p2d p2db vdd vss swtg
xs2p sp vcmi p2 vss swvcmi
xs2n sn vcmi p2 vss swvcmi

* integrate in p1
xas ap an p1d p1db vdd vss swtg
xs1p sp gp p1 vss swvcmi
xs1n sn gn p1 vss swvcmi

* reset
xri1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xri2 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xrv v2p v2n rst rstb vdd vss swtg
xrg gp gn rst vss swvcmi
* the summing nodes also go to vcmi, so the input common mode is right when reset ends
xrc gp vcmi rst vss swvcmi

* wire load estimate
cw_gp gp vss 5f
cw_gn gn vss 5f
cw_v2p v2p vss 10f
cw_v2n v2n vss 10f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_ap ap vss 2f
cw_an an vss 2f

* bottom plate estimate, 5% of each cmim
cb_ap ap vss 5f
cb_an an vss 5f
cb_v2p v2p vss 5f
cb_v2n v2n vss 5f

.ends int2
