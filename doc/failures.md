# Design failures

Each entry is a failure met while designing, with its cause and its fix.

## OTAs and bias

- **Plain folded cascode short of 55 dB.** The sg13_lv NMOS reaches a gm/gds of only 20 to 30 at 0.2 to 0.3 V of
  drain voltage at any length, which held the NMOS side near 48 dB. The NMOS cascodes are now gain-boosted by a long
  PMOS follower driving a short, cascoded NMOS common-source stage.
- **Folding node wandering over corners.** The first booster (a long NMOS stage with a short PMOS follower) put the
  folding node anywhere from 0.20 to 0.36 V. A short NMOS against a long PMOS, whose thresholds track, holds it at
  0.20 to 0.24 V.
- **One diode for two pins.** vbn and ibias are separate pins, so one diode could not serve both. They are joined
  by an rhigh resistor that carries no DC current.
- **Mirror error from finger width.** The bias diode had narrower fingers than the sinks it mirrors, which gave 15%
  more sink current and moved the output common mode by 70 mV. Every mirror is now sized from one current density.
- **Sinks under their ratio.** The sinks ran 7% under their mirror ratio at their lower drain voltage, which pulled
  the ff_cold phase margin to 61 degrees. They are sized for 300 uA.
- **False gain points in the servo bench.** A servo gain of 4000 let the operating point land on inputs of 600 V and
  once gave a 17.6 dB point at ss_cold. The servo gain is 50, the inputs are clipped to 20 mV, and the bench
  withholds its figures when any point misses its swing by more than 1 mV.
- **Gate leakage on the CMFB bias path.** Biasing the control node through 1 Tohm in the gain bench left about
  20 mV of error from PMOS gate leakage. 100 Mohm fixed it.
- **Booster loops read by two voltage ratios.** Reading each booster loop as the product of two voltage ratios
  under current injection, gate to folding node and back, gave 75 degrees at 274 MHz for OTA1 at tt, and with the
  follower output in place of the folding node 61 degrees, against 71 degrees at 617 MHz from a Tian probe at the
  booster output. The cascode's gate capacitance couples the two ratios. The loop benches now move the cascode
  gates onto their own nets in a copy of the netlist and insert Tian probes there.
- **Booster offset.** The first offset run read a sigma of 1.24 mV against 1 mV. The booster's common-source device
  (1.5/0.13 um, about 9 mV threshold sigma) moves the folding node, and the input pair's output resistance turns
  that into 0.08 mV at the input per mV, half of the total. A longer device lowered the folding node to 0.15 V,
  because the short device's higher threshold sets that level. Two 2.6/0.13 um devices in series read 1.0 mV
  and with OTA1 scaled by 1.2 still 1.02 mV. The device is now three 3.9/0.13 um devices in series, which hold
  the folding node at 0.22 to 0.23 V over the corners with 7.8 times the area, and the sigma reads 0.82 mV.
- **ngspice control vectors.** Vectors made with `let` are lost when the next analysis starts, and `set gmin`
  collides with the simulator option of that name. The benches keep such values in string variables.

## Integrators and switches

- **sw_ron operating point.** Ideal current sinks on switches that are off at t = 0, and bootstrapped switch outputs
  floating into a cmim, stopped the operating point. The bench currents ramp with the supply, and 1 Gohm leaks hold
  the floating outputs.
- **Bottom plate below ground at turn-on.** The bootstrap capacitor's bottom plate dipped to -0.19 V at ff_cold
  while the gate charged. The top-plate charging PMOS went from 1 to 4 um, the boost capacitor from 50 to 75 fF, and
  the gate now discharges into the bottom plate instead of vss.
- **Top plate lifted before the gate.** A trial device from the bottom plate to the input lifted the top plate
  early and put 1.43 V across an oxide. The device was dropped.
- **Transmission-gate dead band at ss_cold.** A 1/2 um gate measures 115 kohm at 0.55 V, 1.08 V and -40 C. The
  transmission gate on the 0.1 pF nodes is 12/24 um (7.1 kohm).
- **Shared boost capacitor too small.** With four main switches on one bootstrap driver, a 10 um boost capacitor
  gave less gate drive at ss_cold than the single switch. It is 12 um (218 fF).
- **Static DAC logic too large.** Each unit needed four gate signals, so the DAC logic could not drop under about 66
  transistors. The enable moved onto four shared bus switches, so each unit needs only its level and its
  complement, and the switches were widened to keep the path resistance.
- **bsw4's bottom plate below ground.** The bsw fix reached bsw4 only in part. Its top-plate device stayed at 4 um
  against a boost capacitor three times larger, and the bottom plate dipped to -0.187 V at ff_cold at every turn-on
  while the gate charged. The top-plate device is 16 um and the device from the input to the bottom plate 4 um now,
  which gives -0.056 V at ff_cold and -0.137 V at ss_cold. A larger boost capacitor (15 um) lowered the resistance
  but deepened the dip at ss_cold to -0.151 V, so it was not kept. The row bsw_bottom_min holds both bootstrapped
  switches at -0.2 V.
- **Operating point only by the transient fallback.** res_ring held rst at its high level and both benches held
  the input at 0.55 V while the supply started from 0 V. Every switch is then off, so the OTA outputs, the CMFB
  capacitors and the bootstrap nodes are capacitor-only nodes held by junction and gate leakage alone. At ss_cold
  gmin and source stepping failed, and ngspice fell back to a transient operating point. The reset and the input
  now ramp with the supply, so every node starts at 0 V, and the operating point converges directly at all four
  corners.
