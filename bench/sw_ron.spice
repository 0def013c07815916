switch on-resistance of the int1, int2 and summer switch cells
.include $ROOT/bench/refs.spice
.include $ROOT/cir/bsw.spice
.include $ROOT/cir/bsw4.spice
.include $ROOT/cir/sw.spice

.param tper={1/fclk}

xsup vdd supply
xref vcm vrefp vrefn vcmi refs
xclk clk vdd clock

* bsw clocks
xb1n ck1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p ck1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n cks ck1 vss vss sg13_lv_nmos w=1u l=0.13u
xb2p cks ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xb3n cksb clk vss vss sg13_lv_nmos w=2u l=0.13u
xb3p cksb clk vdd vdd sg13_lv_pmos w=4u l=0.13u
vss vss 0 0

* input staircase 0.30 to 0.80 v, one level per clock period, stepped in the off phase
vstair stair 0 pwl(0 0.30
+ {tclk0+1*tper-5n} 0.30 {tclk0+1*tper-4.9n} 0.35
+ {tclk0+2*tper-5n} 0.35 {tclk0+2*tper-4.9n} 0.40
+ {tclk0+3*tper-5n} 0.40 {tclk0+3*tper-4.9n} 0.45
+ {tclk0+4*tper-5n} 0.45 {tclk0+4*tper-4.9n} 0.50
+ {tclk0+5*tper-5n} 0.50 {tclk0+5*tper-4.9n} 0.55
+ {tclk0+6*tper-5n} 0.55 {tclk0+6*tper-4.9n} 0.60
+ {tclk0+7*tper-5n} 0.60 {tclk0+7*tper-4.9n} 0.65
+ {tclk0+8*tper-5n} 0.65 {tclk0+8*tper-4.9n} 0.70
+ {tclk0+9*tper-5n} 0.70 {tclk0+9*tper-4.9n} 0.75
+ {tclk0+10*tper-5n} 0.75 {tclk0+10*tper-4.9n} 0.80)
rstair stair vin 50

* bsw pair, each into a cs1 unit, the second loaded by 10 ua while on
xbswa vin outa cks cksb vdd vss bsw
xbswb vin outb cks cksb vdd vss bsw
xca outa vss cap_cmim w=9.075u l=9.075u
xcb outb vss cap_cmim w=9.075u l=9.075u
* the leaks only give the operating point a path to ground
rleaka outa vss 1g
rleakb outb vss 1g
ibsw outb vss pulse(0 10u {tclk0+1n} 100p 100p 7.8n {tper})

* shared-driver bsw4 into four cs1 units, the last loaded by 10 ua while on
xbsw4 vin out0 out1 out2 out3 cks cksb vdd vss bsw4
xc0 out0 vss cap_cmim w=9.075u l=9.075u
xc1 out1 vss cap_cmim w=9.075u l=9.075u
xc2 out2 vss cap_cmim w=9.075u l=9.075u
xc3 out3 vss cap_cmim w=9.075u l=9.075u
rleak0 out0 vss 1g
rleak1 out1 vss 1g
rleak2 out2 vss 1g
rleak3 out3 vss 1g
ibsw4 out3 vss pulse(0 10u {tclk0+1n} 100p 100p 7.8n {tper})

