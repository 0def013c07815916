# runreso

runreso is a fully differential, second-order switched-capacitor delta-sigma modulator with a tri-level quantizer.
It is the receive ADC of a wireline transceiver on IHP SG13G2 (sg13_lv devices), running from 1.2 V (1.08 to
1.32 V, -40 to 105 C) at 48 MHz for a 1 MHz band, an oversampling ratio of 24. Its target is 58 dB peak SNDR.

A small feedback g around the two integrators makes them a resonator, which moves the zeros of the
noise-transfer function from DC to fB/sqrt(3), 0.577 MHz. With unit integrator gains g = 2 - 2 cos(2 pi f0 / fs)
= 0.005709, drawn as a 5.7 fF capacitor against the 1 pF integrating capacitor (g = 0.005705, f0 = 0.5772 MHz).
The input also feeds forward through a passive capacitive summer at the quantizer input, so the integrators carry
only shaped quantization error. The loop is

    v1[n+1] = v1[n] + b1 (x[n] - y[n] Vref) - g v2[n]
    v2[n+1] = v2[n] + b2 v1[n+1]
    u[n]    = x[n] + c1 v1[n] + c2 v2[n]
    y[n]    = sign(u[n]) where |u[n]| > t Vref, else 0

with b1 = 0.5, b2 = 1, c1 = 2, c2 = 1.989 and t = 0.75. Full scale is Vref = VREFP - VREFN = 0.5 V differential.
The thresholds sit at t = 0.75 rather than 0.55 because the quantizer row allows 12 mV of offset sigma on each,
which narrows the dead zone by up to 51 mV at three sigma. On the loop equations (32768 samples, peak over -6 to
-2 dBFS) t = 0.75 reads 61.7 dB nominal, 60.2 dB narrowed and 60.5 dB widened, where t = 0.55 reads 62.9, 58.4
and 61.6 dB.

## Block diagram

    vinp,vinn --+--> int1: Cs1 (4 units a side), Ci1, Cg, bsw4, dac3 <--> ota1 --v1--+--> int2 <--> ota2 --v2--+
                |          ^ yp,yn              ^ v2 through Cg                 |                         |
                +----------|------------------------------------> ffsum <-------+-------------------------+
                           |                                        | qp,qn
                           +----------- quant: two preamp and StrongARM comparators <- lat
                                        dp,dn (held) --> tm_ctrl (SystemVerilog, co-simulated)
    clk --> clkgen --> p1 p1d p2 p2d lat rs and complements     ibias --> bias --> vbp vbpc vbn vbnc

| block | file | contents |
|---|---|---|
| ota1, ota2 | `cir/ota1.spice`, `cir/ota2.spice` | folded cascode, PMOS input pair, gain-boosted NMOS cascodes, switched-capacitor common-mode feedback (in OTA1 refreshed to a replica of the control voltage at balance) |
| int1 | `cir/int1.spice` | Cs1, Ci1, Cg, bootstrapped input switches (`cir/bsw4.spice`), tri-level DAC and test taps (`cir/dac3.spice`), reset |
| int2 | `cir/int2.spice` | Cs2, Ci2 and switches |
| ffsum | `cir/ffsum.spice` | passive summer C0 : C1 : C2 = 1 : 2 : 1.989, bootstrapped x path (`cir/bsw.spice`) |
| quant | `cir/quant.spice` | two comparators (`cir/cmp.spice`) at +-t a0 Vref, preamp tails mirrored from vbp, return-to-zero yp and yn, latched dp and dn |
| clkgen | `cir/clkgen.spice` | non-overlapping phases, latch clock and summer reset |
| bias | `cir/bias.spice` | mirrors of the 10 uA bench current |
| top | `cir/dsm.spice` | the modulator with the test-mode logic through d_cosim bridges |
| logic | `rtl/tm_ctrl.sv` | test-mode controller |
| layout | `layout/core.py` | the drawn core: OTA1 with its common-mode feedback, int1's switches and cmim array |

Switch cells shared by the integrators and the summer are in `cir/sw.spice`.

## Results

