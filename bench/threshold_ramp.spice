* summer, quantizer and clock generator on a slow ramp of x through both thresholds
.include $ROOT/bench/refs.spice

.param period={1/fclk} xlow={-0.75*0.5-xspan/2} xhigh={0.75*0.5-xspan/2}
.param tstart={tclk0+2*period} tlow={tstart+cycles*period} tjump={tlow+0.5*period} thigh={tjump+cycles*period}
.param tstop={thigh+0.75*period}

xsup vdd supply
xref vcm vrefp vrefn vcmi refs
xck clk vdd clock
xib ibias vdd ibias
xbias ibias vbp vbpc vbn vbnc vdd 0 bias

* differential ramp on x, first through the lower threshold and then through the upper one
vxp xsp 0 pwl(0 {vcm_ref+xlow/2} {tstart} {vcm_ref+xlow/2} {tlow} {vcm_ref+xlow/2+xspan/2}
+ {tjump} {vcm_ref+xhigh/2} {thigh} {vcm_ref+xhigh/2+xspan/2})
vxn xsn 0 pwl(0 {vcm_ref-xlow/2} {tstart} {vcm_ref-xlow/2} {tlow} {vcm_ref-xlow/2-xspan/2}
+ {tjump} {vcm_ref-xhigh/2} {thigh} {vcm_ref-xhigh/2-xspan/2})
rxp xsp vinp 50
rxn xsn vinn 50

* integrator outputs held at the common mode behind an output resistance
vhold hold 0 {vcm_ref}
rv1p hold v1p 1k
rv1n hold v1n 1k
rv2p hold v2p 1k
rv2n hold v2n 1k
rtm tm_en 0 100

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db lat rs vdd 0 clkgen
xsum vinp vinn v1p v1n v2p v2n vcmi tm_en qp qn rs p1 p1b p1d p1db vdd 0 ffsum
xq qp qn vrefp vrefn vbp lat yp yn dp dn vdd 0 quant

* the rest of the modulator on the clock phases, the dac on yp and yn and the logic on dp and dn
cp1 p1 0 150f
cp1b p1b 0 150f
cp1d p1d 0 150f
cp1db p1db 0 120f
cp2 p2 0 150f
cp2b p2b 0 150f
cp2d p2d 0 200f
cp2db p2db 0 200f
clat lat 0 50f
crs rs 0 25f
cyp yp 0 20f
cyn yn 0 20f
cdp dp 0 10f
cdn dn 0 10f

.save v(xsp) v(xsn) v(lat) v(yp) v(yn) v(qp) v(qn) v(vrefp) v(vrefn) v(vdd)
* steps are held to 0.5 ns because one long step across the rise of rs can flip a comparator that has already decided
.tran 1n {tstop} 0 0.5n

.control
run
let x = v(xsp) - v(xsn)
let lat = v(lat)
let yp = v(yp)
let yn = v(yn)
let q = v(qp) - v(qn)
let vref = v(vrefp) - v(vrefn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata thresholds.txt x lat yp yn q vref supply
.endc