- **Sampled input short of 70 dB at the fast, hot crossings.** in_track reads 68.3 dB at ff_hot_lv and 68.7 dB at
  ff_wcs_hot_lv. The error is one spur at a third of the clock rate (bin 48 of 144, -68.5 dBc), while the harmonics
  stay under -89 dBc. The same run with the former bsw4 sizes reads 68.0 dB, so the bottom-plate fix did not cause
  it. The spur was the read of v1 on the 0.25 ns grid of linearize (see the entry on the record's time grid).
  With the deck of commit b0e5238 the bench reads 89.8 dB at ff_hot_lv. ff_wcs_hot_lv has not been rerun.
- **Time step too small in the tracking bench at ss_cold_hv.** in_track stopped at 2.17 us at ss, -40 C and 1.32 V,
  with the trouble at vdd. The same stop at ss_cold came from steps of 0.5 ns across the summer reset delay (see
  the entry on rs). With the 0.1 ns steps of commit b0e5238 the crossing completes and reads 83.6 dB.
- **Integrator input common mode floating in reset.** Shorting gp to gn left the OTA input common mode to the charge
  on Ci1, which sat near the output common mode after power-up and pushed the PMOS pair toward cut-off. The reset
  also ties gp to VCMI now.
- **bsw4's boost lost to the drawn wiring and to its wells.** On the drawing of commit e08a9f2 the gate net of
  bsw4 carried 37 fF of wiring, the top plate 21 fF and the bottom plate 33 fF, against a 218 fF boost capacitor.
  xmtop and xmpass had their bodies on the top plate, each in an n-well of its own (41 and 30 um2). Neither PSP nor
  Magic's deck gives those wells' junction to the substrate, which the kit's ddnwpsub model puts at about 40 fF at
  0 V. sw_ron, with that wiring added to the bench as capacitors, read a least gate-to-plate voltage of 0.76 V at
  ss_cold, and 0.73 V with the well junction as well, where bsw4 alone read 0.92 V. Both devices now share one
  well (15 x 3.6 um, 27 fF at 0 V and 18 fF at 1.5 V), which the schematic carries as the kit's diode, and the
  boost capacitor is 22 um (0.73 pF). On the wiring of int1 as layout/core.py redraws it with these sizes (the gate
  53 fF, the top plate 29 fF), sw_ron reads 0.92 V at ss_cold. bsw got the same well diode, which took its boost
  at ss_cold from 0.89 to about 0.8 V, and its boost capacitor went from 7 to 9 um to bring it back. On that
  redrawn int1, with OTA1 extracted as well, in_track still reads 66.8 dB at ss_cold (signoff sim on commit
  4d06e90), but the loss has moved. A copy of the deck that also writes the plates shows the gate 0.92 to 0.97 V
  over the plate at the end of sampling, and the plates at the fall of p1 carry a second harmonic of -82.5 dBc and
  a third of -84.9 dBc across the pair, where the drawing of 4365d14 had -62.0 dBc of second. v1 carries a third
  harmonic of -68.0 dBc and a second of -75.7 dBc, so what is left is added in p2, with OTA1's output common mode
  at 0.39 V.
- **bsw4 held on into p2 (the cliff at a 4 um input device).** The in_track deck at ss_cold on the schematics of
  commit e08a9f2 read 83.6 dB with bsw4's input-to-bottom-plate device (xmin) at 3 um and 50.4 dB at 4 um (ngspice
  run by hand on signoff's deck). The plates sampled at the fall of p1 differ from a cubic fit to the input by
  only 0.05 mV rms at 3 um and 0.06 mV at 4 um. The loss comes at the turn-off. cksb turns on the bottom-plate device
  (xmbot) and the gate discharge (xmoff) at once, and the gate discharges into the bottom plate. The gate still
  holds xmin on, though, and xmin holds the bottom plate toward the input against xmbot. With xmin at 4 um
  against a 2 um xmbot the bottom plate stalled near 0.5 V, the gate fell slowly, and the main switches stayed on
  into p2 while the DAC drove the Cs1 plates. The delay from the rise of cksb until the gate falls to 0.3 V over
  the input reached 5.6 ns at the highest inputs, against 1.8 ns at 3 um, so the 3 um device was already close
  to the edge. The delay grows with the input level, which is why the loss showed as compression. The 22 um boost
  capacitor made it worse (2.1 ns at 0.8 V in sw_ron). xmbot is now 6 um, twice xmin, and sw_ron prints the
  turn-off time of both switches (off_bsw4_ns, 0.36 ns at ss_cold).

## Clock generator, summer and quantizer

- **Slow threshold bench.** The first quantizer bench took 3 to 4 s of CPU per cycle because about 170 PSP devices
  switch within 2 ns of each clock edge. It prints at 1 ns and takes ramps of 10 cycles at 4 mV per cycle.
- **Non-overlap and latch timing.** The first generator had 0.94 ns of non-overlap at tt, only 2.2 ns of rs at
  ss_cold, and lat falling after p1 rose. The delay cells are now L = 0.25 um, one NOR drives lat, and the rs delay
  is an rppd and cmim RC.
- **Time step too small at ss_cold.** The rhigh delay resistor stopped ss_cold at the rise of rs. It is rppd now.
- **Thresholds 2.5 mV high.** The first tap assumed 33 fF at qp, but the comparator inputs, reset switch and wire
  add 50 fF, so a0 is 0.167, not 0.177. The tap moved to 0.0919 Vref.
- **Decisions during the supply ramp.** lat follows p2 while the clock has not started, which gave random decisions
  in the mismatch run. The threshold script skips latch pulses before the supply is within 2% of its final value.
- **A held decision flipped by a long step.** With reltol = 1e-3 ngspice took one 0.84 ns step across the rise of
  rs, and a comparator that had decided flipped its held output. Every clocked bench limits the step to 0.5 ns.

- **Late decisions at ss_cold.** With the preamp tails on a local rppd bias the current fell to 3.5 uA at ss_cold.
  Mirrored from vbp, the tails carry 10 uA at every corner, but the 40 kohm loads then held da and db at 0.41 V at
  ss_cold, which left the latch's PMOS pair about 0.66 V of gate drive. The latch tail also kicked da and db up by
  0.2 V as it turned on. A decision 1 mV over the threshold took 1.94 ns from lat. The latch pair and its tail are
  twice as wide now, and 50 fF on da and db absorbs the kick. With 21 kohm loads the decision took 1.1 ns at
  ss_cold, but the preamp gain fell so far that the threshold sigma rose to about 8 mV at tt and two of 30 samples
  fell outside the bench's ramp. The loads are 31 kohm, which gives 1.16 ns at ss_cold. The ramps now span 36 mV
  at qp - qn, in 15 cycles.
- **Threshold tap moved to t = 0.75.** At t = 0.55 the ideal loop loses 4.5 dB when both thresholds move inward by
  three sigma of the quantizer row (58.4 dB against 62.9 dB peak, 32768 samples). At t = 0.75 it reads 61.7 dB
  nominal, 60.2 dB narrowed and 60.5 dB widened. The tap sits at 0.125 Vref above vrefn, and the threshold bench's
  ramps are centred on the new thresholds.

## Whole-modulator runs

- **CPU time.** The first whole-modulator run took about 19 s of CPU per clock cycle: about 480 PSP devices at
  10 us per evaluation, 3.3 Newton iterations per time point and 800 time points per cycle at reltol = 1e-4. int1
  went from 195 to 101 transistors (one bootstrap driver for the four units of a side, a smaller DAC), and the
  tolerance went to reltol = 1e-3.
- **Trapezoidal integration stopped.** With the trapezoidal method and reltol = 1e-3 the tm bench stopped with
  "Timestep too small" after 1.9 us at tt. Gear integration at the same tolerance runs.
- **Settling measured before the common mode settled.** The settling bench released its reset 7 cycles after the
  clock started, while both OTA outputs still sat 0.1 to 0.25 V above VCM, and its steps came out at a quarter of
  their size. The reset is now held for 30 cycles.
- **Settling window.** p2 of a cycle ends just after the next clock edge, so the first settling script found the
  previous p2's fall inside the cycle. The window now runs from the rise of p2 to its next fall.

## OTA settling and common-mode feedback

- **Cascode cut off while slewing.** The sinks (300 uA) carried less than the 400 uA tail, so a fully steered pair
  drove the folding node to about 0.88 V and clipped the booster for about 4.5 ns. The first integrator then took
  7.8 ns to settle at tt, with 7% overshoot. Each sink now carries about 385 uA against a tail of about 365 uA.
- **Slow vbn line.** The 22 kohm rhigh between ibias and vbn, against about 7 pF of sink gates, let the sink
  currents and the output common mode settle over about 7 cycles after power-up. It is a 300 ohm rppd now.
- **CMFB capacitors loading the integrating phase.** The sampling capacitors were shared in p2, while OTA1
  integrates. They are shared in p1 now, which also allows 200 fF capacitors.
- **Common mode latched high with a small controlled source.** With the top source split, the fixed part alone
  exceeded the cascode current, so the outputs sat at the rail with ctl above VDD. The fixed part is sized on its
  real current at 0.2 V of drain voltage, so the controlled part carries about 40%.
- **Gain lost at the edges of the swing.** The higher current brought the ss_hot gain to 54.2 dB. The PMOS cascodes
  (gm/ID 18.5), the NMOS cascodes (gm/ID 16), the pair (gm/ID 17) and the vbpc diode were resized for it.
- **CMFB switches off at ss_cold.** OTA1's output common mode sat at 0.13 to 0.28 V after 30 cycles at ss_cold, and
  the first integrator's gain collapsed (a 0.25 V step came out as 0.19 V, and the sampled input 10% low). The
  PMOS-only switches to vbp and ctl, near 0.53 V at ss_cold with their bodies at VDD, never conducted, so the
  switched-capacitor loop had no DC control. Every CMFB switch in both OTAs is a transmission gate now.
- **Common mode set by the refresh level.** With the SC CMFB clocked, OTA1's outputs settled 68 mV under VCM at
  the end of p2 at ss_cold on the schematic (ota1_cm of int1_settle). The sampling capacitors were refreshed to
  vbp, but ctl balances the top sources at another level: in the DC servo it sits 4, -29, -19 and +26 mV from vbp
  at tt, ss_cold, ss_hot and ff_cold. Charge balance puts the outputs at vcm + (ctl - vref)(1 + Cp/Cs), with Cp
  the wiring on sc1 and sc2. The sc side is now refreshed to cref, the output of a 1/16 replica of one half whose
  output drives its own control gate, so cref is the control voltage at balance. The sampling capacitors went
  from 40 to 160 fF to shrink Cp/Cs. The replica costs about 29 uA. Its loop, broken at the gate of its control
  device, has 33 to 39 dB of gain, a unity-gain frequency of 23 to 36 MHz and a phase margin of 89 degrees or more
  at the four corners, and the clocked benches start up from the supply ramp at all four.
- **Replica folding node low.** The replica's cascodes, first two 1.76 um devices (1/32 of the main cascode
  each), held its folding node 38 mV under the main one. The sinks sit near the edge of saturation, so the replica
  sink ran 2.8% under its ratio, and cref came out 8.8 mV above the balance point at ss_hot. At 2.2 um cref lies
  within 5 mV of it at the four corners. An input device with its gate on its own drain, in place of vbn, put cref
  1.6 to 10 mV high.