* Wiring of bsw4 as layout/core.py draws it with these sizes, from Magic's capacitance
* extraction of int1 (build/extracted/int1.merged.spice, p side: xbp_gate, xbp_top, xbp_bot and ap0 to
* ap3). Couplings between these nets and to ctl, mid and the input stay couplings, and the rest goes to
* ground.
cwg1 xbsw4.gate vin 13.59f
cwg2 xbsw4.gate xbsw4.top 7.02f
cwg3 xbsw4.gate xbsw4.bot 3.78f
cwg4 xbsw4.gate xbsw4.mid 4.25f
cwg5 xbsw4.gate xbsw4.ctl 2.95f
cwg6 xbsw4.gate vss 20.98f
cwt1 xbsw4.top xbsw4.bot 4.47f
cwt2 xbsw4.top xbsw4.ctl 1.76f
cwt3 xbsw4.top vss 15.50f
cwb1 xbsw4.bot vin 3.63f
cwb2 xbsw4.bot xbsw4.mid 3.48f
cwb3 xbsw4.bot xbsw4.ctl 10.78f
cwb4 xbsw4.bot vss 23.24f
cwp01 out0 vin 5.44f
cwp02 out0 vss 80.91f
cwp11 out1 vin 5.39f
cwp12 out1 vss 80.21f
cwp21 out2 vin 5.37f
cwp22 out2 vss 82.40f
cwp31 out3 vin 5.37f
cwp32 out3 vss 87.36f

* static switches, each with an unloaded twin
xcmia vcmi cmia vdd vss swvcmi
xcmib vcmi cmib vdd vss swvcmi
icmi cmib vss pwl(0 0 {tramp} 20u)
* dac paths through a bus switch and a unit switch, the bus also carrying three more units
xbna vrefn bna vdd vss swvrefnbus
xrna bna rna vdd vss swvrefn
xbnb vrefn bnb vdd vss swvrefnbus
xrnb bnb rnb vdd vss swvrefn
irn rnb vss pwl(0 0 {tramp} 5u)
irnbus bnb vss pwl(0 0 {tramp} 15u)
xbpa vrefp bpa vss vdd swvrefpbus
xrpa bpa rpa vss vdd swvrefp
xbpb vrefp bpb vss vdd swvrefpbus
xrpb bpb rpb vss vdd swvrefp
irp rpb vss pwl(0 0 {tramp} 5u)
irpbus bpb vss pwl(0 0 {tramp} 15u)
xtga vin tga vdd vss vdd vss swtg
xtgb vin tgb vdd vss vdd vss swtg
itg tgb vss pwl(0 0 {tramp} 1u)
xtsa vin tsa vdd vss vdd vss swtgsmall
xtsb vin tsb vdd vss vdd vss swtgsmall
its tsb vss pwl(0 0 {tramp} 1u)

* ota1 cmfb transmission gate, with an unloaded twin
xcfan vin vdd cfa vss sg13_lv_nmos w=8u l=0.13u ng=2
xcfap vin vss cfa vdd sg13_lv_pmos w=16u l=0.13u ng=4
xcfbn vin vdd cfb vss sg13_lv_nmos w=8u l=0.13u ng=2
xcfbp vin vss cfb vdd sg13_lv_pmos w=16u l=0.13u ng=4
icf cfb vss pwl(0 0 {tramp} 1u)
.save cfa cfb

* cs1 unit ramped at 0.1 v/ns for its capacitance
vcu cu 0 pwl(0 0 10n 1 20n 1)
xcu cu 0 cap_cmim w=9.075u l=9.075u

.save vin outa outb out0 out1 out2 out3 cmia cmib rna rnb rpa rpb tga tgb tsa tsb vcu#branch xbswa.bot xbsw4.bot
.save cks cksb xbswa.gate xbswb.gate xbsw4.gate

.control
tran 20p 440n
let tper = 1/48e6
let ok = 1

meas tran dcmi find v(cmia) at=190n
meas tran dcmib find v(cmib) at=190n
meas tran drn find v(rna) at=190n
meas tran drnb find v(rnb) at=190n
meas tran drp find v(rpa) at=190n
meas tran drpb find v(rpb) at=190n
let ron_vcmi = (dcmi - dcmib)/20u/1k
let ron_vrefn = (drn - drnb)/5u/1k
let ron_vrefp = (drp - drpb)/5u/1k

* lowest bottom plate once the clock runs
meas tran bot_bsw min v(xbswa.bot) from=200n to=440n
meas tran bot_bsw4 min v(xbsw4.bot) from=200n to=440n
let bottom_min = min(bot_bsw, bot_bsw4)

