runreso first integrator settling after an opposite decision
.include $ROOT/bench/refs.spice

.param period={1/fclk} edge=0.2n
* cycle k starts at tclk0 + k period, p2 is its second half, test taps move 3 ns into p2
* the reset is held for 30 cycles while the common-mode feedback of both otas settles from power-up
.param trst={tclk0+29.5*period+3n}
.param ta={tclk0+29.5*period+3n} tb={tclk0+30.5*period+3n} tc={tclk0+31.5*period+3n}
* the second case repeats the steps in cycles 37 to 39 after a reset over cycles 33 to 36
.param trst2={tclk0+33.5*period+3n} tend2={tclk0+36.5*period+3n}
.param ta2={tclk0+36.5*period+3n} tb2={tclk0+37.5*period+3n} tc2={tclk0+38.5*period+3n}
.param td2={tclk0+39.5*period+3n}
.param tstop={tclk0+41.5*period}

* Only the summer sees this input, with its tm_en held low. In cycles 32 and 39 a servo sets it so
* that the quantizer input sits a set margin past the lower threshold when the latch fires, so the
* two decisions before the -FS steps do not move with the integrators' levels or the summer's
* attenuation. The servo runs from 4 to 10 ns into p1, after the summer's reset, and holds its
* level through the latch at about 10.8 ns. The large case decides well clear of the threshold,
* the near case 3 mV past it, where the comparator is slow.
.param margin_large=0.025 margin_near=0.003
.param t32={tclk0+32*period+4n} t39={tclk0+39*period+4n}

* bench
xsup vdd supply
xref vcm vrefp vrefn vcmi refs
xib ibias vdd ibias
xck clk vdd clock
xin vinp vinn sine amp=0
vwin win 0 pwl(0 0 {t32} 0 {t32+edge} 1 {t32+6n} 1 {t32+6n+edge} 0 {t39} 0 {t39+edge} 1 {t39+6n} 1 {t39+6n+edge} 0)
vclr clr 0 pwl(0 1 {t32-1n} 1 {t32-1n+edge} 0 {t32+8n} 0 {t32+8n+edge} 1 {t39-1n} 1 {t39-1n+edge} 0 {t39+8n} 0 {t39+8n+edge} 1)
vmar margin 0 pwl(0 {margin_large} {t39-1n} {margin_large} {t39-1n+edge} {margin_near})
* an integrator of 1 pf with 18.5 ms, about 0.3 ns round the loop through the summer's 0.17 weight
cx xs 0 1p
rx xs 0 1g
bx 0 xs i = v(win) * 18.5m * (v(vrefn) - v(xq.tap) - v(margin) - v(qp) + v(qn)) - v(clr) * 10m * v(xs)
bsp sump_s 0 v = {vcm_ref} + 0.25 * tanh(v(xs) / 0.5)
bsn sumn_s 0 v = {vcm_ref} - 0.25 * tanh(v(xs) / 0.5)
rsp sump_s sump 50
rsn sumn_s sumn 50

* the bench plays the test logic, its levels ramping with the supply so the operating point
* converges without the transient fallback: x = +FS, -FS, +FS in cycles 30, 31 and 32, and again in 37, 38 and 39
vrst rst_s 0 pwl(0 0 {tramp} {vdd} {trst} {vdd} {trst+edge} 0 {trst2} 0 {trst2+edge} {vdd} {tend2} {vdd} {tend2+edge} 0)
ven tmen_s 0 pwl(0 0 {tramp} {vdd})
vt0 tp0_s 0 pwl(0 0 {tramp} {vdd} {tb} {vdd} {tb+edge} 0 {tc} 0 {tc+edge} {vdd}
+ {tb2} {vdd} {tb2+edge} 0 {tc2} 0 {tc2+edge} {vdd})
vt1 tp1_s 0 pwl(0 0 {tramp} {vdd} {tb} {vdd} {tb+edge} 0 {tc} 0 {tc+edge} {vdd}
+ {tb2} {vdd} {tb2+edge} 0 {tc2} 0 {tc2+edge} {vdd})
vt2 tp2_s 0 pwl(0 0 {ta} 0 {ta+edge} {vdd} {tb} {vdd} {tb+edge} 0 {tc} 0 {tc+edge} {vdd}
+ {trst2} {vdd} {trst2+edge} 0 {ta2} 0 {ta2+edge} {vdd} {tb2} {vdd} {tb2+edge} 0 {tc2} 0 {tc2+edge} {vdd})
vt3 tp3_s 0 pwl(0 0 {ta} 0 {ta+edge} {vdd} {tb} {vdd} {tb+edge} 0 {tc} 0 {tc+edge} {vdd}
+ {trst2} {vdd} {trst2+edge} 0 {ta2} 0 {ta2+edge} {vdd} {tb2} {vdd} {tb2+edge} 0 {tc2} 0 {tc2+edge} {vdd})
rrst rst_s rst 100
ren tmen_s tmen 100
rt0 tp0_s tp0 100
rt1 tp1_s tp1 100
rt2 tp2_s tp2 100
rt3 tp3_s tp3 100

* the modulator's blocks, wired as in the top level
xbias ibias vbp vbpc vbn vbnc vdd 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db lat rs vdd 0 clkgen
xint1 vinp vinn vrefp vrefn vcmi v2p v2n g1p g1n v1p v1n yp yn tmen tp0 tp1 tp2 tp3 rst
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xota1 g1n g1p v1p v1n vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd 0 ota1
xint2 v1p v1n vcmi g2p g2n v2p v2n rst p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2
xota2 g2n g2p v2p v2n vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd 0 ota2
xsum sump sumn v1p v1n v2p v2n vcmi 0 qp qn rs p1 p1b p1d p1db vdd 0 ffsum
xq qp qn vrefp vrefn vbp lat yp yn dp dn vdd 0 quant

.save v(v1p) v(v1n) v(p2) v(p1) v(yp) v(yn) v(clk) v(lat) v(qp) v(qn) v(vcm)
.tran 10p {tstop} 0 50p

.control
run
let v1 = v(v1p)-v(v1n)
let cm1 = (v(v1p)+v(v1n))/2-v(vcm)
let p1 = v(p1)
let p2 = v(p2)
let yp = v(yp)
let yn = v(yn)
let clk = v(clk)
let lat = v(lat)
let q = v(qp)-v(qn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata settle.txt clk p1 p2 v1 yp yn lat q cm1
.endc
.end