- **Common mode drift through p2.** With cref in place, ota1_cm still read 22.7 mV at ss_cold: the common mode
  rose in each p1 and drifted 14 mV down through p2. In p2, ctl holds its charge against about 1 pF of gates, so
  any charge that a switch leaves on ctl as p1 ends moves the output common mode by that charge over the two cc.
  The 8/16 um gates on ctl left about 5 mV there. Gates of 8/8 um turned the error over (46 mV at tt and 66 mV at
  ff_cold), and half-size dummies on ctl gained at most 2 mV. Gates of 2/2 um on ctl read 15.9 mV at tt and 25.6
  mV at ff_cold, and with cc doubled to 94 fF 11.8 and 19.7 mV, at a cost of about 0.15 ns of settling. Gates of
  1/1 um shared too slowly at ss_cold, where the common mode moved by up to 41 mV during the steps, and 2/2 um
  refresh gates left it 4 mV worse at ff_cold than 8/8 um. These trials ran the settling deck on copies of the
  netlist. As drawn, 2/2 um on ctl read 31.7 mV at ss_cold, during the steps, and 21.7 mV at ff_cold. With the
  NMOS at 4 um, which carries the share where ctl sits low, the drawing reads 12.8 and 25.4 mV. OTA1 keeps 4/2 um
  on ctl, 8/8 um on cref and 94 fF for cc.
- **Gain at the true common mode.** ota1_gain held ctl with the DC image of a refresh to vbp, so at ss_hot it
  measured the gain with the outputs 64 mV under VCM, where the upper swing has room. With ctl servoed to hold
  VCM and VCM +- 30 mV, the least gain at 1.08 V is 51.9 dB at ss_hot (55.7 dB at VCM), where it was 57.6 dB. At
  the top of the swing (0.73 V) the PMOS cascode has 0.11 V across it against a saturation voltage of 0.16 V, and
  the top sources 0.24 V against 0.19 V, so 1.08 V leaves too little room above VCM + 0.18 V. Trials on the
  schematic at ss_hot (least gain at VCM + 30 mV, signoff sim of ota1_gain): vbpc raised alone (the bias diode
  from 2.2 to 3.3, 4.4 and 6.6 um) gave 52.9 dB and then less, and at 3.3 um took the VCM - 30 mV case to
  56.1 dB; the cascodes 1.5 times wider gave 51.7 dB; the top sources 1.5 times wider gave 52.6 dB. Both 1.5
  times wider with the bias diode at 3.0 um gave 55.6 dB, and 58.5 to 60.2 dB at the other corners, with the
  phase margins kept. That change was withdrawn. The wider top sources on vbp carried 1.5 times the current
  at the same gate voltage, more than the sinks take less half the tail, so ctl could no longer balance the
  top: int1_settle read 137 to 444 mV of output common mode error in the check of commit 26b8cb6, and 524.6 mV at
  ff_cold on the schematic, where the previous sizes read 26.4 mV. The DC servo of ota1_gain hides this, since it
  drives ctl from an ideal source. More headroom at the top needs a lower saturation voltage at the same current,
  that is, the top sources on a gate of their own or a longer cascode stack at a higher supply, which this
  round left open.
- **Offset at the schematic row's edge.** Runs of the offset deck with mismatch on one group of devices at a
  time (30 seeds each) gave sigmas of 0.47 mV for the pair, 0.47 mV for the booster's common-source stack, 0.39
  mV for the sinks and 0.38 mV for the top sources. The pair is now 1.5 times wider, and ota1_offset reads 0.684
  mV at tt against 0.818 mV. A stack of six 7.8/0.13 um devices, four times the area at the same W/L, brought
  it to 0.612 mV, but it slowed the booster, and the drawn integrator then settled in 8.07 ns at tt and 7.79 ns at
  ff_cold, against 7.65 and 6.94 ns with the former stack. Sinks of four times the area (two 2 um devices in
  series at twice the width) took the booster loop to 54 degrees through their drain capacitance on the folding
  node. Neither was kept.
- **Both held decisions high at power-up.** At ss_cold the two SR latches of the quantizer came up set before the
  first clock, and the test-mode script refused the whole record. The logic is in reset then, so the script now
  judges dp and dn together only inside the summing window, as the logic does.
- **Settling tail from the end of the window.** At ss_hot the first integrator seemed to slow from 0.95 ns to 1.2
  to 1.6 ns after 7 ns, which looked like a booster doublet. Its decay after the slewing is one time constant
  (0.94 ns at ss_hot, fits from 3 to 6 ns into p2 agree within 0.01 ns). The settling script read the final value
  0.05 ns before the 50% fall of p2, but at the slow corners p2 starts to fall 0.07 to 0.13 ns before that point,
  and the summing-node switches then step v1 by up to 0.1% of the step. Against that shifted value the error
  decayed toward an offset. The final value is now read 0.2 ns before the 50% fall, which gave 8.05 ns at ss_hot
  and 7.69 ns at ss_cold for the same runs, against 8.40 and 8.30 ns. Ideal references took 0.05 ns off at ss_hot
  and an ideal common-mode loop 0.08 ns, so neither the reference and DAC settling nor the common mode is the cause.
  OTA1's main devices were then scaled by 1.2 at the same densities.
- **CMFB refresh slower than the phase.** The 2/4 um transmission gates measured 31 to 44 kohm at ss_cold, so the
  200 fF sampling capacitors took 9 to 16 ns against a 10 ns phase. The gates are 8/16 um and the capacitors 40
  fF, which gives 0.9 ns at ss_cold. The larger gates slow the fall of p2 by about 15 ps at the slow corners.
- **Per-cycle reset too slow at ss_cold.** The input-tracking bench reset both integrators in every p1 and read v1
  at the end of p2, which missed at ss_cold (40.6 dB, a 14% gain error). The reset transmission gate measures
  7 kohm at ss_cold, so it cannot clear Ci1 in the 6 ns it gets. The bench now reads the move of v1 across p2, which
  does not depend on what the reset leaves. Releasing the reset 4 ns before p1 ends instead was tried and stopped
  with "Timestep too small" at tt, so the release stays 1.5 ns before the clock falls.

- **Near decision lost at ss_cold.** With the thresholds at t = 0.75, the decision before the largest step of
  int1_settle already sits 2 to 9 mV past the lower threshold (-66.8 mV at ss_cold, decided in 0.97 ns, and
  -69.2 mV at tt). A summer input that moved the near case 5.1 mV or 2.6 mV nearer gave no decision at ss_cold
  (-61.6 and -64.2 mV) and at ss, 105 C with best-case passives, so the bench stopped. It moves 0.9 mV nearer
  now (-65.9 mV at ss_cold, decided in 1.04 ns). That placement held only for the schematic. With OTA1 and int1
  extracted, both decisions moved about 7 mV, and the large case's fell inside the dead zone (-62.1 mV at tt).
  A summer input computed from v1 and v2 through the summer's capacitor weights missed its target by 12 mV, as the
  summer attenuates by about 0.83 at qp - qn. The bench now sets the summer input with a servo that runs from 4 to
  10 ns into p1 and holds through the latch, so the large case decides 25 mV and the near case 3 mV past the
  threshold tap (-87.3 and -65.4 mV at tt on the schematic and extracted, -65.6 mV at ss_cold).

