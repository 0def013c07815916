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

with b1 = 0.5, b2 = 1, c1 = 2, c2 = 1.989 and t = 0.55. Full scale is Vref = VREFP - VREFN = 0.5 V differential.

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
| ota1, ota2 | `cir/ota1.spice`, `cir/ota2.spice` | folded cascode, PMOS input pair, gain-boosted NMOS cascodes, switched-capacitor common-mode feedback |
| int1 | `cir/int1.spice` | Cs1, Ci1, Cg, bootstrapped input switches (`cir/bsw4.spice`), tri-level DAC and test taps (`cir/dac3.spice`), reset |
| int2 | `cir/int2.spice` | Cs2, Ci2 and switches |
| ffsum | `cir/ffsum.spice` | passive summer C0 : C1 : C2 = 1 : 2 : 1.989, bootstrapped x path (`cir/bsw.spice`) |
| quant | `cir/quant.spice` | two comparators (`cir/cmp.spice`) at +-t a0 Vref, return-to-zero yp and yn, latched dp and dn |
| clkgen | `cir/clkgen.spice` | non-overlapping phases, latch clock and summer reset |
| bias | `cir/bias.spice` | mirrors of the 10 uA bench current |
| top | `cir/dsm.spice` | the modulator with the test-mode logic through d_cosim bridges |
| logic | `rtl/tm_ctrl.sv` | test-mode controller |

Switch cells shared by the integrators and the summer are in `cir/sw.spice`.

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