The rows are judged at tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C). OTA1 and
int1 are simulated as drawn, from their extracted netlists (capacitance only, with the well diodes of the
schematic added), in every bench of both configurations. The other blocks are schematics of sg13_lv transistors
with the kit's resistors and capacitors, so signoff's own table marks the rows of `signoff/runreso.toml` that hold
them as schematic (a 'tool:' row on the pending list). The model's rows take their parameters from block runs on
the same cells. The figures come from `.ci/run` in a clean clone of commit 7b247d6 (both configurations side by
side, typ included, 59 minutes on 8 cores), whose circuits and drawing the present commit keeps, and which ended
SIGNOFF OPEN for both configurations. The planted fault ota1_unboosted_cascode is on the pending list, because ota1_gain
misses at ss_hot without it. The [datasheet](doc/datasheet.md) gives the figures of the same check and of `make sndr` on its parameters.

| row | limit | tt | ss_cold | ss_hot | ff_cold | netlist | status |
|---|---|---|---|---|---|---|---|
| tm_mean, test-mode mean error (%FS) | 2.0 | 0.78 | 0.78 | 0.78 | 0.78 | extracted | met (note 1) |
| typ_sndr, SNDR of the typ record (dB) | 54 | 63.09 | | | | extracted | met in the check (note 2) |
| power, VDD and references (mW) | 2.0 | 1.800 | | | | extracted | met in the check (note 2) |
| ota1_gain, least gain over 0.6 Vpp at 1.08 V and VCM +- 30 mV (dB) | 55 | 57.9 | 57.5 | 51.9 | 59.5 | extracted | missed at ss_hot, and at 105 C with typical and fast transistors, open (note 3) |
| ota1_cm, OTA1's output common mode against VCM, settling bench (mV) | 30 | 15.2 | 12.8 | 3.5 | 25.4 | extracted | met |
| ota1_cm_track, the same in the tracking bench (mV) | 30 | 13.8 | 13.0 | 3.4 | 23.4 | extracted | met |
| int1_settle, 0.1% settling, worse of two cases (ns) | 8.0 | 7.65 | 8.45 | 8.68 | 6.94 | extracted | missed at ss_cold, ss_hot, and at 105 C and 1.08 V with typical transistors, open (note 4) |
| ota1_pm, differential phase margin (deg) | 60 | 70.9 | 72.2 | 71.6 | 69.2 | extracted | met |
| ota1_cmfb_pm (deg) | 45 | 110.2 | 105.6 | 106.3 | 114.4 | extracted | met |
| ota1_boost_pm, worse booster loop (deg) | 60 | 73.6 | 76.1 | 74.3 | 74.8 | extracted | met |
| ota2_pm (deg) | 60 | 81.4 | 82.2 | 82.5 | 78.6 | schematic | met |
| ota2_cmfb_pm (deg) | 45 | 102.0 | 104.5 | 103.6 | 102.4 | schematic | met |
| ota2_boost_pm, worse booster loop (deg) | 60 | 65.8 | 72.4 | 66.4 | 66.5 | schematic | met |
| quant_offset_upper, sigma of 30 samples (mV) | 12 | 4.70 | | | | schematic | met, tt only |
| quant_offset_lower, sigma of 30 samples (mV) | 12 | 4.00 | | | | schematic | met, tt only |
| ota1_offset, sigma of 30 samples (mV) | 1.0 | 0.715 | | | | extracted | met (note 5) |
| res_ring_f0, resonator zero (kHz) | 550 to 605 | 666.1 | 654.4 | 657.8 | 676.7 | extracted | missed, open (note 6) |
| res_ring_decay, per cycle (%) | 0.2 | 0.033 | 0.056 | 0.063 | 0.035 | extracted | met |
| in_track_sndr, sampled input over Nyquist (dB) | 70 | 85.4 | 71.6 | 76.1 | 86.7 | extracted | met (note 7) |
| int1_track_sndr, drawn int1 (dB) | 70 | 85.0 | 67.4 | 77.9 | 85.4 | extracted | missed at ss_cold, open (note 7) |
| bsw_bottom_min, lowest bootstrap bottom plate (V) | -0.2 | -0.090 | -0.153 | -0.101 | -0.074 | schematic | met (note 8) |
| logic_bench, logic_reset | 0 | 0, 0 | | | | RTL | met |
| flow_routed, flow_setup, flow_hold | 0 | 0, 6.19 ns, 0.098 ns | | | | routed | met |
| sndr_model, peak SNDR, worst of three dead zones (dB) | 58 | 60.02 | 60.19 | 59.37 | 60.25 | model | met (note 9) |
| model_match, model against transistors in test mode (%FS) | 1.0 | 0 | 0.78 | 0.78 | 0.78 | model | met (note 1) |