- **Sampled input lost to the record's time grid.** In the check of commit 490ab4b in_track read 67.4 dB at tt,
  71.0 dB at ss_hot and 66.1 dB at ff_cold (72.8, 73.1 and 73.7 dB at commit 1bbdfde). At tt the loss was one
  spur at fs/3 (bin 48 of 144, -69.3 dBc), with the harmonics at -86 dBc and below, and it sat in the value of v1
  read at the fall of clk. linearize had put the record on a 0.25 ns grid, on which a 100 ps clock edge is placed
  up to 0.1 ns off, and a clock period of 83 1/3 grid steps repeats that error every three cycles. v1 is still
  settling from the reset at that instant, at 1.8 mV/ns with this round's OTA1 and 0.9 mV/ns with the OTA1 of
  commit 9080c34, so the read moved by up to about 0.2 mV. Each of this round's OTA1 changes undone alone gave
  68.0 dB (main devices at the earlier sizes), 69.0 dB (one booster device) and 69.3 dB (2/4 um CMFB switches and
  200 fF capacitors) at tt, and the same tt run written on the simulator's own time points read 82.9 dB with no
  spur. OTA1 was therefore left as it is, and the bench writes the simulator's points. The runs of commit b0e5238
  read 84.8 dB at tt, 83.8 dB at ss_hot and 81.4 dB at ff_cold.
- **Tracking bench stopped where rs rises.** in_track stopped at ss_cold with "Timestep too small" at 3.05 us,
  with trouble at node vdd, 4.2 ns after the clock fell. ngspice had let its steps grow to 0.45 and 0.5 ns while
  the rc-delayed edge in clkgen crept through the inverter ahead of the rs NAND, and the next step, across the
  NAND's switching, could not be completed. The bench holds its steps to 0.1 ns now, which costs about 17% more
  CPU at tt, and ss_cold completes.
- **Sampled input compressed at ss_cold.** With the run complete, in_track reads 50.4 dB at ss_cold (the deck of
  commit b0e5238), with a gain error of -0.71%, a third harmonic at -51 dBc and a fifth at -60 dBc. The charge
  sampled on Cs1 is linear to -100 dBc, so the loss is in the transfer to v1. OTA1's gain falls to about 46 dB at
  the peaks of the tone (1.1 mV between the summing nodes for 0.229 V at v1, against about 60 dB near zero). Its
  output common mode settles at 0.486 to 0.489 V at the end of p2 (from cycle 18 on), 61 to 64 mV under VCM, so the
  lower output reaches 0.362 V there. The top sources balance with ctl at 0.501 V against 0.526 V at vbp, so even a
  complete share would leave the common mode 25 mV under VCM. The share is not complete either. At the end of p1
  ctl sits 1.7 mV above the output common mode, where the refreshed capacitors hold 23.5 mV below it, as the 40 fF
  capacitors move ctl only about a third of the way against Cc and the control gates. In p2 the common mode drifts
  down by another 17 mV. The OTA1 of commit 9080c34 reads 49.3 dB there too, and 2/4 um CMFB switches with 40 fF
  capacitors read 50.9 dB, so neither this round's OTA1 nor the CMFB switch size causes it. Fixed top sources
  widened from 97.75 to 115 um, to lift the point where ctl balances, read 50.7 dB, so that is not the fix either.
  At ss, -40 C and 1.32 V the same deck reads 83.6 dB, so the loss comes with the 1.08 V supply. The cause is the
  resize of bsw4 for its bottom plate (top-plate PMOS 4 to 16 um, input-to-bottom-plate NMOS 2 to 4 um, and its
  10.9 fF bottom-plate estimate removed). With bsw4 of commit 1bbdfde put back, the same deck reads 82.3 dB at
  ss_cold (-0.23%), and with int1 and dac3 of that commit put back instead it reads 49.1 dB (signoff sim at
  ss_cold on commit cd899d5 with those files replaced). Trials on the circuits of commit bf79a2b with one device changed at a time
  (signoff sim, in_track at ss_cold and sw_ron at ss_cold and ff_cold) separate the two. With the input-to-bottom-plate
  NMOS back at 2 um and the 16 um top-plate PMOS kept, in_track reads 82.3 dB and bsw4's bottom plate -0.195 V at
  ss_cold and -0.087 V at ff_cold. The top-plate PMOS at 8 um gives -0.206 V at ss_cold and at 4 um -0.261 V, so it
  stays at 16 um. At 3.5 um the input device gives 79.6 dB and -0.167 V at ss_cold, so the loss sets in between
  3.5 and 4 um. The cause, a turn-off race, was found later (the entry on bsw4 held on into p2). The input device is 3 um now (commit
  730e73a), which reads 85.4, 83.6, 84.1 and 81.7 dB at tt, ss_cold, ss_hot and ff_cold, and puts the bottom plate
  at -0.094, -0.175, -0.116 and -0.074 V. At the four crossings it reads 83.5 to 92.0 dB, with the bottom plate
  no lower than -0.167 V.

## Simulation settings

- **Settling bench stopped by its own time limit.** A 20-minute limit given to int1_settle, below signoff's
  default of 30, stopped all four corners when the whole configuration ran with the drawn cells, as the bench
  shares the cores with tm's twelve processes. The limit was removed, and tm's was raised from 75 to 120 minutes
  and in_track's from 30 to 60, since with the drawn cells each tm fraction passed 25 CPU-minutes under that load.
- **Servo node without a DC path.** The integrator of the summer-input servo in int1_settle was a capacitor fed
  only by a behavioural current, and ngspice reported a singular matrix at that node before gmin stepping. A
  1 Gohm resistor to ground gives it a DC path; at ss_cold the operating point still takes gmin stepping (not the
  transient fallback) in the check of commit 948632f.
- **typ never gave a figure.** The deck held `.meas` lines beside a control block that calls `run`, so ngspice in
  batch mode simulated it a second time after the control block. The second run found the Icarus design spent and
  the run was void, and the `let` lines could not read the `.meas` results. The power is now measured by `meas`
  commands inside the control block, with the record's limits passed in by `.csparam`, and no deck that runs from
  its control block has `.meas` lines.
