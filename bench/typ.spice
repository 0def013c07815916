runreso normal mode, -3 dBFS tone in bin 5 of 1024
.include $ROOT/bench/refs.spice
.include $ROOT/cir/dsm.spice

.param period={1/fclk} edge=0.2n trst=300n
* reset is released at clock edge 5, then 64 warm-up cycles and 1024 recorded ones
.param first=69 samples=1024 tonebin=5
.param ftone={tonebin*fclk/samples} amplitude={0.5*pwr(10,-3/20)}
.param turns={tonebin*(first+0.5)/samples}
.param tphase={-360*(turns-floor(turns))}
.param trec={tclk0+first*period} tstop={tclk0+(first+samples+1)*period+1n}

* bench
xsup vdd supply
xref vcm vrefp vrefn vcmi refs
xib ibias vdd ibias
xck clk vdd clock
xin vinp vinn sine amp={amplitude} freq={ftone} phase={tphase}

* tester pins, normal mode
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+edge} {vdd})
rrst rst_s rst_n 100
ren tm_en 0 100
rs1 tm_sel1 0 100
rs0 tm_sel0 0 100

xdsm vinp vinn vcm vrefp vrefn vcmi ibias clk rst_n tm_en tm_sel1 tm_sel0 dp dn done pass fail vdd 0 dsm
cdone done 0 50f
cpass pass 0 50f
cfail fail 0 50f

.save v(clk) v(dp) v(dn) v(vinp) v(vinn) v(xdsm.v1p) v(xdsm.v1n) v(xdsm.v2p) v(xdsm.v2n) v(xdsm.rst)
.save v.xsup.vsup#branch v.xref.vcm0#branch v.xref.vrp0#branch v.xref.vrn0#branch v.xref.vci0#branch
.save v(xsup.src) v(xref.vcm_s) v(xref.vrp_s) v(xref.vrn_s) v(xref.vci_s)
.tran 0.25n {tstop} 0 0.5n

* the record's limits for the control block, whose meas lines take numbers only
.csparam rec_from={trec}
.csparam rec_to={tstop}

.control
* the bridges and the logic make ngspice cut trtol to 1, which doubles the time points, so the default is restored
set xtrtol=7
run
* CPU time and time points of the run, read for the README's time per clock cycle
rusage totaltime trantime tranpoints traniter

* supply and reference power over the record
* measured here, as .meas lines beside a control block make ngspice run the deck twice
meas tran i_vdd avg i(v.xsup.vsup) from=$&rec_from to=$&rec_to
meas tran i_vcm avg i(v.xref.vcm0) from=$&rec_from to=$&rec_to
meas tran i_vrefp avg i(v.xref.vrp0) from=$&rec_from to=$&rec_to
meas tran i_vrefn avg i(v.xref.vrn0) from=$&rec_from to=$&rec_to
meas tran i_vcmi avg i(v.xref.vci0) from=$&rec_from to=$&rec_to
meas tran u_vdd avg v(xsup.src) from=$&rec_from to=$&rec_to
meas tran u_vcm avg v(xref.vcm_s) from=$&rec_from to=$&rec_to
meas tran u_vrefp avg v(xref.vrp_s) from=$&rec_from to=$&rec_to
meas tran u_vrefn avg v(xref.vrn_s) from=$&rec_from to=$&rec_to
meas tran u_vcmi avg v(xref.vci_s) from=$&rec_from to=$&rec_to

* a reference that sinks current is counted as the power its buffer would burn
let supply_mw = 1e3*abs(u_vdd*i_vdd)
let refs_mw = 1e3*(abs(u_vcm*i_vcm)+abs(u_vrefp*i_vrefp)+abs(u_vrefn*i_vrefn)+abs(u_vcmi*i_vcmi))
let power_mw = supply_mw + refs_mw
print supply_mw refs_mw power_mw
linearize v(clk) v(dp) v(dn) v(vinp) v(vinn) v(xdsm.v1p) v(xdsm.v1n) v(xdsm.v2p) v(xdsm.v2n) v(xdsm.rst)
let clk = v(clk)
let dp = v(dp)
let dn = v(dn)
let vin = v(vinp)-v(vinn)
let v1 = v(xdsm.v1p)-v(xdsm.v1n)
let v2 = v(xdsm.v2p)-v(xdsm.v2n)
let int_rst = v(xdsm.rst)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata typ.txt clk dp dn vin v1 v2 int_rst
.endc
.end
