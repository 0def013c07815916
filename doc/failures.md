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