1. Sums of 0, +64 and -63 at tt, ss_cold and ss_hot and +1, +64 and -63 at ff_cold, with the logic passing every
   test. The model's sums are 0, +64 and -63 at tt and 0, +63 and -63 at the other three corners.
2. typ runs at tt only (the specification's typical condition) in the same check: sndr_db 63.09 dB against
   ideal_sndr_db 63.93 dB for the loop's equations on the same record, so 0.84 dB of implementation loss, with
   v1 and v2 peaks of 0.221 and 0.359 V. The power is 1.800 mW, 1.775 mW of it from VDD. One record's phase says
   little about the 58 dB row, which the model judges over phases and dead zones (note 9).
3. ota1_gain servos ctl so that the outputs' common mode sits at VCM - 30 mV, VCM and VCM + 30 mV. At ss_hot it
   reads 58.1, 55.7 and 51.9 dB there, on the schematic and as drawn alike (the extraction adds capacitance only).
   At the top of the swing the PMOS cascode runs out of headroom at 1.08 V. It also misses at VCM + 30 mV at 105 C
   and 1.08 V with typical and fast transistors, which the four corners leave out. The attempts are on the pending
   list and in the design failures. The phase margins come from the same check.
4. settle_ns counts from the 50% rise of p2 to the last exit from a 0.1% band of the step, with the final value
   read 0.2 ns before the 50% fall of p2. The bench servos the summer's input so that the decision before each
   step sits 25 mV or 3 mV past the lower threshold, whatever the integrators' levels. On the schematics the
   figures are 5.50, 7.00, 7.42 and 4.42 ns (signoff sim on commit f023c31). The wiring on the summing nodes and
   outputs costs the rest.
5. The schematic reads 0.684 mV with the same seeds (signoff sim on commit f023c31), and read 0.818 mV before
   OTA1's pair was widened by half. The drawing before the substrate ties under the folding sinks read
   0.703 mV (check of commit d0dad6c). Magic's netlist lists the devices in an order that follows the drawing,
   and the ties changed it, which moves the seeded draws between devices and is the likely reason for the change.
6. The drawn g is about 33% high: the extraction puts 1.69 and 2.58 fF of wiring in parallel with the 5.7 fF Cg
   on each side.
7. int1_track is a 16-sample copy of in_track at 9 MHz in `signoff/core.toml`, on Magic's own netlists, which
   carry no well junction. On the schematics in_track reads 85.1, 83.0, 84.6 and 82.6 dB with the new bsw4
   (signoff sim on commit 4d06e90), and 73.3 dB at ss_cold with the new OTA1 as well (commit f023c31).
8. sw_ron simulates bsw and bsw4 alone, from their schematics, with bsw4's wiring as layout/core.py draws it
   added as capacitors. Its least boosted gate-to-plate voltage reads 1.023, 0.919, 0.923 and 1.120 V for bsw4
   and 0.980, 0.886, 0.883 and 1.070 V for bsw, and bsw4's gate falls within 0.26, 0.36, 0.38 and 0.20 ns of
   the turn-off.
9. The model bench of the same check. `make sndr` on the parameters of that check (65536 samples) read a peak
   of 59.57, 59.86, 59.72 and 59.82 dB, the worst of the three dead zones, against 61.80 dB for the ideal loop.
   See the behavioural model below.

The switch on-resistances printed by sw_ron at tt, ss_cold, ss_hot and ff_cold (commit 730e73a) are 0.56, 0.88,

The switch on-resistances printed by sw_ron at tt, ss_cold, ss_hot and ff_cold (commit 730e73a) are 0.56, 0.88,
0.88 and 0.42 kohm for the input switch (bsw4), 0.61, 0.98, 0.96 and 0.45 kohm for the summer's input switch, and
0.53, 9.32, 1.34 and 0.25 kohm for the 8/16 um gates of OTA1's CMFB (against the 40 fF capacitors of that commit). Without mismatch the
quantizer thresholds measure +62.7 and -60.5 mV at qp - qn at tt (quant_offset at commit 889d98c), against
+-62.6 mV nominal at t = 0.75.

## Layout

![OTA1 (left) and int1 (right), drawn by layout/core.py](doc/core.png)

`layout/core.py` draws OTA1 with its common-mode feedback, and int1's switches and cmim capacitors, from the
kit's PCells with gdstk. It reads every device's w, l and fingers from `cir/ota1.spice` and `cir/int1.spice` when
it runs, so a resize redraws without an edit. Devices stand in rows, one sub-circuit to a row where it fits, and
each row has a channel of horizontal tracks above it. In OTA1 every net leaving a row takes a vertical trunk in a
column beside the rows, and every other track and trunk is a ground shield. In int1 only the capacitor plates,
summing nodes, outputs and supplies use the column, which starts next to the capacitor array, while the clock,
control, reference and DAC bus nets run on short trunks beside their own devices. Shields stand only beside the
summing nodes, the outputs, the Cs1 and Cg plates, the input and the DAC buses, with a free track between the
summing nodes and outputs and their shields. OTA1's input pair is common-centroid (ABBA over two rows) with dummies
at both ends, and its folding sinks are crossed the same way. Every PMOS has a well tap at each end and every NMOS
a substrate tie at its left end. An NMOS whose active reaches more than 18 um from that tie (the folding sinks) has
a row of ties under its source bus as well, so that no part of a transistor's active lies over 20 um from a tie of
its own kind. The kit's deck flags only a piece of N+ active that lies wholly beyond a tie's 20 um (LU.b), so
`tests/test_layout.py` reads the drawn cells against the rule's text, every part within reach. Cs1 and Ci1
interleave in a four-row cmim array, with Cg beside it. `make picture` redraws `doc/core.png` with
`layout/picture.py`.

`signoff/core.toml` checks both cells with KLayout's DRC and netgen's LVS (against the schematics less their well
diodes, which `make layout` writes to build/nowell), extracts them with Magic (capacitance
only) and simulates OTA1's gain row and a short tracking bench on the extracted netlists, with the other blocks
as schematics. `make netlists` takes Magic's netlists and merges each device's fingers into one instance
(`layout/merge.py`), and the main configuration and `make typ` simulate OTA1 and int1 from those. Magic extracts
no well junction, so the merge also adds the well diodes of the schematic (the shared wells on the bootstrap
top plates).

| cell | area | size | wiring capacitance |
|---|---|---|---|
| ota1 | 111,887 um2 | 269.5 x 415.2 um | 3,403 fF |
| int1 | 103,096 um2 | 173.3 x 594.9 um | 2,525 fF |

The areas and wiring totals are from `signoff run signoff/core.toml --only lvs,pex` on commit 64148e1, and the
sizes from `make layout` there.

## Test mode

With tm_en high the input switches stay open and the summer's input path is held at zero. Each Cs1 unit k
samples VREFP or VREFN by tp[k], which gives x = 0, +FS/2 or -FS/2. The logic starts a test on the synchronised
rise of tm_en and takes tm_sel there, holds both integrators in reset for 4 cycles, waits 12 and sums y = dp - dn
over 128 cycles. It passes when the sum lies within 2 counts of 128 times the fraction.

| tm_sel | fraction | tp[3:0] | expected sum |
|---|---|---|---|
| 00 | 0 | 0011 | 0 |
| 01 | +1/2 | 0111 | +64 |
| 10 | -1/2 | 0001 | -64 |
| 11 | invalid, fails at once | 0011 | |

tm_sel may change only while tm_en is low. done, pass and fail clear while tm_en is low. dp and dn high together
end a test with fail.

| port | direction | meaning |
|---|---|---|
| clk, rst_n | in | 48 MHz clock, asynchronous reset (low holds int_rst and clears all state) |
| tm_en, tm_sel[1:0] | in | test enable and fraction, asynchronous to clk |
| dp, dn | in | latched quantizer decisions |
| tp[3:0] | out | test taps of the four Cs1 units |
| int_rst | out | integrator reset |
| done, pass, fail | out | test result |

## Behavioural model

The model in `model/` steps the loop equations above sample by sample, in volts (`model/loop.py`), with one
function for each effect: the integrator pole that finite OTA gain leaves, int1's settling in p2 (slewing, then a
single time constant over the window left after its delay), int2's settling, clipping of v1 and v2 at the swing
each OTA holds, the thresholds referred to u, and kT/C noise of every sampling capacitor with OTA1's in-band noise,
from a seeded generator. The gain error of finite gain is not added, because the measured b1, b2 and g already
carry it. Capacitor ratio error is carried by the measured coefficients in the same way.