- **Time step too small with xtrtol.** Any XSPICE device makes ngspice cut trtol to 1, which doubles the time
  points of every whole-modulator run, and `set xtrtol=7` restores the default. With it, the test-mode runs at
  ss_cold stopped at 1.069 us (+1/2) and 1.506 us (-1/2), both 3.96 ns after the clock fell, with a time step of
  6.25e-22 s and no node named. A rerun that saved the clock generator's nodes showed the last accepted steps
  growing to 0.40 ns while the RC-delayed edge crept through the long-channel inverter, and the stop came where
  that inverter turned the rs NAND. Two short inverters were put after it to square the edge. Both ss_cold runs
  then completed (sums +64 and -63, as at trtol 1), but the +1/2 run at tt stopped at 1.985 us, and a 325-cycle
  normal-mode record at tt at 1.714 us, each about 3.2 ns after the clock fell, at the rise of rs again. With
  xtrtol = 3 the same record stopped at 1.922 us, 2.9 ns after the fall. The extra inverters were taken out.

  The stop is a Newton failure, not a refusal by truncation error. The reported step is the minimum step (1e-11 of
  the 0.5 ns maximum, 5e-21 s) divided by 8, which is the cut ngspice makes when Newton fails. No node is named,
  as happens when a device rather than a node voltage flags the non-convergence. Runs of tm +1/2 with every node
  saved (commit 90a2761 with xtrtol 7) stopped at 0.777 us at ss_cold and at 2.963 us at tt. In both, and in every
  other stop examined, the last accepted steps grow to 0.42 to 0.50 ns while the RC node ramps, and the last
  accepted point has dl at 0.23 to 0.39 V and rising, with nothing else moving fast. The step that follows carries
  the whole reset (dl, rn, rs and the summer's switches) and fails, and so does every shorter retry, down to the
  minimum step. ngspice starts each retry from the failed iterate, and the PSP devices take their voltages from it
  rather than from the last accepted point, which is the likely reason no retry recovers. No earlier rs edge came
  near a stop, as the smallest accepted steps of every run lie at the clock's own edges.

  The logic is not needed for the stop. A copy of tm +1/2 with the logic's outputs from voltage sources runs at
  trtol 7 without any XSPICE device, and it stopped at 1.213 us at tt, 3.0 ns after the clock fell, in the same
  way (it completed at ss_cold). The same copy at tt completed with the summer's reset tied off, and with 100 fF
  on rs to slow its rise. With the logic in place, limiting the bridges' input steps (`convstep` and `convabsstep`
  at 1e3) still stopped at 2.298 us at ss_cold. In the first 1.25 us of the copy at tt, the step that takes rs
  through half the supply is 31 ps in the median and never over 0.21 ns at trtol 1, against 163 ps in the median
  and up to 0.5 ns at trtol 7, so at trtol 1 the reset never falls in one long step.

  A trial of tm and typ at xtrtol 7 with the step held to 0.2 ns keeps the reset out of a single step with the
  circuit unchanged. With that setting (commit 5a37b34, on a side branch) none of the tm fractions run stopped, and their
  sums lie within one count of those at trtol 1 on commit 90a2761 (table below). The zero fractions at ss_hot and
  ff_cold were not run, and ff_cold +1/2 had not ended when this was written. A fraction took 4.3 to 6.4 s of CPU
  per clock cycle on a loaded machine, against about 7 s at trtol 1 (18 to 20 CPU-minutes a fraction). A 325-cycle
  copy of typ at tt (256 samples, tone in bin 3) took 5.8 s per cycle against 8.6 s at trtol 1 on the same
  machine, and drew 1.716 mW both ways.

  | corner | trtol 1 (90a2761) | xtrtol 7, 0.2 ns (5a37b34) | CPU per fraction |
  |---|---|---|---|
  | tt | 0, +63, -64 | 0, +63, -64 | 710, 720, 917 s |
  | ss_cold | 0, +64, -63 | 0, +64, -64 | 914, 693, 952 s |
  | ss_hot | 0, +64, -63 | not run, +64, -63 | not run, 936, 889 s |
  | ff_cold | 0, +63, -63 | not run, not finished, -64 | not run, not finished, 1032 s |

  The short typ copy does not show that the SNDR agrees within 0.5 dB. Its decisions agree for the first 97
  recorded samples and then part, where the quantizer input sat 0.007 and 0.025 of full scale from the upper
  threshold. While they agree, v1 of the two runs differs by up to 0.6 mV and v2 by up to 7 mV. Its band holds
  only 5 bins, so the SNDR was read over 2 MHz instead (45.8 dB at trtol 1, 51.8 dB with xtrtol), but 200 runs of
  the ideal loop on such records, each with -80 dBFS of input noise, spread with a standard deviation of 2.4 dB.
  The comparison needs the 1024-sample record run both ways. At 5.8 s a cycle a whole typ (1094 cycles) would take
  about 105 CPU-minutes, so the setting alone does not bring typ under the check's 75 minutes. The setting is
  therefore not adopted: its SNDR test on the whole record and three of the twelve fractions are not run, and it
  would not put typ in the check. Every deck stays at trtol 1. The whole typ at trtol 1 on commit 90a2761
  (`make typ`, tt) took about 160 CPU-minutes, 8.8 s a cycle.

- **typ too long for the check at trtol 1.** With typ in the main configuration and the test-mode fractions run one
  after another, the check of commit 490ab4b on 8 cores had passed 115 minutes with typ at 92 CPU-minutes and still
  running, against the 120-minute limit. typ went back to `signoff/long/typ.toml` and `make typ`, and the
  fractions run at once again. It returned to the main configuration with the reset chain and xtrtol 7 below.
- **Reset delay on an inverter chain, still stopping.** The rppd and cmim delay of rs was replaced by a chain of
  long-channel inverters ahead of a short one that drives the rs NAND. With six stages at L = 1 um and the 1/2 um
  rs driver kept, a 14-cycle normal-mode run at ss_cold and xtrtol 7 stopped at 0.590 us, 3.9 ns after the clock
  fell, as with the RC. The last accepted step (0.19 ns) took dl from 0 to 0.79 V, and the step that followed,
  which carried rn, rs and the summer's switches, failed down to the minimum step. Raising Newton's iteration limit
  (itl4 = 40) made no difference, and that run took exactly as many iterations as the plain one, so no time point
  had needed more than the default 10. A 0.5/0.5 um pull-up on rs, which spread its rise over about 1.1 ns (10 to
  90%) at ss_cold, let the same run complete, and the chain was shortened to four stages at L = 1.2 um.
- **Supply ramp stopped by a weak rs pull-up.** The weak pull-up stopped a 325-cycle copy of typ at trtol 1 at
  57 ns, during the supply ramp. The chain holds dl low until VDD reaches about 0.65 V, and rs then crept up
  through the weak device to 0.51 V at 0.68 V of supply, with the summer's switches half on, before the step that
  failed. The 512-sample copy, which differs only in the tone and its phase, passed the ramp, and the RC delay
  passed it on the same deck. rs now rises through a 2 um pull-up and a 20 kohm rppd (1.1 to 1.4 ns from 10 to
  90% at ff_cold and tt) and falls through the NMOS alone. That deck passes the ramp at trtol 1, and the 14-cycle
  run at ss_cold completes. So does the four-stage chain with the plain 2 um pull-up, so that run does not show
  the resistor to be needed. It is kept because the only fixes seen to clear the stop at the rise of rs (the weak pull-up here, and
  100 fF on rs earlier) both slow that rise.

  The reset's timing from 19-cycle normal-mode runs at xtrtol 7, with OTA1 and int1 extracted, is below. The
  window runs from the 50% rise of rs to the 50% fall of p2, and the last column is the largest qp - qn left 50 ps
  before p2 falls. The RC was not run at ss_hot.

  | corner | lat to rs, RC (ns) | lat to rs, chain (ns) | window, RC (ns) | window, chain (ns) | qp - qn left, chain (mV) |
  |---|---|---|---|---|---|
  | tt | 3.13 to 3.22 | 3.32 to 3.48 | 7.10 | 6.83 | 0.067 |
  | ss_cold | 4.04 to 4.15 | 3.91 to 4.03 | 6.09 | 6.21 | 0.40 |
  | ss_hot | not run | 4.95 to 5.26 | not run | 4.99 | 0.34 |
  | ff_cold | 2.42 to 2.55 | 2.37 to 2.46 | 7.80 | 7.89 | 0.013 |

  rs thus starts at least 2.37 ns after lat, against the 2 ns of the clock phase table, and leaves the summer at
  least 4.99 ns to reset.

