* bench supply, references, bias current and clock, each through a source impedance
* the supply ramps up over 100 ns and the clock starts at 200 ns

.param tramp=100n tclk0=200n fclk=48e6 tedge=100p
.param vcm_ref=0.55 vrefp_ref=0.80 vrefn_ref=0.30 vcmi_ref=0.30 ibias_ref=10u

.subckt supply vdd
vsup src 0 pwl(0 0 {tramp} {vdd})
rsup src vdd 0.5
cbyp src 0 10n
.ends supply

.subckt refs vcm vrefp vrefn vcmi
* references ramp with the supply and sit behind 20 ohm with off-chip decoupling
vcm0 vcm_s 0 pwl(0 0 {tramp} {vcm_ref})
vrp0 vrp_s 0 pwl(0 0 {tramp} {vrefp_ref})
vrn0 vrn_s 0 pwl(0 0 {tramp} {vrefn_ref})
vci0 vci_s 0 pwl(0 0 {tramp} {vcmi_ref})
rcm vcm_s vcm 20
rrp vrp_s vrefp 20
rrn vrn_s vrefn 20
rci vci_s vcmi 20
ccm vcm 0 1n
crp vrefp 0 1n
crn vrefn 0 1n
cci vcmi 0 1n
.ends refs

.subckt ibias ibias vdd
* 10 uA from a cascoded current source, modelled as an ideal source with 20 Mohm across it
ib vdd ibias pwl(0 0 {tramp} {ibias_ref})
rib vdd ibias 20meg
cib ibias 0 1p
.ends ibias

.subckt clock clk vdd
* 48 MHz square wave, 100 ps edges, 50 ohm source
vck src 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rck src clk 50
.ends clock

.subckt sine vinp vinn amp=0 freq=1e6 phase=0
* differential sine at 0.55 V common mode, amp is the differential peak
* each side has a 50 ohm source impedance, phase in degrees, the tone starts at tclk0
vp sp 0 sin({vcm_ref} {amp/2} {freq} {tclk0} 0 {phase})
vn sn 0 sin({vcm_ref} {-amp/2} {freq} {tclk0} 0 {phase})
rp sp vinp 50
rn sn vinn 50
.ends sine