The parameters come from block runs at the same corner (`model/blocks.py`), which the model bench and tm make for
themselves through the cells that signoff supplies.

| run | blocks | parameters |
|---|---|---|
| `bench/model_ring.spice` | int1, ota1, int2, ota2, clkgen, bias | a y = +1 kick in p2 of cycle 30 (b1_dac and int1's step: slew rate, delay, time constant, window), an x = +FS kick sampled in cycle 31 (b1, and int2's step), and a 38-cycle ring fitted by linear prediction while v2 stays under 90% of OTA2's clip level (g b2 = 2r - a1, which holds whether the ring oscillates or not) |
| `bench/model_ota.spice` | ota1 or ota2, bias | DC gain at VCM in the servo of ota1_gain, the swing where the gain has fallen 20 dB from its peak (the clip level), and OTA1's input noise from .noise over 1 kHz to 1 MHz, beside a .noise of one rppd resistor against 4kTR |
| `bench/model_summer.spice` | ffsum, quant, clkgen | both thresholds as the x at which the decision changes with v1 = v2 = 0, so referred to u, and the summer's gain d(qp - qn)/dx at the latch |
| the cells' netlist | int1, int2, ffsum | the drawn capacitors, c1 = C1/C0, c2 = C2/C0 and g as drawn (Cg/Ci1) |