- **xtrtol 7 against trtol 1.** With the reset chain, `set xtrtol=7` is in the tm and typ decks. tm at xtrtol 7
  (each fraction as its own signoff sim, with the 0.5/0.5 um pull-up of commit d94e07b and again with the
  resistor of commit dc495d0) gave exactly the sums of the check of 44e6a2b at trtol 1 with the RC delay, at all
  four corners, and the logic passed every test. A fraction took 288 to 360 s of CPU
  with the kit load, 1.8 to 2.2 s a clock cycle, against over 25 minutes at trtol 1 in that check.

  | corner | trtol 1, RC (44e6a2b) | xtrtol 7, chain (d94e07b) | xtrtol 7, chain and 20 kohm (dc495d0) |
  |---|---|---|---|
  | tt | +1, +64, -63 | +1, +64, -63 | +1, +64, -63 |
  | ss_cold | 0, +63, -63 | 0, +63, -63 | 0, +63, -63 |
  | ss_hot | 0, +63, -63 | 0, +63, -63 | 0, +63, -63 |
  | ff_cold | 0, +64, -63 | 0, +64, -63 | 0, +64, -63 |

  Two 582-cycle copies of typ at tt (512 samples, tone in bin 3, the circuits of commit d94e07b) read 65.86 dB at
  trtol 1 and 67.07 dB at xtrtol 7, against 64.80 dB for the ideal loop on the same input, and 1.7589 and
  1.7588 mW. They took 2574 and 1308 s of CPU (4.4 and 2.25 s a cycle, 374 and 179 accepted time points a cycle).
  The decisions of the two runs agree for the first 304 recorded samples (368 cycles after the reset), with v1
  within 0.14 mV and v2 within 1.7 mV 0.5 ns before each clock edge, and 44% of the later ones differ. The 1.2 dB
  comes from those last 208 samples and exceeds the 0.5 dB agreement set as the test. It is within the
  record's own spread, though: on the ideal loop with the same input, -60 dBFS of noise added from sample 304 on changes
  25% of the later decisions and spreads the SNDR with a sigma of 2.0 dB, and two such records differ by more
  than 0.5 dB 85% of the time and by more than 1.2 dB 61% of the time. Noise of -80 dBFS changes only 2% of them
  (sigma 0.11 dB). A 256-sample pair was started but its trtol 1 run is the one that stopped on the supply ramp
  (entry above), and its band holds too few bins for the SNDR in any case. The 0.5 dB agreement is therefore not
  shown on one record, and a pair of 1024-sample records was not run. The setting is kept because the bitstreams
  agree exactly for 368 cycles, the twelve tm sums do not move, and the power agrees within 0.1 uW. The whole typ at
  xtrtol 7 on the circuits of commit d94e07b read 64.63 dB (63.93 dB for the ideal loop) and 1.7586 mW, in 40.8
  CPU-minutes with the kit load (2.24 s a cycle).

- **The check's processes outnumbered its cores.** tm's command started its three fractions and the model's block
  runs as seven ngspice processes at once at each corner, while signoff counts the command as one run, so the check
  of commit 6fb8e3c held about 20 processes on 8 cores for its first 23 minutes. typ, which sets the check's time,
  took 69 minutes of wall time there for about 41 of CPU, and the check took 73 minutes. tm and the model bench
  now run their decks one after another, so each run of signoff holds one core. The check of commit d0dad6c took
  48 minutes, with the same figures in every row.
- **tm stopped again where rs rises.** With the substrate ties under OTA1's folding sinks (2.1 fF more wiring on
  vss), tm's -1/2 run at tt stopped with "Timestep too small" at 1.23472 us, 3.4 ns after the clock fell, at a
  step of 6.25e-22 s, naming the leakage diode of a bsw4 well, whose top plate sat at VDD. The run stopped at the
  same time when repeated alone, and also with itl4 = 100 or gmin = 1e-13. Copies with the step held to 0.2 ns,
  with trtol 1, with reltol 5e-4, with rshunt = 1e13 or with abstol = 1e-11 completed, each with the sum -63.
  Beside one another on the machine the 0.2 ns copy took 8.1 minutes, reltol 5e-4 9.8 and trtol 1 14. tm holds
  its step to 0.2 ns, which keeps the reset out of a single step as in the trial of commit 5a37b34 above. Of the
  three settings that tighten the integration it is the cheapest; rshunt adds a path the circuit lacks and abstol
  eases a tolerance. typ keeps 0.5 ns, and completed in the same check.

## Layout

- **Buried-layer width at the well taps.** The ntap1 cell draws its own 1.48 um nBuLay, and the DRC deck also
  derives nBuLay from every NWell 1 um in from its edge. Where the two met, the union had steps that failed NBL.a.
  Each PMOS well now reaches at least 1 um beyond the taps' nBuLay on every side, so the derived layer covers it.
- **Latch-up distance in wide PMOS.** A tap at one end of the 30 um tail device left its far fingers more than
  20 um from a well tie (LU.a). Every PMOS has a well tap at each end.
- **Latch-up distance in wide NMOS.** Each NMOS had one substrate tie, at its left end, so the folding sinks' 57 um
  of N+ active reached up to 58 um from a tie, against the 20 um of LU.b. The kit's deck passed them, since it
  flags only active that lies wholly beyond the reach. An NMOS whose active reaches more than 18 um from its end
  tie has a row of ties under its source bus, about 11 um apart and strapped to that tie in Metal1.
- **Via pads under the minimum area.** Pads of 0.3 by 0.3 um on lone vias failed the 0.144 um2 area of Metal2 and
  Metal4 (M2.d, M4.d). They are 0.39 by 0.39 um.
- **Top metal off the 5 nm grid.** The 9.075 um cmim put the top-plate exits on a 2.5 nm centre, and rounding the
  edges separately made TopVia1 0.415 um wide (TV1.a) and left slivers of TopMetal1 (TM1.a, TM1.b). Centres are
  snapped before the edges are drawn.
- **Narrow top plate on the small cmim.** The kit's cell draws TopMetal1 only 1.26 um wide on the 1.9 um Cg plate,
  under the 1.64 um of TM1.a. The exit strip covers that plate at the 0.125 um inset of the large units.
- **Unused ports without a label.** int1 passes p1b and p2b on without using them, so LVS found no labelled shape
  for them. Each unused port gets a short labelled Metal5 pad.
- **Coupling between long tracks.** In the first drawing of int1 every net ran on a channel track to a column of
  trunks, 0.4 um from its neighbours. Extraction gave 26 fF from sp to v1n, 17 fF from cgp to sn against the
  5.7 fF of Cg, and about 14 fF from each Cs1 plate to sp, and the short tracking bench (int1_track, tt) read
  29.6 dB with a gain error of +6%. Every other track and trunk is now a ground shield.
- **Bootstrap lost to the wiring.** With shields but the devices packed by type, the bootstrap gate net ran the
  height of int1 and carried 225 fF against the 218 fF boost capacitor, and int1_track read 11.3 dB with a gain
  error of -70%. Each sub-circuit now has rows of its own, so its inner nets stay in one row (the gate is 55 fF).
- **Ground load of the shields.** At a 0.7 um track pitch the shields put 274 fF on gp and 272 fF on sp. The
  pitch is 1.2 um for tracks and 1.5 um for trunks, which gives 158 fF on each.
- **Longer tracks on one side of each pair.** With trunks in name order, the ap trunks lay 12 um further out than
  the an trunks, so ap0 carried 183 fF against 158 fF on an0. The two sides of a pair now sit on neighbouring
  trunks. In OTA1 the folding sinks filled a row each and yn reached a second row (110 fF on yn, 62 fF on yp), so
  the sinks are split and crossed in two rows and every differential pair of OTA1 shares one row.
- **Tracking bench read during OTA1's start-up.** int1_track read 35.3 dB at ss_cold with a gain error of -13.9%
  on the drawing of commit 90a2761, and a copy of the same deck on the schematics read 45.2 dB (it stops with
  "Timestep too small" at 673 ns, after its last sample). OTA1's output common mode rises from near 0 V after the
  supply ramp and reaches its level only about 12 cycles after the clock starts at ss_cold, while the record
  began at cycle 6. The first three samples came out at 35%, 65% and 85% of their value on the schematic as well.
  The record now starts at cycle 14, which costs about 8 more cycles of simulation.
