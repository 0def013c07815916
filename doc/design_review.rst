Design review
=============

The plan was reviewed against the specification before any circuit existed. Each finding below is a failing
case that was worked through by hand or by stepping the loop equations, with the fix taken into the plan and the
bench or row of this repository that covers it. A second set of cases, read from the plan and the specification
without simulation, follows in the second table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The tri-level quantizer overloads with the finite-impulse-response noise transfer function (out-of-band
       gain 4), so the ideal peak SQNR is near 61.5 dB rather than 65 dB.
     - serious
     - The budget starts from the ideal loop. The summer coefficients may place the poles for about 1 dB.
     - typ prints ``ideal_sndr_db``, the ideal loop on the same input samples, beside ``sndr_db``. The model's
       amplitude sweep is not built yet (pending).
   * - Settling sums to 8.3 to 8.9 ns at ss_hot with the planned OTA, and the largest step slews for 2.3 ns.
     - serious
     - Settling is budgeted at ss_hot. OTA1 is designed for about 450 MHz into its real load and 70 degrees.
     - int1_settle at every corner (row int1_settle, stretch row at 6 ns).
   * - A transmission gate passing 0.55 V reaches 19 kohm at ss, -40 C, 1.08 V, so Cs1 cannot settle at ss_cold.
     - serious
     - x goes through bootstrapped NMOS switches, VCMI and VREFN through NMOS and VREFP through PMOS. The DAC's
       zero level and the test fractions come from four Cs1 units per side, so no switch carries a mid-level
       voltage into Cs1.
     - sw_ron prints each switch type's on-resistance at every corner. tm_mean runs at ss_cold. in_track checks
       the sampled input at every corner.
   * - The summer reset one non-overlap after the latch clock races a slow decision.
     - serious
     - The summer resets on rs, at least 2 ns after lat rises, until p2 ends.
     - quant_offset runs the summer, the quantizer and the clock generator together.
   * - The DAC driven from the SR-latched decisions starts each p2 from the previous symbol.
     - moderate
     - The quantizer gives return-to-zero yp and yn for the DAC, and latched dp and dn for the logic only.
     - int1_settle applies y = -1 right after y = +1 and checks both decisions.
   * - One 1024-sample record at -3 dBFS scatters by 1.6 dB sigma in the ideal loop.
     - serious
     - The typ record is fixed (64 warm-up cycles, Hann window, bin 5, phase 0, -3 dBFS) and its row bar is
       54 dB. The ideal loop's figure of the same record is printed.
     - typ at tt.
   * - One inverter after each co-simulation bridge would hold both integrators in reset in normal mode.
     - moderate
     - Every bridge output passes through two inverters.
     - typ prints ``int_rst_max_v`` over the record, tm checks the release of int_rst for every test.
   * - v2 reaches 0.4 V at -3 dBFS and 0.6 V at -2 dBFS, and the output headroom at 1.08 V is 0.29 V above VCM.
     - moderate
     - OTA2 and the summer's v2 path are designed for 0.5 V differential at 1.08 V.
     - typ prints ``v1_peak_v`` and ``v2_peak_v``. The model's clipping is pending with the model.
   * - Comparator offsets shrink the dead zone, and thresholds at 0.40 Vref cost 2.7 dB.
     - moderate
     - Thresholds at 0.55 a0 Vref, and a design target of 4 mV sigma.
     - quant_offset prints both thresholds and both offsets, with 30 fixed-seed samples.
   * - The CPU time of the whole-modulator benches had no margin.
     - moderate
     - A 50-cycle run is timed first, and typ gets its own time-out.
     - seconds per clock cycle in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A resonator whose Cg delivers no charge passes every row, because typ has 4 dB of margin, tm_mean hardly
       depends on g, and a model reading Cg from the netlist still computes ideal zeros.
     - serious
     - res_ring's f0 and decay get rows of the project at every corner. The model will take g from the measured
       f0 (pending with the model).
     - rows res_ring_f0 and res_ring_decay.
   * - No gated row exercises the signal input at a corner other than tt, so a bootstrap that fails at ss_cold
       passes every row.
     - serious
     - A bench resets both integrators in every p1, so the move of v1 across each p2 is the sampled input, and
       reads its SNDR over the Nyquist band with a -1 dBFS tone at 1 MHz.
     - row in_track_sndr at every corner.
   * - The SNDR row does not say which comparator thresholds the model must survive.
     - moderate
     - The model's peak SNDR will be the worst over each threshold at its measured corner mean plus and minus
       three sigma from quant_offset.
     - not built yet (the model is pending).
   * - Changing tm_sel between tests gives a stale pass, or a false fail when a clock edge sees code 11.
     - moderate
     - tm_en and tm_sel pass through two-flop synchronisers. A test starts only on the synchronised rise of tm_en,
       tm_sel is taken there, and done, pass and fail clear while tm_en is low.
     - tm runs the three fractions in turn, changing tm_sel only while tm_en is low. The cocotb bench is pending.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - typ never produced a figure. Its ``.meas`` lines beside a control block that calls ``run`` made ngspice
       simulate the deck twice, the second run found the Icarus design spent and was void, and power_mw was never
       printed. Seen on a 39-cycle copy of typ at tt.
     - serious
     - The power is measured by ``meas`` commands inside the control block, and no deck that runs from its control
       block has ``.meas`` lines. typ prints the implementation loss (ideal_sndr_db - sndr_db) as loss_db.
     - typ at tt in ``signoff/runreso.toml`` (``make typ`` runs it alone), since the review of the drawn core.
   * - Every deck with the logic runs at trtol = 1, which ngspice forces for XSPICE devices, and doubles the CPU
       time. With ``set xtrtol=7`` the test-mode runs at ss_cold stopped with "Timestep too small" 3.96 ns after
       the clock fell, at the rise of rs.
     - moderate
     - Squaring the RC-delayed edge moved the stop without removing it, and xtrtol = 3 stopped at the same place.
       Fixed at the review of the drawn core (its table below): the delay is a chain of inverters, and tm and
       typ run at xtrtol 7.
     - tm at every corner and typ at tt in ``signoff/runreso.toml``. The attempts are recorded in the design
       failures.
   * - The comparators decide late at ss_cold. Their preamp tails came from an rppd, so the local bias fell to
       about 3.5 uA there, and a decision 1 mV past a threshold took about 1.45 ns from the rise of lat, later
       than the DAC's start. int1_settle only applied large steps, which decide in about 1.0 ns.
     - serious
     - The preamp tails are mirrored from vbp at the OTA tails' density, the latch pair and tail are doubled, 50 fF
       on each preamp output absorbs the latch's kick and the loads are 31 kohm (1.16 ns at 1 mV at ss_cold,
       0.53 ns at tt). The thresholds moved to t = 0.75, which holds 60.2 dB on the loop equations with the dead
       zone narrowed by three sigma at the quantizer row, where t = 0.55 read 58.4 dB.
     - int1_settle repeats its steps with the decision before the largest step taken a few mV past the lower
       threshold and reports the worse case. quant_offset prints both thresholds.
   * - bsw4's bottom plate dips to -0.21 V at ff_cold, because the fix of bsw was never carried into it.
     - moderate
     - The top-plate PMOS of bsw4 went from 4 to 16 um and the input-to-bottom-plate NMOS from 2 to 4 um.
     - Row bsw_bottom_min (at least -0.2 V at every corner) on sw_ron's bottom_min_v, the lowest bottom plate of
       bsw and bsw4.
   * - OTA1's common-mode feedback switches are 31 to 44 kohm at ss_cold, so the 200 fF capacitors see 9 to
       16 ns.
     - moderate
     - The switches are 8/16 um transmission gates and the capacitors 40 fF (0.84 ns at ss_cold).
     - sw_ron prints ron_cmfb_kohm and tau_cmfb_ns at every corner.
   * - The gain-boost loops have no stability figure.
     - moderate
     - The loop benches break each booster loop with a Tian probe at its output, on a copy of the netlist whose
       cascode gates sit on probe nets.
     - Rows ota1_boost_pm and ota2_boost_pm at every corner.
   * - int1_settle, res_ring and in_track reached their operating points only by ngspice's transient fallback.
       Their control sources started at their high level while the supply started at 0 V, so the OTA outputs,
       the CMFB capacitors and bsw4's gate were held only by leakage.
     - minor
     - The control levels and the input common mode ramp with the supply.
     - The three benches in ``signoff/runreso.toml``, whose runs print no such note.