The model bench writes the parameters to params.json in its run folder, prints each of them, and then sweeps a
coherent tone (the odd bin nearest 234 kHz, 32768 samples after 256 warm-up samples, Hann window) from -12 dBFS in
1 dB steps until the SNDR has fallen 10 dB under its peak. sndr_peak_db is the least of three peaks: the thresholds
as measured, and the dead zone narrowed and widened by three sigma of its width. Each threshold may hold the
quantizer row's 12 mV sigma at qp - qn, so the width's sigma is 17 mV there, and each threshold moves by
3 x 17 mV / 2 divided by the summer's gain, about 0.15 V at u. The ideal loop is swept in the same way.

The figures below come from the check of commit 44e6a2b (`.ci/run` in a clean clone).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sndr_peak_db, the worst case (dB) | 59.86 | 60.34 | 59.75 | 59.64 |
| narrowed, nominal, widened (dB) | 59.86, 61.69, 60.30 | 60.36, 61.86, 60.34 | 59.75, 61.26, 60.53 | 59.64, 61.45, 60.30 |
| amplitude of the worst case's peak (dBFS) | -1 | -2 | -7 | -6 |
| v2's peak there (V) | 0.663 | 0.573 | 0.266 | 0.302 |
| overload, 10 dB under the peak (dBFS) | 0 | 0 | 0 | 0 |
| g measured (f0) | 0.00756 (663 kHz) | 0.00724 (648 kHz) | 0.00738 (655 kHz) | 0.00779 (673 kHz) |
| OTA1 and OTA2 gain (dB) | 64.8, 74.0 | 58.9, 67.1 | 61.5, 69.0 | 66.4, 77.0 |
| int1's time constant, slew rate, delay | 0.91 ns, 0.24 V/ns, 1.15 ns | 0.89 ns, 0.16 V/ns, 1.55 ns | 1.00 ns, 0.17 V/ns, 1.65 ns | 0.90 ns, 0.28 V/ns, 0.87 ns |
| v1 and v2 clip levels (V) | 0.61, 0.66 | 0.54, 0.57 | 0.46, 0.47 | 0.63, 0.72 |
| thresholds at u (V) | +0.371, -0.375 | +0.363, -0.367 | +0.363, -0.367 | +0.379, -0.383 |
| noise in the band, estimate (uV rms, SNR at the peak) | 41.6, 77.6 dB | 36.9, 77.6 dB | 48.0, 70.3 dB | 36.1, 73.8 dB |
| test-mode sums, model (transistors) | 0, +64, -63 (+1, +64, -63) | 0, +63, -63 (0, +63, -63) | 0, +63, -63 (0, +63, -63) | 0, +63, -63 (0, +64, -63) |
| model_match (%FS) | 0.78 | 0 | 0 | 0.78 |

