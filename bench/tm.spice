runreso test mode, one reference fraction
.include $ROOT/bench/refs.spice
.include $ROOT/cir/dsm.spice

.param period={1/fclk} edge=0.2n
.param trst=300n tstart=400n tstop={tstart+152*period}

* bench
xsup vdd supply
xref vcm vrefp vrefn vcmi refs
xib ibias vdd ibias
xck clk vdd clock
xin vinp vinn sine amp=0

* tester pins behind 100 ohm, tm_sel is set before tm_en rises
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})
ven en_s 0 pwl(0 0 {tstart} 0 {tstart+edge} {vdd})
vs1 sel1_s 0 {selhigh*vdd}
vs0 sel0_s 0 {sellow*vdd}
rrst rst_s rst_n 100
ren en_s tm_en 100
rs1 sel1_s tm_sel1 100
rs0 sel0_s tm_sel0 100

xdsm vinp vinn vcm vrefp vrefn vcmi ibias clk rst_n tm_en tm_sel1 tm_sel0 dp dn done pass fail vdd 0 dsm
cdone done 0 50f
cpass pass 0 50f
cfail fail 0 50f

.save v(clk) v(dp) v(dn) v(tm_en) v(tm_sel1) v(tm_sel0) v(xdsm.rst) v(done) v(pass) v(fail)
* steps of at most 0.2 ns, so that the summer's reset never rises within one step, where Newton failed at
* xtrtol 7 with 0.5 ns (see the design failures)
.tran 0.25n {tstop} 0 0.2n

.control
* the bridges and the logic make ngspice cut trtol to 1, which doubles the time points, so the default is restored
set xtrtol=7
run
linearize v(clk) v(dp) v(dn) v(tm_en) v(tm_sel1) v(tm_sel0) v(xdsm.rst) v(done) v(pass)
let clk = v(clk)
let dp = v(dp)
let dn = v(dn)
let tm_en = v(tm_en)
let tm_sel1 = v(tm_sel1)
let tm_sel0 = v(tm_sel0)
let int_rst = v(xdsm.rst)
let done = v(done)
let passed = v(pass)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tm.txt clk dp dn tm_en tm_sel1 tm_sel0 int_rst done passed
.endc
.end
