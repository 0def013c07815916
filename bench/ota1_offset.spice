ota1 input-referred offset with mismatch

* dc copies of the bench references
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vcm0 vcm_s 0 0.55
rcm vcm_s vcm 20
vci0 vci_s 0 0.30
rci vci_s vcmi 20
ib vdd ibias 10u
rib vdd ibias 20meg
xbias ibias vbp vbpc vbn vbnc vdd 0 bias

* cmfb held in its integrate phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xota inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b vdd 0 ota1
cl1 outp 0 0.5p
cl2 outn 0 0.5p

* servo: the inputs null the differential output, clipped to 20 mV so a failed operating
* point can't land on inputs of hundreds of volts
eerr err 0 vol='-50*(v(outp) - v(outn))'
einp inp vcmi vol='0.01*tanh(50*v(err))'
einn inn vcmi vol='-0.01*tanh(50*v(err))'

* the control node of the switched-capacitor cmfb is bench-biased to the level its capacitors hold
ecmfb cmfbdc 0 vol='v(vbp) + 0.5*(v(outp) + v(outn)) - v(vcm)'
rcmfb cmfbdc xota.ctl 100meg

.control
op
let out_mv = (v(outp) - v(outn))*1e3
let offset_mv = -(v(inp) - v(inn))*1e3
let cm_mv = (0.5*(v(outp) + v(outn)) - v(vcm))*1e3
* a point off the servo target, or on its clip, withholds the figure
if (abs(out_mv) < 0.1) & (abs(offset_mv) < 15)
  echo "offset_mv = $&offset_mv"
  echo "out_cm_mv = $&cm_mv"
else
  echo "ota1_offset: the servo did not null the output ($&out_mv mV), no figure"
end
.endc
.end
