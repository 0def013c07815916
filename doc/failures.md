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
  it. The cause is still open.
- **Time step too small in the tracking bench at ss_cold_hv.** in_track stopped at 2.17 us at ss, -40 C and 1.32 V,
  with the trouble at vdd. No figure came from that crossing.
- **Integrator input common mode floating in reset.** Shorting gp to gn left the OTA input common mode to the charge
  on Ci1, which sat near the output common mode after power-up and pushed the PMOS pair toward cut-off. The reset
  also ties gp to VCMI now.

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
- **Both held decisions high at power-up.** At ss_cold the two SR latches of the quantizer came up set before the
  first clock, and the test-mode script refused the whole record. The logic is in reset then, so the script now
  judges dp and dn together only inside the summing window, as the logic does.
- **Per-cycle reset too slow at ss_cold.** The input-tracking bench reset both integrators in every p1 and read v1
  at the end of p2, which missed at ss_cold (40.6 dB, a 14% gain error). The reset transmission gate measures
  7 kohm at ss_cold, so it cannot clear Ci1 in the 6 ns it gets. The bench now reads the move of v1 across p2, which
  does not depend on what the reset leaves. Releasing the reset 4 ns before p1 ends instead was tried and stopped
  with "Timestep too small" at tt, so the release stays 1.5 ns before the clock falls.