let bsw_worst = 0
let bsw4_worst = 0
let tg_worst = 0
let tgsmall_worst = 0
let vin_worst = 0
let k = 0
while k < 11
  let tk = 200n + k*tper + 8.5n
  let va = -1
  let vb = -1
  let ta = -1
  let tb = -1
  let v2 = -1
  let v3 = -1
  let sa = -1
  let sb = -1
  meas tran va find v(outa) at=$&tk
  meas tran vb find v(outb) at=$&tk
  meas tran ta find v(tga) at=$&tk
  meas tran tb find v(tgb) at=$&tk
  meas tran v2 find v(out2) at=$&tk
  meas tran v3 find v(out3) at=$&tk
  meas tran sa find v(tsa) at=$&tk
  meas tran sb find v(tsb) at=$&tk
  if (va < 0) | (vb < 0) | (ta < 0) | (tb < 0) | (v2 < 0) | (v3 < 0) | (sa < 0) | (sb < 0)
    let ok = 0
  end
  let rb = (va - vb)/10u/1k
  let rt = (ta - tb)/1u/1k
  let r4 = (v2 - v3)/10u/1k
  let rs = (sa - sb)/1u/1k
  if r4 > bsw4_worst
    let bsw4_worst = r4
  end
  if rs > tgsmall_worst
    let tgsmall_worst = rs
  end
  if rb > bsw_worst
    let bsw_worst = rb
    let vin_worst = 0.3 + 0.05*k
  end
  if rt > tg_worst
    let tg_worst = rt
  end
  let k = k + 1
end

let icu = -1
meas tran icu find i(vcu) at=5n
let cunit = -icu/0.1e9
let cunit_ff = cunit/1f
let tau = bsw_worst*1k*cunit/1n
let tau4 = bsw4_worst*1k*cunit/1n

* ota1 cmfb gate between 0.45 and 0.65 v, the levels of vbp, ctl, vcm and the outputs
let cmfb_worst = 0
let k = 3
while k < 8
  let tk = 200n + k*tper + 8.5n
  let ca = -1
  let cb = -1
  meas tran ca find v(cfa) at=$&tk
  meas tran cb find v(cfb) at=$&tk
  if (ca < 0) | (cb < 0)
    let ok = 0
  end
  let rc = (ca - cb)/1u/1k
  if rc > cmfb_worst
    let cmfb_worst = rc
  end
  let k = k + 1
end
* two gates in series refresh a 10.4 um cmim, scaled from the measured cs1 unit
let tau_cmfb = 2*cmfb_worst*1k*cunit*(10.4*10.4)/(9.075*9.075)/1n
if ok
  echo ron_cmfb_kohm = $&cmfb_worst
  echo tau_cmfb_ns = $&tau_cmfb
end

if ok
  echo ron_bsw_kohm = $&bsw_worst
  echo ron_bsw_worst_vin = $&vin_worst
  echo ron_bsw4_kohm = $&bsw4_worst
  echo ron_vcmi_kohm = $&ron_vcmi
  echo ron_vrefn_kohm = $&ron_vrefn
  echo ron_vrefp_kohm = $&ron_vrefp
  echo ron_tg_kohm = $&tg_worst
  echo ron_tg_small_kohm = $&tgsmall_worst
  echo cs1_unit_ff = $&cunit_ff
  echo tau_in_ns = $&tau
  echo tau_in4_ns = $&tau4
  echo bottom_min_v = $&bottom_min
else
  echo sw_ron: a measurement failed, no figures printed
end

* gate, plate and input record for the boost and turn-off figures
linearize cks cksb vin xbswa.gate xbswb.gate xbsw4.gate outa outb out0 out1 out2 out3
let gate_a = v(xbswa.gate)
let gate_b = v(xbswb.gate)
let gate4 = v(xbsw4.gate)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata boost.txt cks cksb vin gate_a gate_b gate4 outa outb out0 out1 out2 out3
.endc
.end
