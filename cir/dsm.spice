.subckt dsm vinp vinn vcm vrefp vrefn vcmi ibias clk rst_n tm_en tm_sel1 tm_sel0 dp dn done pass fail vdd vss

* bias and clocks
xbias ibias vbp vbpc vbn vbnc vdd vss bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db lat rs vdd vss clkgen

* first integrator and resonator
xint1 vinp vinn vrefp vrefn vcmi v2p v2n g1p g1n v1p v1n yp yn tmen tp0 tp1 tp2 tp3 rst
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1
xota1 g1n g1p v1p v1n vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd vss ota1

* second integrator
xint2 v1p v1n vcmi g2p g2n v2p v2n rst p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int2
xota2 g2n g2p v2p v2n vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd vss ota2

* summer and quantizer
xsum vinp vinn v1p v1n v2p v2n vcmi tmen qp qn rs p1 p1b p1d p1db vdd vss ffsum
xq qp qn vrefp vrefn vbp lat yp yn dp dn vdd vss quant

* test-mode logic through the co-simulation bridges
xlogic clk rst_n tm_en tm_sel1 tm_sel0 dp dn tmen tp0 tp1 tp2 tp3 rst done pass fail vdd vss logic
.ends dsm

.subckt logic clk rst_n tm_en tm_sel1 tm_sel0 dp dn tmen tp0 tp1 tp2 tp3 rst done pass fail vdd vss
aadc [clk rst_n tm_en tm_sel1 tm_sel0 dp dn] [dclk drst den dsel1 dsel0 ddp ddn] tobits
aplc [dclk drst den dsel1 dsel0 ddp ddn] [dtp3 dtp2 dtp1 dtp0 dint dd dpass dfail] tm_ctrl
adac [dtp3 dtp2 dtp1 dtp0 dint dd dpass dfail] [tp3u tp2u tp1u tp0u rstu done pass fail] tolevels
.model tobits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model tm_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tm_ctrl.vvp"] delay=100p
.model tolevels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=200p t_fall=200p)

* two inverters after each bridge, so no switch sees a bridge directly
xbtm tm_en tmen vdd vss buf2
xb0 tp0u tp0 vdd vss buf2
xb1 tp1u tp1 vdd vss buf2
xb2 tp2u tp2 vdd vss buf2
xb3 tp3u tp3 vdd vss buf2
xbr rstu rst vdd vss buf2
.ends logic

.subckt buf2 a y vdd vss
xn1 m a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 m a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 y m vss vss sg13_lv_nmos w=1u l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w=2u l=0.13u
cw_m m vss 1f
.ends buf2
