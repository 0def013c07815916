runreso input path, a -1 dBFS 1 MHz tone sampled by the first integrator
.include $ROOT/bench/refs.spice

.param period={1/fclk} edge=0.2n
* both integrators are reset inside every p1, so v1 moves in p2 by b1 times the sampled x
.param samples=144 tonebin=3 first=30
.param ftone={tonebin*fclk/samples} amplitude={0.5*pwr(10,-1/20)}
.param tstop={tclk0+(first+samples+1)*period}

* bench
xsup vdd supply
xref vcm vrefp vrefn vcmi refs
xib ibias vdd ibias
xck clk vdd clock
* the tone's common mode ramps with the supply, so no input sits above a supply at 0 V in the operating point
vcmtone cmtone 0 pwl(0 0 {tramp} {vcm_ref})
vtonep tonep cmtone sin(0 {amplitude/2} {ftone} {tclk0} 0 0)
vtonen tonen cmtone sin(0 {-amplitude/2} {ftone} {tclk0} 0 0)
rtonep tonep vinp 50
rtonen tonen vinn 50

* reset from 1 ns after each rising clock edge to 1.5 ns before the falling one
vrst rst_s 0 pulse(0 {vdd} {tclk0+1n} {edge} {edge} {0.5*period-2.5n-edge} {period})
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
xsum vinp vinn v1p v1n v2p v2n vcmi tmen qp qn rs p1 p1b p1d p1db vdd 0 ffsum

.save v(clk) v(v1p) v(v1n) v(vinp) v(vinn) v(vcm)
* Steps are held to 0.1 ns. At 0.5 ns ngspice stepped across the slow rc edge of the summer
* reset delay at ss_cold and stopped with Timestep too small where rs rose.
.tran 0.25n {tstop} 0 0.1n

.control
run
* The record keeps the simulator's own time points. On the 0.25 ns grid of linearize the 100 ps
* clock edges moved the read instants by up to 0.1 ns in a pattern that repeats every three
* cycles, and v1, still settling from the reset at the fall of clk, turned that into a spur at fs/3.
let clk = v(clk)
let v1 = v(v1p)-v(v1n)
let cm1 = (v(v1p)+v(v1n))/2-v(vcm)
let vin = v(vinp)-v(vinn)
set wr_singlescale
set wr_vecnames
* time points can lie 10 fs apart, which 8 digits do not tell apart
option numdgt=12
wrdata track.txt clk v1 vin cm1
.endc
.end
