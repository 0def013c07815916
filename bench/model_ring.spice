runreso integrators for the model, a dac kick, an input kick, then the resonator ring
.include $ROOT/bench/refs.spice

.param period={1/fclk} edge=0.2n
* the reset is held for 28 cycles while the common-mode feedback of both otas settles from power-up
.param trst={tclk0+27.5*period+3n}
* y = +1 in p2 of cycle 30, then x = +FS sampled in p1 of cycle 31, which brings v1 back near zero
* and leaves v2 near -0.25 V to ring from
.param tdac={tclk0+30.5*period+0.5n} tdac_end={tclk0+31.25*period}
.param tkick={tclk0+30.75*period} kick=0.5
.param tstop={tclk0+58*period}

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

* the bench plays the quantizer: yp rises as a decision would after lat, and falls in the next p1,
* where the dac units follow the test taps
vyp yp_s 0 pwl(0 0 {tdac} 0 {tdac+edge} {vdd} {tdac_end} {vdd} {tdac_end+edge} 0)
ryp yp_s yp 100
ryn yn 0 100

* normal mode, the reset and the input ramp with the supply
vrst rst_s 0 pwl(0 0 {tramp} {vdd} {trst} {vdd} {trst+edge} 0)
rrst rst_s rst 100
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

* The summer is left out: with it the steps must be held to 0.1 ns (see in_track). Its C2 loads v2
* in p1 through C0, C1 and the comparator inputs, about 70 fF a side, and v2 is still in p2.
csum_p v2p 0 70f
csum_n v2n 0 70f

.save v(clk) v(p1) v(p2) v(v1p) v(v1n) v(v2p) v(v2n) v(vinp) v(vinn) v(vrefp) v(vrefn)
.tran 0.25n {tstop} 0 0.5n

.control
run
let clk = v(clk)
let p1 = v(p1)
let p2 = v(p2)
let v1 = v(v1p)-v(v1n)
let v2 = v(v2p)-v(v2n)
let x = v(vinp)-v(vinn)
let vref = v(vrefp)-v(vrefn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ring.txt clk p1 p2 v1 v2 x vref
rusage all
.endc
.end
