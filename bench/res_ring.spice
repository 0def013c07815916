runreso resonator ring with y held at zero
.include $ROOT/bench/refs.spice

.param period={1/fclk} edge=0.2n
.param trst={tclk0+27.5*period+3n}
* one cycle of x = 40 mV, sampled as p1 of cycle 30 ends
.param tkick={tclk0+29.75*period} kick=0.04
.param tstop={tclk0+175*period}

* bench
xsup vdd supply
xref vcm vrefp vrefn vcmi refs
xib ibias vdd ibias
xck clk vdd clock
vinp sp 0 pwl(0 0 {tramp} {vcm_ref} {tkick} {vcm_ref} {tkick+edge} {vcm_ref+kick/2} {tkick+period} {vcm_ref+kick/2}
+ {tkick+period+edge} {vcm_ref})
vinn sn 0 pwl(0 0 {tramp} {vcm_ref} {tkick} {vcm_ref} {tkick+edge} {vcm_ref-kick/2} {tkick+period} {vcm_ref-kick/2}
+ {tkick+period+edge} {vcm_ref})
rinp sp vinp 50
rinn sn vinn 50

* y held at zero, normal mode
* the reset and the input ramp with the supply, so every node starts at 0 V and the operating point is exact
vrst rst_s 0 pwl(0 0 {tramp} {vdd} {trst} {vdd} {trst+edge} 0)
rrst rst_s rst 100
ryp yp 0 100
ryn yn 0 100
rtm tmen 0 100
rt0 tp0 0 100
rt1 tp1 0 100
rt2 tp2 0 100
rt3 tp3 0 100

xbias ibias vbp vbpc vbn vbnc vdd 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db lat rs vdd 0 clkgen
xint1 vinp vinn vrefp vrefn vcmi v2p v2n g1p g1n v1p v1n yp yn tmen tp0 tp1 tp2 tp3 rst
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xota1 g1n g1p v1p v1n vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd 0 ota1
xint2 v1p v1n vcmi g2p g2n v2p v2n rst p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2
xota2 g2n g2p v2p v2n vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd 0 ota2

.save v(clk) v(v1p) v(v1n) v(v2p) v(v2n)
.tran 0.25n {tstop} 0 0.5n

.control
run
linearize v(clk) v(v1p) v(v1n) v(v2p) v(v2n)
let clk = v(clk)
let v1 = v(v1p)-v(v1n)
let v2 = v(v2p)-v(v2n)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata ring.txt clk v1 v2
.endc
.end
