ota1 differential and common-mode loop gain in the first integrator

* dc copies of the bench references, whose ramps read zero at an operating point
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vcm0 vcm_s 0 0.55
rcm vcm_s vcm 20
vci0 vci_s 0 0.30
rci vci_s vcmi 20
ib vdd ibias 10u
rib vdd ibias 20meg
vdd_bias vdd vddb 0
xbias ibias vbp vbpc vbn vbnc vddb 0 bias

* integrate phase for the differential loop
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xota gn gp op on vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd 0 ota1

* tian probes between each output and its feedback network
vzp op fp dc 0 ac 0
vzn on fn dc 0 ac 0
izp 0 op dc 0 ac 0
izn 0 on dc 0 ac 0

* first integrator in p2: ci1, cs1 to the references, cg to v2, and the output loads
ci1p gp fp 1p
ci1n gn fn 1p
cs1p gp 0 0.5p
cs1n gn 0 0.5p
cgp gp 0 6f
cgn gn 0 6f
cs2p fp 0 0.1p
cs2n fn 0 0.1p
csump fp 0 0.25p
csumn fn 0 0.25p
cw_v1p fp 0 10f
cw_v1n fn 0 10f

* dc paths only: the summing nodes follow the outputs 0.25 v down through 1 gohm
edcp dcp 0 vol='v(fp) - 0.25'
edcn dcn 0 vol='v(fn) - 0.25'
rdcp dcp gp 1g
rdcn dcn gn 1g

* the control node of the cmfb is bench-biased to the level its capacitors hold
ecmfb cmfbdc 0 vol='v(vbp) + 0.5*(v(op) + v(on)) - v(vcm)'
rcmfb cmfbdc xota.ctl 100meg

* The cmfb control node has no pin, so its loop can't be cut. The loop gain is the product of
* two voltage ratios, control node to top source drains under a current injected at xota.ctl,
* then back under a current injected at the drains. For ota1 at tt this read about 4 deg more
* phase margin than a tian probe cut into a copy of the cell.
ictl 0 xota.ctl dc 0 ac 0
iyp 0 xota.yp dc 0 ac 0
iyn 0 xota.yn dc 0 ac 0

* tian probes where each booster output meets its cascode gates, which the bench command
* moves onto the nets gp_cut and gn_cut
vbp xota.gp xota.gp_cut dc 0 ac 0
vbn xota.gn xota.gn_cut dc 0 ac 0
ibp 0 xota.gp dc 0 ac 0
ibn 0 xota.gn dc 0 ac 0

.control
* supply currents at the operating point, the bias block apart
op
let ota_ua = (-i(vsup) - i(vdd_bias))*1e6
let bias_ua = i(vdd_bias)*1e6
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"
let supply = v(vsrc)
set vhigh = "$&supply"

* differential loop, voltage then current injection (tian)
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
ac dec 20 10k 10g
let tv = -(v(op) - v(on))/(v(fp) - v(fn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 20 10k 10g
let iy = i(vzp) - i(vzn)
let ix = 1 - iy
let ti = ix/iy
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* common-mode loop
* The cmfb sampling capacitors sit across outputs and control node only in p1, where the
* loop gain is highest, so the phases are swapped for this measurement.
alter vp1 dc = $vhigh
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $vhigh
alter @ictl[acmag] = 1
ac dec 20 10k 10g
let fwd = 0.5*(v(xota.yp) + v(xota.yn))/v(xota.ctl)
alter @ictl[acmag] = 0
alter @iyp[acmag] = 0.5
alter @iyn[acmag] = 0.5
ac dec 20 10k 10g
let tcm = -ac3.fwd*v(xota.ctl)/(0.5*(v(xota.yp) + v(xota.yn)))
alter @iyp[acmag] = 0
alter @iyn[acmag] = 0

* booster loops, one side at a time
alter vp1 dc = 0
alter vp1b dc = $vhigh
alter vp2 dc = $vhigh
alter vp2b dc = 0
alter @vbp[acmag] = 1
ac dec 20 10k 10g
let tv = -v(xota.gp)/v(xota.gp_cut)
alter @vbp[acmag] = 0
alter @ibp[acmag] = 1
ac dec 20 10k 10g
let iy = i(vbp)
let ti = (1 - iy)/iy
let tbp = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
alter @ibp[acmag] = 0
alter @vbn[acmag] = 1
ac dec 20 10k 10g
let tv = -v(xota.gn)/v(xota.gn_cut)
alter @vbn[acmag] = 0
alter @ibn[acmag] = 1
ac dec 20 10k 10g
let iy = i(vbn)
let ti = (1 - iy)/iy
let tbn = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tbp = ac6.tbp
let tcm = ac4.tcm
let tdm = ac2.tdm
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
let bp_db = db(tbp)
let bp_ph = 180/pi*cph(tbp)
let bn_db = db(tbn)
let bn_ph = 180/pi*cph(tbn)
* differential loop gain for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata ota1_loop.txt dm_db dm_ph
meas ac ugf_dm when dm_db=0 fall=1
meas ac ph_dm find dm_ph at=ugf_dm
meas ac ugf_cm when cm_db=0 fall=1
meas ac ph_cm find cm_ph at=ugf_cm
meas ac ugf_bp when bp_db=0 fall=1
meas ac ph_bp find bp_ph at=ugf_bp
meas ac ugf_bn when bn_db=0 fall=1
meas ac ph_bn find bn_ph at=ugf_bn
let pm_dm = 180 + ph_dm
let pm_cm = 180 + ph_cm
let pm_bp = 180 + ph_bp
let pm_bn = 180 + ph_bn
let pm_boost = min(pm_bp, pm_bn)
let ugf_mhz = ugf_dm/1e6
let ugf_cm_mhz = ugf_cm/1e6
let ugf_bp_mhz = ugf_bp/1e6
let ugf_bn_mhz = ugf_bn/1e6
* gain_dc_db is the differential loop gain at 10 khz
let dc_db = dm_db[0]
let boost_dc_db = min(bp_db[0], bn_db[0])
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "pm_boost_deg = $&pm_boost"
echo "pm_boostp_deg = $&pm_bp"
echo "pm_boostn_deg = $&pm_bn"
echo "ugf_dm_mhz = $&ugf_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "ugf_boostp_mhz = $&ugf_bp_mhz"
echo "ugf_boostn_mhz = $&ugf_bn_mhz"
echo "gain_dc_db = $&dc_db"
echo "boost_dc_db = $&boost_dc_db"
.endc
.end