- **Bootstrap and clock gate loaded by the wiring.** On the same drawing at ss_cold the boosted gate of bsw4
  stood 0.65 to 0.76 V above the input during p1, against 0.93 to 0.95 V on the schematic. The gate net carried
  57 fF and the capacitor's top plate 37 fF of wiring, mostly to the shields on both sides of every track. The
  clock gate's output cks carried 145 fF, so its series PMOS pair took about 2.5 ns to raise it and the switch
  closed about 3 ns into p1. Shields now stand only beside the summing nodes, the outputs, the Cs1 and Cg plates,
  the input and the DAC buses. The clock lines keep a free track from their neighbours, and the other tracks
  share the channel at 1.2 um. Trunks run over the transistor rows, so they start beside the capacitor array.
  The bootstrap drivers are ordered so that the gate and top-plate nets cross few devices, and the clock gate
  sits between the two drivers. At commit d9eddfe the gate carries 36 fF, the top plate 21 fF and cks 77 fF.
- **Cross coupling between the two sides.** With the plate trunks interleaved (ap0, an0, ap1, an1, ...) and no
  shield between them, each an trunk lay beside the next ap trunk (7 to 13 fF between ap1 and an2) and the p
  side's VREFN bus beside the n side's VREFP bus (40 fF), while the mirrored pairs had none. The plate and bus
  trunks are shielded as well now, so no net of one side couples to the other. On trial drawings the second
  harmonic did not move with it (-63.0 against -64.7 dB at ss_cold, -67.3 against -68.2 dB at ss_hot), so its
  cause is not found.
- **Tracking of the drawn integrator.** With the record from cycle 14, int1_track reads 72.3 dB at tt,
  60.0 dB at ss_hot and 70.5 dB at ff_cold at commit d9eddfe, and stops with "Timestep too small" at 381 ns at
  ss_cold. The schematics read 72.1 dB at ss_hot and 72.5 dB at ff_cold on the same bench. At ss_hot v1 starts
  to move about 1 ns later in p2 than on the schematic and still creeps by 1 mV per ns when it is read.
  Stripping wiring capacitance from the extracted int1 at ss_hot (a trial drawing, not committed, which read
  59.1 dB) located the loss: all of it removed gave 72.8 dB, only the clock, clock-gate, bootstrap-driver and
  DAC control nets 64.8 dB, only the summing nodes, outputs and Cg plates 61.2 dB, only the DAC buses 59.2 dB
  and only the Cs1 plates 58.9 dB. It is therefore settling in p2, slowed by the clock lines and the summing and
  output loads, and not the sampling itself. Commit 972321e kept a free track between the summing nodes and
  outputs and their shields, which took 25 to 30 fF off each, and read 56.7 dB at ss_cold and 61.1 dB at ss_hot
  but only 68.5 dB at tt and 66.9 dB at ff_cold. Two circuit changes were tried on the drawn int1 and not kept:
  bsw4's gate discharge to ground instead of the bottom plate (the gate then falls 3.1 ns after the clock at
  every input, against up to 5.1 ns, but ss_cold read 54.3 dB against 54.6 dB for a similar trial drawing
  without it), and a bottom-plate device and clock gate three to four times wider (54.9 dB). The slow corners
  are open.
- **OTA1's common mode at ss_cold.** Extracted, OTA1's outputs settle near 0.39 V at ss_cold against 0.49 V on
  the schematic. The sampling capacitors of the CMFB are refreshed between vcm and vbp, and their vbp-side nets
  (sc1, sc2) carry about 80 fF of wiring to ground against the 40 fF capacitors. Each share in p1 then also pulls
  ctl toward vbp, so the output common mode settles at about vcm + (ctl - vbp) (1 + Cp/Cs), and the 25 mV by
  which ctl sits under vbp at ss_cold grows about 3.7 times. A trial OTA1 drawing with shields only beside its
  inputs and folding nodes cut the CMFB nets' wiring by half (sc1 from 108 to 43 fF) but read 69.6 dB at tt and
  54.8 dB at ss_cold on int1_track, so OTA1 kept its drawing. The refresh level is now a replica of ctl at
  balance (see the entry on the refresh level under the OTAs).
- **Settling of the drawn integrator.** With OTA1 and int1 extracted, int1_settle reads 8.75 ns at tt and
  9.16 ns at ss_hot (6.27 and 8.40 ns on the schematic). Each summing node carries about 240 fF of wiring (gp
  184 fF in int1 and 54 fF at the OTA1 input), joined by sp (158 fF) in p2, and each output about 340 fF (200 fF
  in int1 and 146 fF in OTA1), mostly to the ground shields. That lowers the feedback factor and loads the
  output. At commit d9eddfe, with both cells extracted through a copy of the main configuration that gives them
  their layouts, int1_settle gives no figure at tt or ss_hot. The decision before the second step falls just
  inside the dead zone (-62.1 mV at qp - qn at tt, -63.5 mV at ss_hot, where the schematic gives -69.2 and
  -70.2 mV), so the bench stops on y = 0 where it expects -1. Read from the same records, the first step
  (cycle 31) settles in 7.58 ns at tt and 8.76 ns at ss_hot, against 5.52 and 7.43 ns on the schematic. The
  extracted runs took 884 and 800 CPU-seconds against 431 and 348 for the schematic. On the drawing of 4365d14
  (the same copy of the configuration, commit 12309bf) the bench stops the same way. The decision before the
  second step reads -60.1 mV at tt and -61.8 mV at ss_hot, and the first step settles in 7.23 ns at tt and
  8.67 ns at ss_hot. With the summer input servoed (see the entry on the near decision) the bench gives its
  figure on that drawing: 7.23, 8.61, 8.70 and 6.13 ns at tt, ss_cold, ss_hot and ff_cold (signoff sim on commit
  7f87b54), so the drawn integrator misses at both slow corners. This is open.
- **Resonator coefficient on the drawing.** With int1 extracted, res_ring reads 665.8 kHz at tt, 654.9 kHz at
  ss_cold, 656.4 kHz at ss_hot and 676.9 kHz at ff_cold (commit 7f87b54), against 576.5 kHz on the schematic, so the
  drawn g is about 33% high. Cg is only 5.7 fF, and the extraction puts 1.69 fF between sp and cgp and 2.58 fF
  between sn and cgn, which stand in parallel with it (sqrt(1.37) = 1.17 accounts for the rise). The Cg plates
  must be drawn with that wiring counted, or kept apart from the Cs1 plate nets. This is open.
- **OTA1's offset on the drawing.** With OTA1 extracted, 30 fixed-seed samples give a sigma of 1.09 mV at tt
  against the 1.0 mV row, where the schematic gave 0.818 mV with the same seeds. The merged netlist scales the
  kit's mismatch by each device's whole area, as the schematic does, but the samples draw in another order, and a
  30-sample sigma has a spread of about 13%. The row has no margin either way. This is open.
- **Ideal wire loads in the schematic.** LVS refuses the ideal wire-load and bottom-plate capacitors (cw_ and cb_)
  as elements that cannot be drawn. They were removed once both cells were drawn, since the extracted netlist
  carries the wiring and the cmim bottom plates.
- **Extracted cells in the main configuration.** With ota1 and int1 extracted in every bench, int1_settle missed at
  tt, and Magic's netlist lists every finger as a device (506 devices against 124), which doubled the CPU time of
  int1_settle (9.6 against 4 to 5 CPU-minutes). layout/merge.py now folds the fingers that share their gate, bulk
  and channel nets, model, width and length into one instance with m set to their count, and averages their
  junction areas and perimeters, so m times each is the fingers' total. m also scales the kit's mismatch by the
  whole area. The wiring capacitors stay as Magic wrote them. OTA1 goes from 341 fingers to 44 transistors and int1
  from 228 to 102. The merged OTA1 gives the gain of Magic's netlist to the digits printed (59.5452 dB at
  tt), and the merged netlists simulate in the schematic's time (int1_settle at tt in 6 min 23 s of wall time
  against 6 min 48 s for the schematic, run side by side). signoff takes them through
  the extracted key, after its own LVS of each against the schematic.