Review of the drawn core
------------------------

The netlists and benches of commit 228aacd were read once the core was drawn. Part of what misses there lies in
the circuits, and one met row was judged at an operating point that the circuit never reaches.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - OTA1's outputs settle 60 mV under VCM at ss_cold on the schematic and up to 160 mV under it as drawn,
       because ctl balances away from vbp, to which the CMFB's sampling capacitors were refreshed, and the sc-net
       wiring multiplies that error. ota1_gain held ctl with an ideal source at VCM, so it measured a gain that
       the clocked circuit does not have (38.5 dB at the drawn common mode at ss_cold).
     - serious
     - The sc side is refreshed to cref, the output of a 1/16 replica of one OTA1 half that drives its own
       control gate. The sampling capacitors are 160 fF, cc is 94 fF and the gates on ctl are 4/2 um. The gain
       at VCM + 30 mV at ss_hot is still short of its row (pending).
     - Rows ota1_cm (int1_settle) and ota1_cm_track (in_track), at most 30 mV at every corner. ota1_gain takes
       its least gain with the output common mode servoed to VCM - 30 mV, VCM and VCM + 30 mV.
   * - bsw4's boosted gate stood 0.77 to 0.84 V over the Cs1 plate at ss_cold as drawn. The n-wells of its
       top-plate devices sit on the top plate, and neither PSP nor Magic gives their junction. A 4 um
       input-to-bottom-plate device cost 33 dB of in_track at ss_cold with no known cause.
     - serious
     - One well for both devices, carried in the schematic as the kit's well junction, and a 22 um boost
       capacitor. The cliff was a turn-off race, in which the input device held the bottom plate up against a
       2 um bottom-plate device, so the switch stayed on into p2. That device is 6 um now. bsw got the well
       junction and a 9 um boost capacitor.
     - sw_ron prints the least boosted gate-to-plate voltage and the turn-off time of bsw and bsw4 with bsw4's
       drawn wiring added as capacitors. bsw_bottom_min and in_track at every corner.
   * - The well junctions in the schematic stopped LVS and extraction of int1, since Magic extracts no well
       junction and the drawing has no device for it.
     - moderate
     - `make layout` writes the schematics less their well diodes. signoff/core.toml matches the drawing against
       those, and layout/merge.py adds the diodes back to the netlists that the main configuration simulates.
     - LVS and extraction of both cells in signoff/core.toml.
   * - OTA1's offset read 0.82 mV on the schematic against 1.0 mV, with a spread of about 13% over 30 samples, so
       the row passed or failed by the draw.
     - moderate
     - Runs with mismatch on one group of devices at a time gave 0.47 mV each for the pair and the booster stack.
       The pair is 1.5 times wider (0.684 mV on the schematic).
     - ota1_offset.
   * - typ was outside the check. It ran at trtol 1 for 65 minutes, because xtrtol 7 stopped where the summer's
       reset rose from an RC delay.
     - moderate
     - The reset delay is a chain of four long-channel inverters, and rs rises through a resistor. tm and typ
       run at xtrtol 7, with the tm sums unchanged at the four corners. typ is in signoff/runreso.toml at tt.
     - typ_sndr and power in the check. The README gives typ's CPU time per cycle.
   * - signoff's table marks the rows of the main configuration "on the schematic", though OTA1 and int1 are
       simulated there as drawn.
     - minor
     - The key that signoff labels as extracted gave the same label at twice the CPU, so the merged netlists stay.
     - A 'tool:' row on the pending list. The README's results table names each row's netlist.
   * - OTA1's gain and int1's settling also miss at 105 C, 1.08 V with typical transistors (the gain with fast
       too); typical is judged only at 27 C, 1.2 V.
     - serious
     - Documented, no circuit change.
     - Not covered; pending.
   * - OTA1's folding sinks had N+ active up to 58 um from a substrate tie, against the 20 um of LU.b. The kit's
       deck passed them, as it flags only active that lies wholly beyond a tie's reach.
     - serious
     - A row of substrate ties under the source bus of every NMOS whose active reaches more than 18 um from its
       end tie, strapped to that tie in Metal1.
     - tests/test_layout.py, on both drawn cells.
