.subckt cmp inp inn refp refn lat latb vbp y d vdd vss

* preamp
* the signal and reference pairs have their own tails, so the trip point is refp - refn whatever the input common mode
* tails at the density of the bias block's vbp diode, 10 ua each
xmts ts vbp vdd vdd sg13_lv_pmos w=7u l=0.5u
xmtr tr vbp vdd vdd sg13_lv_pmos w=7u l=0.5u
* 2.1 um2 per input device, about 2 mv sigma per pair
xm1 da inp ts ts sg13_lv_pmos w=6u l=0.35u ng=2
xm2 db inn ts ts sg13_lv_pmos w=6u l=0.35u ng=2
xm3 db refp tr tr sg13_lv_pmos w=6u l=0.35u ng=2
xm4 da refn tr tr sg13_lv_pmos w=6u l=0.35u ng=2
* 31 kohm loads, so the latch pair keeps its gate drive at ss_cold
xra da vss vss rppd w=0.5u l=60u
xrb db vss vss rppd w=0.5u l=60u
* the latch tail kicks da and db up by about 0.2 v at ss_cold without these, which slows the decision
xcda da vss cap_cmim w=5.72u l=5.72u
xcdb db vss cap_cmim w=5.72u l=5.72u

* strongarm latch, outputs low in reset
xmtl tl latb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xm5 xa da tl vdd sg13_lv_pmos w=6u l=0.2u ng=2
xm6 xb db tl vdd sg13_lv_pmos w=6u l=0.2u ng=2
xm7 oa ob xa vdd sg13_lv_pmos w=3u l=0.13u
xm8 ob oa xb vdd sg13_lv_pmos w=3u l=0.13u
xm9 oa ob vss vss sg13_lv_nmos w=1.5u l=0.13u
xm10 ob oa vss vss sg13_lv_nmos w=1.5u l=0.13u
xmra oa latb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrb ob latb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrc xa latb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmrd xb latb vss vss sg13_lv_nmos w=0.5u l=0.13u

* return-to-zero output
xmi1n oab oa vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p oab oa vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi2n y oab vss vss sg13_lv_nmos w=2u l=0.13u
xmi2p y oab vdd vdd sg13_lv_pmos w=4u l=0.13u
* load balance for ob
xmi3n obb ob vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi3p obb ob vdd vdd sg13_lv_pmos w=1u l=0.13u

* held decision, nor latch set by oa and cleared by ob
xmsn1 q ob vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsp1 sq ob vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsp2 q qb sq vdd sg13_lv_pmos w=1u l=0.13u
xmsn3 qb oa vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsn4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsp3 sqb oa vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsp4 qb q sqb vdd sg13_lv_pmos w=1u l=0.13u
xmdn d qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdp d qb vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire load estimate
cw_da da vss 2f
cw_db db vss 2f
.ends cmp