The ideal loop reads 60.55, 61.83 and 61.22 dB for the narrowed, nominal and widened cases with the same
estimator. The drawn g is 0.005705 against 0.005733 from the closed form (with the measured b2 at tt), which
costs 1.5e-6 dB on the linear loop's noise-transfer function. On the simulated loops the loss is below what one
record resolves: -0.19 dB for the ideal loop and 0.03 to 0.12 dB for the model at tt, ss_cold and ss_hot (the
mean over 16 tone phases 4 dB under overload, closed-form g against measured g). At ff_cold the model loses
0.66 dB, since the measured g is 36% high there. The measured g is 27 to 36% above the drawn ratio at every
corner, from the wiring that the drawing puts in parallel with Cg, the same fault that res_ring_f0 reports. The
leakage of 55 dB OTA gain fills the notch at f0 but costs tenths of a dB, and several dB only at ten times g.

`make sndr` repeats the sweep with 65536 samples from -40 dBFS to overload at every corner, from the parameter files
of the last check, into build/sndr/sndr.csv and `doc/sndr.png`. The model's tests (`tests/test_model.py`) cover the
zeros at f0, the ideal SQNR at a gain of 1e9, leakage, a dead band from an offset, clipping, settling, a negative
g, the worst of the three cases and a garbled parameter file.

## Set-up

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its d_cosim support, Icarus Verilog,
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy, scipy, matplotlib, pytest, cocotb and gdstk, a
Python with KLayout's module in `PYTHON_EXE` (for the kit's PCells), and the
sign-off command `signoff`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off.

    make typ        # the whole modulator in normal mode at typical, one ngspice process of about 40 minutes
    make layout     # draws ota1 and int1 into build/layout
    make netlists   # Magic's netlists of ota1 and int1 with each device's fingers merged, for the main configuration
    make extract    # signoff run signoff/core.toml: DRC, LVS, extraction and the rows on the drawn cells
    make crossings  # the shortest bench of each block at the crossings of the ranges, into doc/crossings.md
    make check      # unit tests, then signoff run on every configuration in signoff/, side by side
    make model      # the model's tests, then its bench at tt
    make sndr       # the model's long records at every corner, from the parameters of the last check
    make datasheet  # doc/datasheet.md and its plots, from the last check, make sndr and make typ

`make tables` sweeps the sg13_lv devices at the four corners into `tables/` and sizes the OTA and bias devices
from them into `doc/sizing.md`. `.ci/run` installs the Python packages into `build/venv`, builds the logic, runs
`make check` and prints `signoff/pending`, the list of every row, block and fault that is not met or not built yet.

## Benches

Every bench is a plain ngspice deck under `bench/` run by `signoff`, except tm, model, the two loop benches, logic and
flow, which are commands. The bench supply, references, bias current and clock come from `bench/refs.spice`, each through a
source impedance with real edges, and every whole-circuit bench starts from a supply ramp. Measurement scripts are
in `meas/`, with their tests in `tests/`.

