.include bsw4.spice
.include dac3.spice
.include sw.spice

.subckt int1 vinp vinn vrefp vrefn vcmi v2p v2n gp gn v1p v1n yp yn tm_en tp0 tp1 tp2 tp3 rst p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* input switch clocks, held off in test mode
xck1 cks p1db vss vss sg13_lv_nmos w=0.5u l=0.13u
xck2 cks tm_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xck3 cks p1db ck4 vdd sg13_lv_pmos w=2u l=0.13u
xck4 ck4 tm_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xckb1 cksb cks vss vss sg13_lv_nmos w=2u l=0.13u
xckb2 cksb cks vdd vdd sg13_lv_pmos w=4u l=0.13u

* input sampling, one bootstrap driver per side
xbp vinp ap0 ap1 ap2 ap3 cks cksb vdd vss bsw4
xbn vinn an0 an1 an2 an3 cks cksb vdd vss bsw4

* dac and test taps
xdac ap0 ap1 ap2 ap3 an0 an1 an2 an3 vrefp vrefn yp yn tm_en tp0 tp1 tp2 tp3 p1d p1db p2d vdd vss dac3

* cs1 units and cg share the summing-side plate, top plates on that side
xcsp0 sp ap0 cap_cmim w=9.075u l=9.075u
xcsp1 sp ap1 cap_cmim w=9.075u l=9.075u
xcsp2 sp ap2 cap_cmim w=9.075u l=9.075u
xcsp3 sp ap3 cap_cmim w=9.075u l=9.075u
xcsn0 sn an0 cap_cmim w=9.075u l=9.075u
xcsn1 sn an1 cap_cmim w=9.075u l=9.075u
xcsn2 sn an2 cap_cmim w=9.075u l=9.075u
xcsn3 sn an3 cap_cmim w=9.075u l=9.075u
* cg 5.704 ff for g = 0.005705
xcgp sp cgp cap_cmim w=1.9u l=1.895u
xcgn sn cgn cap_cmim w=1.9u l=1.895u

* ci1 as eight cs1 units
xcip0 gp v1p cap_cmim w=9.075u l=9.075u
xcip1 gp v1p cap_cmim w=9.075u l=9.075u
xcip2 gp v1p cap_cmim w=9.075u l=9.075u
xcip3 gp v1p cap_cmim w=9.075u l=9.075u
xcip4 gp v1p cap_cmim w=9.075u l=9.075u
xcip5 gp v1p cap_cmim w=9.075u l=9.075u
xcip6 gp v1p cap_cmim w=9.075u l=9.075u
xcip7 gp v1p cap_cmim w=9.075u l=9.075u
xcin0 gn v1n cap_cmim w=9.075u l=9.075u
xcin1 gn v1n cap_cmim w=9.075u l=9.075u
xcin2 gn v1n cap_cmim w=9.075u l=9.075u
xcin3 gn v1n cap_cmim w=9.075u l=9.075u
xcin4 gn v1n cap_cmim w=9.075u l=9.075u
xcin5 gn v1n cap_cmim w=9.075u l=9.075u
xcin6 gn v1n cap_cmim w=9.075u l=9.075u
xcin7 gn v1n cap_cmim w=9.075u l=9.075u

* summing-side plates
xs1p sp vcmi p1 vss swvcmi
xs1n sn vcmi p1 vss swvcmi
xs2p sp gp p2 vss swvcmi
xs2n sn gn p2 vss swvcmi

* resonator, crossed so that the feedback is -g v2
xgp v2n cgp p1d p1db vdd vss swtgsmall
xgn v2p cgn p1d p1db vdd vss swtgsmall
xgs cgp cgn p2d p2db vdd vss swtgsmall

* reset across the outputs and across the summing nodes, never across ci1
xri1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xri2 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xrv v1p v1n rst rstb vdd vss swtg
xrg gp gn rst vss swvcmi
* the summing nodes also go to vcmi, so the input common mode is right when reset ends
xrc gp vcmi rst vss swvcmi

.ends int1
