.include cmp.spice

.subckt quant qp qn vrefp vrefn vbp lat yp yn dp dn vdd vss

* threshold tap at 0.125 vref above vrefn (t a0 with t = 0.75 and a0 = 0.167), 50 kohm in all
xrt vrefp tap vss rppd w=0.5u l=83.84u
xrn tap vrefn vss rppd w=0.5u l=11.77u
xct tap vrefn cap_cmim w=8.1u l=8.1u

* latch clock
xmln latb lat vss vss sg13_lv_nmos w=2u l=0.13u
xmlp latb lat vdd vdd sg13_lv_pmos w=4u l=0.13u

* the lower comparator takes the input crossed, so both compare against +t
xup qp qn tap vrefn lat latb vbp yp dp vdd vss cmp
xdn qn qp tap vrefn lat latb vbp yn dn vdd vss cmp

* wire load estimate
cw_tap tap vss 2f
cw_latb latb vss 2f
.ends quant