| bench | what it runs | figures |
|---|---|---|
| tm | the whole modulator in test mode, one process for each fraction, beside the model's block runs and its own test-mode sums at the same corner | err_pct, the three sums, logic_passes, the model's sums, match_pct |
| model | the model's block runs at the corner (`model/blocks.py`), then the model's SNDR sweeps | every parameter, sndr_peak_db and the model's other figures (see the behavioural model) |
| typ | the whole modulator in normal mode, 64 warm-up cycles, 1024 samples of a -3 dBFS tone in bin 5, Hann window, at tt only (`make typ` runs it alone) | sndr_db, ideal_sndr_db, loss_db, power_mw, v1_peak_v, v2_peak_v, int_rst_max_v |
| ota1_gain | OTA1 in a DC servo at 1.08 V, ctl servoed to hold the output common mode at VCM - 30 mV, VCM and VCM + 30 mV | gain_min_db over a 0.6 Vpp swing at all three, and the least at each (gain_min_below_db, gain_min_vcm_db, gain_min_above_db) |
| ota1_loop, ota2_loop | AC loop gain at the integrator's feedback factor and load, and each booster loop broken by a Tian probe at its output (`meas/probe.py` moves the cascode gates onto probe nets) | pm_dm_deg, pm_cm_deg, pm_boost_deg, ugf_dm_mhz |
| ota1_offset | OTA1 in a DC servo, 30 fixed-seed samples | offset_mv |
| int1_settle | clkgen, quant and ffsum around int1 and ota1, int2 and ota2 as loads, a 0.5 V step right after the opposite decision, twice: the summer input is servoed so that the decision before the step is made 25 mV, then 3 mV, past the lower threshold | settle_ns (the worse case), settle_large_ns, settle_near_ns, each decision's time and input, the p1 kick and its residual, ota1_cm_mv (the largest deviation of OTA1's output common mode from VCM at the end of p2, from cycle 20 on) |
| quant_offset | ffsum, quant and clkgen, a slow ramp through both thresholds, 30 fixed-seed samples | upper_mv, lower_mv, upper_th_mv, lower_th_mv |
| sw_ron | every switch type at its signal levels, and both bootstrapped switches through their turn-on and turn-off, with bsw4's drawn wiring added as capacitors | on-resistance in kohm, the input and CMFB time constants, bottom_min_v, and for each bootstrapped switch the least gate-to-plate voltage once the gate has risen (boost_bsw_v, boost_bsw4_v) and the longest time from the rise of cksb until the gate is 0.3 V over the input (off_bsw_ns, off_bsw4_ns) |
| int1_track | `signoff/core.toml` only: a 16-sample copy of in_track at 9 MHz on the extracted int1 and ota1 | sndr_db, gain_err_pct |
| res_ring | both integrators with y held at 0, kicked once | f0_khz, decay_pct |
| in_track | both integrators reset in every p1, a -1 dBFS 1 MHz input | sndr_db over the Nyquist band, gain_err_pct, ota1_cm_mv where v1 is read |
| logic | cocotb bench of the test-mode logic against a cycle model, and an Icarus reset test | failures, unknown_outputs |
| flow | the kit's OpenROAD flow on the logic, then timing at the slow and fast corners with a 5% derate | route_violations, setup_slack_ns, hold_slack_ns |

Four faults are planted as patches in `tests/faults/`: OTA1's main cascodes wired to the vbnc line instead of
their boosters (caught by ota1_gain, on OTA1 redrawn and extracted from the patched schematic), the resonator
capacitor Cg switched to its own side's v2 plate, so that g turns negative (caught by sndr_model, on int1 redrawn
and extracted), the logic's pass window compared with `<` instead of `<=` (caught by the logic bench), and one
piece of the input pair's common-centroid row drawn as xm1 where xm2 belongs (caught by LVS in
`signoff/core.toml`).

## CPU time

The first whole-modulator run took about 19 s of CPU per clock cycle, with 480 transistors at reltol = 1e-4. After
the first integrator was cut from 195 to 101 transistors and the tolerance relaxed to 1e-3 with Gear integration,
the tm runs measure 6.6 s of CPU per cycle at tt (about 390 transistors). Device evaluation dominates, at about
10 us per PSP transistor per Newton iteration.

