Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases was raised later from the plan and the specification. This table keeps each finding with its fix and the test or run that covers it. Status says what has been run so far; a case marked open is also in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - S1
     - The transistor corner moves poly width (sw_polycd), and the subtraction R1 − R2 magnifies it, so narrow resistors lock beyond the VCO's range at ss with low passives.
     - Serious
     - R1 is res_high_po 1.41 um wide and R2 res_generic_po 1 um wide, ten and thirteen units, with R2/R1 set for zero first-order drift from the kit's models.
     - clock bench rc_error at every corner: +1.29% typical, −4.05% slow, +3.50% fast (clean-clone CI run, schematic, 75 to 100 us). The crossings (ss with low passives, ff with high) are not yet run; open.
   * - S2
     - The OTA nulls the mean of v_sc, while C2 removes charge at its end-of-p1 value, so the plain 1/((R1 − R2) C2) misses by 0.4 to 0.6 %.
     - Serious
     - The model is to carry k = 1 + 1/(8 r (r + 1)) with r = 5 and the stray capacitance.
     - The model is not built; open. rc_error in the clock bench shows the combined term on the transistors.
   * - S3
     - A standard-threshold PMOS input pair leaves the tail no headroom at 1.62 V, ss, 0 C.
     - Serious
     - pfet_01v8_lvt input pair with its well on the common source and a single tail device.
     - ota bench prints tail_vds_v; 0.808 V at the slow corner (need 0.3 V or more), from the clean-clone CI run on the schematic.
   * - S4
     - C3 and C1 wind up while reset is held, and the clock overshoots on release.
     - Serious
     - While hold, v_sc is preset through its own resistor string equal to R1 − R2, so R1 keeps its lock drop and v_c matches v_r, and C1 is preset to v_mid, a replica of the lock v_ctrl.
     - Every top-level run starts from the operating point with reset asserted, which is the end state of an arbitrarily long reset; wake row at every corner: 34.3 us typical, 70.0 us fast, and no settled value at slow, where the v_mid preset starts the clock 57% fast (clean-clone CI run); open. The wake_powerup run (supply ramped from zero, reset held 200 us, ``make wake-powerup``) gave no settling time: a 6% dip about 110 us after release, still recovering at the end of the run; open.
   * - S5
     - The loop gain moves by more than two between corners, and a gm boost at start-up cuts the phase margin.
     - Serious
     - bias_hi adds slew current through two dead-zone pairs rather than tail current; the ota bench checks 60 degrees or more in both modes.
     - ota_pm row at every corner. The loop's own phase margin belongs to the model, not yet built; open.
   * - M1
     - The current table did not add up, and a plain restorer would draw 0.6 uA.
     - Minor
     - Budgets for gc_seq, the output buffer and a crowbar-free restorer.
     - idd row at typical.
   * - M2
     - R2's mismatch was missing from the sigma budget.
     - Minor
     - R2 1 um wide.
     - Model sigma, not yet built; open.
   * - M3
     - Non-overlap gaps that follow vdd move f through the p1 fraction.
     - Minor
     - RC gaps in gc_phase that hardly follow vdd.
     - phase block bench prints the gaps; 9.5 to 9.7 ns at 1.62 V and 8.1 to 8.2 ns at 1.98 V (typical process).
   * - M4
     - A clocked hold would never release, since the only clock comes from the ring.
     - Minor
     - hold and hold_b are gates on rst_n.
     - logic bench case m4_no_ring in Icarus, and the reset test, both on the RTL and the gate netlist.
   * - M5
     - The v_c ripple exceeded its 30 mV budget.
     - Minor
     - Budget 50 mV with C3 = 5 C2.
     - 28 mV peak to peak at typical in an open-loop run at 1 MHz; not yet a bench figure.
   * - M6
     - Source mismatch before chopping is magnified 2.4 times.
     - Minor
     - Source units of 96 um² each.
     - Mismatch run of gc_isrc for the model, not yet built; open.
   * - R2-1
     - No run has mismatched sources, so broken chopping would pass every row.
     - Serious
     - A full-circuit run with a fixed source mismatch in both signs.
     - benches/chop_mismatch.sp (a 1.9 mV threshold shift on source A, both signs, against the matched run) as ``make chop-mismatch``, run once at typical outside CI: chopping pulls the frequency back towards the matched run, but over 70 to 110 us it still differs by −2.25% and +1.80% because the loop has not settled; not in CI; open.
   * - R2-2
     - The loop can latch at maximum frequency if clk outruns the non-overlap gaps.
     - Serious
     - gc_v2i clamps its current so that clk stays under 5 MHz at v_ctrl = vdd; v_sc presets to I·(R1 − R2), about 0.15 V, through the hold resistor.
     - vco block bench: 2.94 MHz typical, 4.62 MHz at ss with low passives (plain ngspice runs). A recovery run from the ceiling is not built; open.
   * - R2-3
     - Sign-off can pass without a layout, though the limits apply to the extracted core.
     - Serious
     - An analog configuration for the drawn gc_core, with the clock and pvt benches on the extracted netlist.
     - Not built; the drawn core is open in the pending list, so no release can be cut.
