* an ota in a dc servo at vcm with its load
* dc copies of the bench references, whose ramps read zero at an operating point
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

* servo: the inputs follow the error through a lowpass far below the measurement frequency,
* clipped to 20 mV so the operating point can't settle on inputs of hundreds of volts
vtgt tgt 0 0
eerr err 0 vol='50*(v(tgt) - v(outp) + v(outn))'
rsv err slow 1g
csv slow 0 1
vac acin 0 dc 0 ac 1
einp inp vcmi vol='0.5*(0.02*tanh(50*v(slow)) + v(acin))'
einn inn vcmi vol='-0.5*(0.02*tanh(50*v(slow)) + v(acin))'

* The control node of the switched-capacitor cmfb is bench-biased to the level its capacitors
* hold when refreshed to vbp (cmgain 1). A deck can raise cmgain to hold the output common mode
* at vcm + cmoffset instead, whatever the refresh level.
vcmgain cmgain 0 1
vcmoffset cmoffset 0 0
ecmfb cmfbdc 0 vol='v(vbp) + v(cmgain)*(0.5*(v(outp) + v(outn)) - v(vcm) - v(cmoffset))'
rcmfb cmfbdc xota.ctl 100meg