ngspice cuts trtol from 7 to 1 for the XSPICE bridges and the co-simulated logic, which roughly doubles the time
points, so tm and typ set `xtrtol=7` to restore it. That setting used to stop whole-modulator runs with "Timestep
too small" where the summer's reset rose from an RC delay. The delay is a chain of long-channel inverters now, and
rs rises through a resistor, and tm holds its step to 0.2 ns so that rs never rises within one step (see the design
failures). On a 582-cycle copy of typ at tt, trtol 1 took 4.4 s of CPU a
cycle (374 accepted time points, 3.6 Newton iterations each, 30% of points rejected) and xtrtol 7 took 2.25 s (179
points, 4.0 iterations each, 25% rejected). Device evaluation is 86% of the time. About 130 of the 179 points lie
within 2.6 ns after the two clock edges, and most of the rest are set by the 0.5 ns step limit. typ at tt now takes
2,429 s of transient analysis in the check of commit d0dad6c, 2.22 s a clock cycle over its 1093 cycles, with
246 accepted time points and 1,003 Newton iterations a cycle (ngspice's `rusage`, printed by the deck). It ran
from 16:17 to 16:58 there, 41 minutes of wall time, beside the other runs. In the check of commit 6fb8e3c it
had taken 69 minutes, because more processes than cores ran until 07:13 (see below).
`make check` gives that configuration 6 of the 8 cores and the drawn-cell configuration 2, so that typ keeps a core
to itself. tm's command used to start its seven ngspice processes at a corner at once, while signoff counts it
as one run, so the check of 6fb8e3c held about 20 processes on 8 cores for its first 23 minutes; tm and the model
bench now run their decks one after another, so each run of signoff holds one core.

| bench | CPU at one corner |
|---|---|
| typ | 40.5 min at xtrtol 7 (1093 cycles, drawn cells, check of commit d0dad6c); 65 min at trtol 1 before |
| tm | 5.3 to 7.4 min of wall time for each of its three fractions at xtrtol 7 and 0.2 ns steps in the check of commit 7b247d6 (over 25 min at trtol 1), one after another, and the model's block runs |
| in_track | 15 to 17 min with the drawn cells, its step held to 0.1 ns |
| res_ring | about 10 min |
| int1_settle | about 6 min (two cases) |
| model | about 3 min (2.5 to 2.9 min of block runs and about 10 s of sweeps) |
| quant_offset | 35 s a sample, 30 samples |
| flow | 8 min, no corners |
| core.toml | about 5 min for DRC, LVS and extraction, and about 6 min a corner for int1_track |
| sw_ron, ota1_gain, ota1_loop, ota2_loop, ota1_offset, logic | about 1 min each |

Magic's netlists list every finger as a transistor, 341 in OTA1 and 228 in int1, which doubled the CPU of a
bench. `layout/merge.py` folds the fingers of each device back into one instance with m set to their count, so
the drawn cells cost about what their schematics do, plus their wiring capacitors. The check of commit 44e6a2b on a
clean clone (`.ci/run`, both configurations side by side, with the model bench and tm's block runs) took 35 minutes
on 8 cores, with no other simulation running. The check of commit 6fb8e3c, with typ in it, took 73 minutes (06:49 to 08:02), of
which typ set 69. With tm and the model bench running their decks one after another, the check of commit d0dad6c
took 48 minutes (16:16:41 to 17:04:37), with typ ending at 16:58. Earlier checks took 67 minutes for commit 948632f and 70 minutes for commit
bf79a2b; what the machine carried beside them is not recorded, and the difference was not investigated.

## References

- A 2.5-V 14-bit, 180-mW Cascaded Sigma-Delta ADC for ADSL2+, Sections II-A to II-D and III-B to III-D: the
  resonator-based first stage with input feedforward, tri-level quantization, the folded-cascode OTA with
  switched-capacitor common-mode feedback and the passive summer.
- Optimized reduced-sample-rate MASH delta-sigma modulator, Appendix I and Section III-B: the optimal zero at
  fB/sqrt(3) and the resonator first stage with the noise-transfer function 1 - (2 - g) z^-1 + z^-2.