- **Clock, control and DAC bus lines run to the trunk column.** At commit 730e73a every net that left its row
  ran a track across the row to the trunk column at the right of int1. p1d and p1db carried 139 and 141 fF of
  wiring, each DAC bus 134 to 156 fF, cks and cksb 77 fF, gp 159 fF, sp 132 fF and v1p 175 fF. int1_track read
  62.7 dB at ss_hot (gain error -0.67%) and 57.1 dB at ss_cold (-0.47%), so the 3 um bsw4 device does not bring
  ss_cold back on the drawing. The clock, clock-gate, control, reference and DAC bus nets now take a trunk beside
  their own terminals, placed where their tracks are shortest and clear of the capacitor plates and the column
  (commit 3965cf9). The column starts right of the widest capacitor plate instead of the widest row that holds
  one, the summing nodes and outputs take its trunks nearest the array, and the row of summing-node and output
  switches ends at the column (commit 42c52d5). That left p1d at 63 fF, p1db at 60 fF, the buses at 46 to
  53 fF, gp at 120 fF, sp at 94 fF and v1p at 137 fF, and int1's wiring fell from 3,563 to 2,408 fF.
  int1_track read 68.8 dB at ss_hot (-0.30%) and 61.5 dB at ss_cold (-0.24%) at commit 42c52d5, and v1 reached
  5% of its step 0.35 ns earlier in p2 at ss_hot.
- **Free track beside the shields of the summing nodes and outputs.** A free track between gp, gn, sp, sn, v1p
  and v1n and their shields, with the resonator switches moved from above the bootstrap drivers to just above the
  DAC units, left gp at 110 fF, sp at 82 fF, v1p at 128 fF, p1d at 55 fF and p2d at 24 fF (int1 2,400 fF in all).
  int1_track read 69.3 dB at ss_hot (-0.13%) and 61.5 dB at ss_cold (-0.09%) at commit 4365d14, and this is
  the drawing kept. At tt and ff_cold it reads 78.2 dB (+0.23%) and 82.8 dB (+0.29%) at commit 4be0e29, whose
  tree is that of 4365d14. Narrowing those tracks from 0.3 to 0.2 um took only 1.5 fF off each, so it was not
  simulated or kept.
- **Resonator switches beside the DAC enable row.** Placing the resonator switches between the DAC's enable row
  and its units, so that the units sit next to the bootstrap drivers, shortened the Cs1 plate trunks by about
  4 fF each. With gn and v1n also moved to the outer trunk of their pairs (commit 7261ccd), int1_track read
  68.5 dB at ss_hot and 62.0 dB at ss_cold, and the second harmonic at ss_hot changed sign. With gp and v1p back
  outside (commit b7c2682) it read 68.8 dB at ss_hot and 62.0 dB at ss_cold. Neither was kept, since both read
  below 69.3 dB at ss_hot, and the drawing of 4365d14 was restored (commit 4be0e29).
- **Free lanes beside the trunks of the summing nodes and outputs.** A free lane on each side of the gp, gn, sp,
  sn, v1p and v1n trunks, within their guards, took 5 to 8 fF off each but pushed the Cs1 plate trunks 18 um
  further out (6 fF more on each plate). int1_track read 69.4 dB at ss_hot and 61.2 dB at ss_cold (commit
  f04d6ed), which is within what small redraws move it, so the change was taken out again.
- **Distortion left on the drawn integrator.** A scratch copy of int1_track that also writes the clock, plate and
  bootstrap nodes was run on the drawing of 4365d14 (same SNDR at ss_hot and ss_cold). p2 rises 1.46 ns after the
  clock's fall at ss_hot and the DAC enable follows at 2.1 ns. v1 reaches 5% of its step about 3.2 ns and 99% about
  7.9 ns after the fall, and the record reads it at 9.4 ns. At ss_hot the residual is mostly third harmonic (-66.6
  dBc, against a second of -70.0 dBc), still falling by about 2.8 times for every 2 ns later it is read, so p2
  settling limits that corner. At ss_cold the second harmonic of the v1 step (-63.6 dBc) already stands on the Cs1
  plates at the fall of p1 (-62.0 dBc across the pair). Alone, the plates carry -51.3 dBc (ap0) and -47.4 dBc (an0).
  The boosted gate stands 0.77 to 0.84 V above the plate over the signal there, against 0.93 to 0.95 V on the
  schematic in the record above, so the switch resistance follows the input. With the taps low, in p1 each ap plate
  is joined through its unit NMOS to the side's VREFN bus and each an plate through its unit PMOS to the VREFP bus,
  so the two sides see different switch junctions. That would explain why an distorts more, but it was not tested.
  The outputs' common mode sits at 0.43 V at ss_hot and 0.40 V at ss_cold, against 0.55 V for vcm. Both slow corners
  are open.
- **No LVS or extraction of int1 with the well diodes.** With the kit's ddnwpsub in bsw4, signoff stopped every
  bench that holds int1 ("the schematic of int1 has no .subckt ddnwpsub"), since it reads only the kit devices it
  lists. The isolbox it does read, with its inner p-well on the n-well, gives the same capacitance (26.9 fF at 0 V
  and 18.1 fF at 1.5 V for 15 x 3.6 um, in both forms, from a transient ramp at tt), so the schematics carry that.
  Magic can't extract an isolbox, though, and signoff's LVS then turns to the kit's KLayout deck, which finds none
  in the drawing. signoff extract stopped `make netlists`, and signoff/core.toml failed lvs and pex on int1. The
  diodes stand for junctions of wells that are drawn anyway (under xmtop and xmpass), so they are no device of the
  drawing. `make layout` now writes a copy of the schematics without them (build/nowell), core.toml matches the
  drawing against that copy, and layout/merge.py adds the diodes back to the merged netlists that the main
  configuration simulates. core.toml then passes DRC, LVS and extraction on both cells. Its own benches simulate
  Magic's netlists, which carry no well junction.
- **Two layout runs at once broke each other.** With the resonator fault beside the cascode fault, signoff built
  both patched copies at the same time, and one build stopped in the kit's pcell library, which writes and deletes
  fixed file names in the temporary folder while it loads (FileNotFoundError for /tmp/bondpad_code_pre.py). The
  check of commit 74233e8 failed on it, where the check of 44e6a2b, with the same two faults, had passed.
  layout/core.py now gives the pcell run a temporary folder of its own, and the drawn cells come out with the same
  polygons, labels and references.

## Behavioural model

- **A negative g stopped the model bench.** With Cg on its own side's v2 plate the zeros leave the unit circle,
  and the zero frequency (arccos of 1 - g b2 / 2) read NaN, so the bench ended with an error instead of a low SNDR,
  which counts as a crash and not as a caught fault. The zero frequency now reads 0 where g b2 is negative, and the
  ring's g comes from 2r - a1 of the linear prediction, which holds whether the ring oscillates or not.
- **A short ring read g 2% under res_ring.** The first model ring fitted 25 cycles after the kicks and read a
  growing ring at ss_cold (decay -0.21% a cycle) and g = 0.00719 against 0.00735 from res_ring's 654.9 kHz. It now
  rings for 38 cycles and fits while v2 stays under 90% of OTA2's clip level, which reads g within 1.5% of
  res_ring's f0 at ss_cold and ss_hot. The model does not report the decay of its short ring, which res_ring
  measures.
- **The model package hidden in pytest.** The cocotb bench's cycle model (tests/logic/model.py) shadowed the model
  package once pytest collected tests/. tests/conftest.py keeps pytest out of tests/logic, which holds no pytest
  tests.

## Documents

- **The documents said that the rest of the range holds.** The pending list, the README and the datasheet gave
  OTA1's gain and the first integrator's settling as met away from the slow corners. The check judges typical
  transistors only at 27 C and 1.2 V, and the crossings page held fast transistors at 105 C and 1.08 V from an OTA1
  before the present one and its common-mode window, and judged int1_settle on the schematic alone. Extracted and
  run at 105 C and 1.08 V, OTA1's gain misses at VCM + 30 mV with typical and fast transistors, and the settling
  misses with typical ones, from the causes given under their rows. The documents now say so; the circuits are
  unchanged.
