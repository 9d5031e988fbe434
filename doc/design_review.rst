Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, a second set of cases was raised later from the plan and the specification, and a third set (C1 to C6, L1 to L5) from the first circuit's runs and the loop's second cut. This table keeps each finding with its fix and the test or run that covers it. Every case starts its last column with a status word (fixed, partly fixed or open). The figures of S1 to R2-3 come from the first circuit, before the loop's second cut, and its clean-clone CI run unless the row says otherwise. A case marked open is also in ``signoff/pending``.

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
     - Open. clock bench rc_error at every corner: +1.29% typical, −4.05% slow, +3.50% fast (clean-clone CI run, schematic, 75 to 100 us). The crossings (ss with low passives, ff with high) are not yet run; open.
   * - S2
     - The OTA nulls the mean of v_sc, while C2 removes charge at its end-of-p1 value, so the plain 1/((R1 − R2) C2) misses by 0.4 to 0.6 %.
     - Serious
     - The model is to carry k = 1 + 1/(8 r (r + 1)) with r = 5 and the stray capacitance.
     - Open. The model is not built; open. rc_error in the clock bench shows the combined term on the transistors.
   * - S3
     - A standard-threshold PMOS input pair leaves the tail no headroom at 1.62 V, ss, 0 C.
     - Serious
     - pfet_01v8_lvt input pair with its well on the common source and a single tail device.
     - Fixed. ota bench prints tail_vds_v; 0.808 V at the slow corner (need 0.3 V or more), from the clean-clone CI run on the schematic.
   * - S4
     - C3 and C1 wind up while reset is held, and the clock overshoots on release.
     - Serious
     - While hold, v_sc is preset through its own resistor string equal to R1 − R2, so R1 keeps its lock drop and v_c matches v_r, and C1 is preset to v_mid, a replica of the lock v_ctrl.
     - Open. Every top-level run starts from the operating point with reset asserted, which is the end state of an arbitrarily long reset. The wake row gives no figure at any corner, because the 36 us runs end before the settling check passes (pending). The hold string now sits 4% above R1 − R2 at typical and 7.5% at slow and fast, which still kicks the loop at release (hold_tracking). The wake_powerup run of this circuit (supply ramped from zero, reset held 200 us, ``make wake-powerup``, typical, 330 us) stayed within 1% from release and within 0.1% from 30.3 us after it, at 1.0005 MHz; the 6% dip that the first circuit showed 110 us after release is not seen, and its cause was not found. Open.
   * - S5
     - The loop gain moves by more than two between corners, and a gm boost at start-up cuts the phase margin.
     - Serious
     - bias_hi adds slew current through two dead-zone pairs rather than tail current; the ota bench checks 60 degrees or more in both modes.
     - Open. ota_pm row at every corner. The loop's own phase margin belongs to the model, not yet built; open.
   * - M1
     - The current table did not add up, and a plain restorer would draw 0.6 uA.
     - Minor
     - Budgets for gc_seq, the output buffer and a crowbar-free restorer.
     - Fixed. idd row at typical.
   * - M2
     - R2's mismatch was missing from the sigma budget.
     - Minor
     - R2 1 um wide.
     - Open. Model sigma, not yet built; open.
   * - M3
     - Non-overlap gaps that follow vdd move f through the p1 fraction.
     - Minor
     - RC gaps in gc_phase that hardly follow vdd.
     - Open. phase block bench prints the gaps; 9.5 to 9.7 ns at 1.62 V and 8.1 to 8.2 ns at 1.98 V (typical process).
   * - M4
     - A clocked hold would never release, since the only clock comes from the ring.
     - Minor
     - hold and hold_b are gates on rst_n.
     - Fixed. logic bench case m4_no_ring in Icarus, and the reset test, both on the RTL and the gate netlist.
   * - M5
     - The v_c ripple exceeded its 30 mV budget.
     - Minor
     - Budget 50 mV with C3 = 5 C2.
     - Open. 28 mV peak to peak at typical in an open-loop run at 1 MHz; not yet a bench figure.
   * - M6
     - Source mismatch before chopping is magnified 2.4 times.
     - Minor
     - Source units of 96 um² each.
     - Open. Mismatch run of gc_isrc for the model, not yet built; open.
   * - R2-1
     - No run has mismatched sources, so broken chopping would pass every row.
     - Serious
     - A full-circuit run with a fixed source mismatch in both signs.
     - Open. benches/chop_mismatch.sp (a 1.9 mV threshold shift on source A, both signs, against the matched run) as ``make chop-mismatch``, run once at typical outside CI: chopping pulls the frequency back towards the matched run, but over 70 to 110 us it still differs by −2.25% and +1.80% because the loop has not settled; not in CI; open.
   * - R2-2
     - The loop can latch at maximum frequency if clk outruns the non-overlap gaps.
     - Serious
     - gc_v2i clamps its current so that clk stays under 5 MHz at v_ctrl = vdd; v_sc presets to I·(R1 − R2), about 0.15 V, through the hold resistor.
     - Open. vco block bench: 2.94 MHz typical, 4.62 MHz at ss with low passives (plain ngspice runs). ``make recovery`` (v_ctrl forced to the ceiling for 8 us, typical, 80 us) ran once: 3.31 MHz at the ceiling and still 2.64 MHz 72 us after the force ended, so recovery is not shown; open.
   * - R2-3
     - Sign-off can pass without a layout, though the limits apply to the extracted core.
     - Serious
     - An analog configuration for the drawn gc_core, with the clock and pvt benches on the extracted netlist.
     - Open. Not built; the drawn core is open in the pending list, so no release can be cut.
   * - C1
     - The loop crossed at 6 to 19 kHz over the corners, about five times below what its own poles allow, so every clock, supply and wake run ended before lock.
     - Serious
     - C1 cut to about 1.5 pF and the OTA re-biased for a crossover near 25 kHz at typical, with R2's body capacitance added to the schematic as a load spread along R2.
     - Open. The loop is now parked until ready (the OTA's output stays on its v_mid preset for six clk periods while v_sc settles), C1 is 1.1 pF behind a zero resistor R_z of 2.9 MOhm whose R_z C1 (2.55 to 3.93 us, row ota_zero) tracks the v_sc pole of about three periods, and the V-to-I's Kv/f is flat within 4.21 to 4.78 per volt. In the whole-circuit runs of this commit (clock, pvt and wake benches, 36 us, schematic) the clock still overshoots after the loop starts and no run passes the settling check by the end of its record, so the clock, supply, temperature and wake rows give no figure (pending: loop_dynamics and the clock rows).
   * - C2
     - bias_hi raised gm about 2.8 times and moved the offset by up to 1 mV, because the dead-zone pairs still conducted at balance and the up path had one mirror more than the down path.
     - Serious
     - The wake paths are separate lvt pairs behind a threshold current, one mirror in each direction, their outputs switched off while bias_hi is low and their tails always biased.
     - Fixed differently. The wake slew paths are removed, because the loop is parked while bias_hi is high and they only drew about 300 nA. gm and offset are the same in both modes by construction (ota bench, three corners: gm 0.343 to 0.359 uS, offset −0.021 to +0.036 mV, rows ota_gm, ota_gm_hi, ota_vos, ota_vos_hi, ota_slew_leak).
   * - C3
     - The v_mid preset followed the NMOS threshold while the lock point follows vdd and the corner, so the clock started 10% off across supply at typical and 57% off at slow.
     - Serious
     - The degenerated V-to-I's v_mid replica, and a settling check before every window that gives no figure when the tail is not bounded to 0.02%.
     - Open. The exponential V-to-I's v_mid preset is within −1.4 to +1.8% at typical and +2.3 to +3.0% at fast over 1.62 to 1.98 V, but −6.7% at slow and 1.62 V (vco bench, row vco_preset, pending). The settling check before every window is in groundclock/measure.py with its tests.
   * - C4
     - The OTA's folding branches carried 3.6 nA (1.8 nA at slow and 0 C), and its eight-high sink stacks took about 80 us to bias after power-up.
     - Serious
     - Sinks of 1.5 half-tails from a PMOS copy of the tail into a three-high diode, a follower kick on the sink gate at power-up, and a start-up in gc_bias that pulls vbp down until a sense copy conducts.
     - Partly fixed. fold_ratio 0.527 to 0.546 at the three corners (row ota_fold). Start-up of the self-biased nodes is 7.8 to 14.4 us against 5 us after three recorded attempts, limited by the tail node that carries the input pair's well (row ota_bias_settle, pending, doc/failures.md).
   * - C5
     - ota_pm judged the OTA alone, lock_ripple measured the settling tail, three units a source could not be common-centroid, and R2 was thirteen straight 1,011 um strips.
     - Serious
     - A loop settling figure at every corner (loop_settle), a settling check before every window, four units a source, and R1, R2 and the hold string typed as serpentine unit strips of about 100 um with their bends counted.
     - Fixed as benches and rows: loop_settle at every corner, the settling check, four units a source, serpentine strips typed by scripts/type_rref.py. The loop figures give no value yet (pending).
   * - C6
     - The plan assumed 6 minutes for a 100 to 150 us run, but a whole-circuit run costs 17 to 20 CPU-seconds per simulated microsecond with eight side by side, so CI took 85 to 90 minutes.
     - Serious
     - Whole-circuit runs shortened so that all of CI simulates about 1,200 us or less, and CI prints its own time.
     - Partly fixed. Where the time goes is recorded in doc/failures.md. CI's whole-circuit runs stay at 36 us, 1,188 us in all, and .ci/run prints its time; the loop does not settle inside that yet (ci_budget in the pending list).
   * - L1
     - Pole ratios alone cannot give 45 degrees at 50 kHz once the sampling delay, the v_sc pole with the OTA input and R2's body capacitance, and the input-pair pole are counted.
     - Serious
     - Phase budgeted at the highest crossover of any corner, R2's body capacitance in the schematic (type_rref.py), C3 = 2 C2.
     - Partly fixed. The zero R_z C1 sits on the v_sc pole at each corner (row ota_zero, 2.55 to 3.93 us; the pole measured at 2.3 to 3.5 us in the loop surrogate), and R2's body capacitance is in the schematic. No loop phase figure exists; the whole-circuit runs still overshoot (loop_dynamics, pending).
   * - L2
     - A bench-biased OTA spreads the crossover by about 1.8 to 2.3 over the corners.
     - Serious
     - gm·V_SC/C1 of the new OTA is flat within 6% over the corners without a ΔV_GS/R tail; Kv/f was to be made flat by the V-to-I.
     - Fixed for the V-to-I. The exponential V-to-I typed by scripts/type_v2i.py holds Kv/f to 4.21 to 4.78 per volt at every corner and supply (vco bench, rows vco_kv_min and vco_kv_max met), paid for by removing the OTA's slew paths; the whole circuit draws 2.87 uA at fast (clock bench). The crossings were not rerun on it.
   * - L3
     - Make-before-break chopping joins v_r and v_c through four switches for the overlap.
     - Serious
     - Kept make-before-break; a run that doubles the overlap must show a shift under 0.05%.
     - Fixed. gc_isrc steers each source through one of two lvt cascodes, so no switch joins v_r and v_c. The chop bench (front end with an ideal VCO, 70 us runs) reads an overlap-doubling shift of 0.0004 to 0.0010% and a chopping on-off shift of 0.004 to 0.012% at the three corners (rows chop_overlap and chop_on_off). The drain switches read 0.54% and 0.94% at fast in the same bench.
   * - L4
     - Chopping started at 15 us left under three time constants for its own step.
     - Serious
     - Chopping starts a few ring cycles after the bias drops (gc_seq N1 = 16, N2 = 24 at first, 8 and 12 since the loop park), and every window opens only after the settling check bounds the tail to 0.02%.
     - Fixed in the sequencer and the measurements. Chopping starts when ready rises after N2 = 12 ring cycles, two clk periods after bias_hi falls (N1 = 8), together with the end of the loop's park; every window opens only after the settling check. The mismatch rows give no figure yet, because the runs do not settle (pending).
   * - L5
     - r near 1 triples the sensitivity to the p1 fraction, so gaps that follow vdd or temperature move f.
     - Serious
     - C3 = 2 C2 (r = 2, sensitivity about −0.42 per unit of p1 fraction) with RC gaps in gc_phase.
     - Open. The phase generator's threshold inverters are at L = 0.5, so the p1 fraction moves by at most 0.72e-3 at typical, 1.41e-3 at slow and 0.33e-3 at fast over the supply (phase bench, row p1_supply, pending at slow); gaps from ring taps are not built (gaps_from_ring).
   * - P1
     - No document gave the minimum reset after power-up, or the clk load behind idd.
     - Serious
     - The documents require rst_n low for 200 us once vdd is in range, and name the idd load.
     - Fixed in the documents.
