# Design failures

Each note gives what failed, its cause and the fix.

## Bias: narrow PMOS diode gave less source-gate voltage, not more
A quarter-width pfet_01v8 diode at a quarter of the current was meant to sit 0.3 V below vbp and bias standard PMOS cascodes. It came out 0.01 to 0.08 V above vbp at every corner, because the narrow device has a lower threshold and the long devices stay in weak inversion, where a sixfold current density adds only about 50 mV. A wide-swing stack did no better. The cascodes of the source pair are now pfet_01v8_lvt, whose lower threshold leaves the pfet_01v8 mirror 0.34 to 0.5 V of source-drain voltage with vbpc near vbp (plain ngspice operating points at tt 1.8 V 27 C, ss 1.62 V 0 C and ff 1.98 V 70 C).

## Bias: nfet_01v8 W=0.42 L=20 fails the model check at ss
ngspice stopped with "Pclm is not positive" for that size in the ss section. The cascode bias stack uses W=1 L=4 over W=0.5 L=16 instead.

## Reference: first C2 locked 7% fast
With C2 at 31 x 31 um the open-loop detector (v_c − v_r against a forced clock, tt 27 C) crossed zero at 1.07 MHz, because R1 − R2 came out at 483 kΩ rather than the planned 500 kΩ once the heads and unit lengths were fixed by the drift cancellation. C2 and the C3 units went to 32 x 32 um.

## Sequencer: kit flip-flops changed state with no clock edge
In the transistor-level sequencer runs, a dfrtp_1 toggle flop flipped within one long time step after a quiet stretch, so clk came out at the ring frequency and bias_hi rose again after it had fallen. The cause is ngspice's time-step control at the default truncation tolerance with reltol=1e-4, not the circuit: a maximum step of 0.5 ns or trtol=1 each removed it. Every simulation now runs with trtol=1 (the [spice] options of the sign-off configuration).

## OTA: input pair bootstrapped through R1 and R2 at power-up
With the supply ramped from zero, v_r and v_c sat 40 to 70 mV high for about 80 us and the loop ran far from lock after reset release. The OTA's sink bias node carries about 800 um² of gate and is charged by 27 nA, and the 1680 um² lvt input pair, whose well rides on the tail, pushes displacement current of 40 to 100 nA into R1 and R2 while its tail and well settle. The DC operating point is right. A tenfold tail current while hold made the tail overshoot and settle no faster, so it was taken out again. The benches now start from the operating point with reset asserted, as after a long reset, and a separate run holds reset for 200 us from power-up. The slow bias start-up stays open in the pending list.

## Ring: no start from the operating point
Started from its DC operating point, the five-stage ring stays at its metastable mid-rail point, and a symmetric supply step does not move it. The ring now has an NMOS that holds its first node low while hold is asserted, so it starts from a defined state at reset release.

## Top-level runs too slow for CI
The first whole-circuit clock run took 12.5 minutes for 110 us with reltol=1e-4 and the default sparse solver. A 10 us slice ran in 43 s as it was, 35 s with KLU and 12.5 s with KLU at ngspice's default reltol of 1e-3, and the open-loop detector moved by only 0.07% of frequency between the two tolerances. The looser tolerance was tried in the whole circuit and broke the sequencer: in a reduced deck (bias, V-to-I, ring and sequencer, 30 us) the counter made wrong increments at reltol=1e-3 with a 5 ns, 3 ns or even 2 ns maximum step, and none at reltol=1e-4 with a 5 ns step, with or without KLU. Runs keep reltol=1e-4 (the sign-off options), and the whole-circuit benches add KLU.

## Loop: crossover too high for the switched-node pole
With the OTA's first tail (pfet 2/8, 72 nA, gm 0.69 uS), C1 of 4.1 pF and a VCO gain of 4.7 MHz/V, the loop crossed at about 20 kHz at typical and 28 kHz slow, against the 32 kHz pole of v_sc and about 24 degrees of lag inside the OTA, leaving roughly 35 degrees. The tail went to pfet 2/16 (gm 0.36 uS at typical, ota bench), which puts the crossover near 10 kHz. A narrower tail (1/8) cut gm by only 13%, because the narrow device has a lower threshold.

## OTA bench: KLU stopped the transient
With KLU as the solver the ota bench aborted with "Timestep too small" at 1 ns. KLU is therefore set only in the fixture of the whole-circuit benches, not in the sign-off options.

## Sequencer: flops loaded D during a rejected time step
Even with trtol=1, the counter in the whole-circuit run counted wrong: ready rose after about 45 ring cycles and bias_hi never fell. The flops' clocks were clean, but a flop output took its D value within one accepted step while its clock was still, always where the step collapsed just before a ring edge. A reduced deck (bias, V-to-I, ring and sequencer at a fixed v_ctrl, 30 us) counted right at typical with a 5 ns maximum step, but the whole circuit at typical and the reduced deck at the slow corner still failed with it. Our reading is that ngspice retries a rejected step without restoring the flops' internal nodes, and that their 2 fC swing lies below the default chgtol of 1e-14 C, so the time-step control misses it; this was inferred from the data, not traced inside ngspice. With chgtol=1e-15 the reduced deck counted right at the slow corner with the usual 20 ns maximum step, at 1.65 times the run time; reltol=1e-3 failed with any step tried. Every simulation now runs with reltol=1e-4, trtol=1 and chgtol=1e-15.

## V-to-I: v_mid 75 mV below the lock point
The first v_mid replica sat at 0.725 V at typical while the loop locks near 0.80 V, so every release started the ring at about 0.6 MHz. Two more long NMOS devices in the replica stack put v_mid at 0.800 V at typical (lock 0.803 V); at slow and fast it stays 50 to 60 mV from the lock point, because the replica moves the other way with process and temperature.

## CI: the first whole run timed out
The first clean-clone run of `.ci/run` started eight whole-circuit runs at once, and each clock run (130 us) hit the bench's 25-minute limit, so the clock rows could not be judged. The runs were shortened (clock 100 us averaged over 75 to 100 us, pvt 2 × 75 us averaged over 55 to 75 us, wake 130 us) and every whole-circuit bench got a 110-minute limit. The shortened configuration was not run whole in this session.

## pvt bench: the reference run stayed at the row's temperature
The pvt deck set `option temp=27` before `reset`, and `reset` restored the deck's own temperature, so the reference run of a temperature point ran at that same temperature and dev_pct came out exactly 0 (a 0 C run at typical, checked by hand). The option now follows the reset; a resistor deck confirmed that the second analysis then runs at 27 C.

## Preset: the R1 tap lifted v_r by 75 mV in reset
With v_sc preset to a tap of R1, the C2 branch current returned through the lower part of R1 while hold was asserted, so v_r sat at 0.427 V against 0.351 V on v_c (typical, operating point with reset asserted). At release the OTA saw −75 mV for about 2 us and pulled v_ctrl down by 48 mV, and the clock started 20% low and took 25 us to come back. v_tap is now the top of its own string of four res_high_po units to vss, sized to R1 − R2 (hold_ratio 0.999 in the rref bench at typical), so R1 carries one source only in reset. The same whole-circuit run at typical then started at 0.95 MHz with v_c − v_r at −5.5 mV.

## Loop: slow final approach and an offset while bias_hi
After the preset fix the typical run (plain ngspice, 100 us) still rose to 1.041 MHz by the end of bias_hi and then fell towards 1.01 MHz with a time constant of about 20 us, so the pair frequencies drift by 0.5% over 75 to 100 us. Two causes were seen. The low-bias loop crosses near 8 kHz, because the v_sc pole (about 32 kHz) and the pole of R1 with the OTA's input pair capacitance (about 29 kHz) limit it. While bias_hi, the loop settles where the 4 us mean of v_c − v_r is about −1.5 mV below its low-bias value, a 3% higher frequency. The static offset of the wake pairs is only 0.18 mV (operating point of the ota bench's gm copy), so the shift is taken to come from the 28 mV ripple on v_c acting on the steep dead-zone pairs; this was inferred from the means, not isolated. With the wake pairs held off the loop is slower still (1.008 MHz only at 42 us). Neither cause is fixed yet; lock_ripple stays open in the pending list.

## Sequencer: the flip-flop failure reproduced outside the loop
A lone dfrtp_1 toggle flop behind the clkinvlp_2 and clkinv_1 input pair, driven by an ideal clock with 50 ns edges, toggled 57 to 104 times for 58 clock edges at tt with reltol=1e-3 or 1e-4, with or without trtol=1, chgtol=1e-15 or junction areas added to the cell, and toggled correctly only with a 0.1 ns maximum step. Its latch nodes jumped to mid-rail within one 2.4 ns step while its own clock was still, and then alternated from step to step, which reads as trapezoidal ringing on the cell's nearly uncharged internal nodes. With 10 ns edges it toggled correctly. In the ring and sequencer deck (30 us at a fixed v_ctrl), reltol=1e-4 and chgtol=1e-15 counted right at ss, tt and ff only with trtol=1; trtol=2 and trtol=3 gave wrong increments at ff. The sign-off options stay at reltol=1e-4, trtol=1 and chgtol=1e-15.

## CI: the wake post found no settled value at slow
The first complete clean-clone run of `.ci/run` (85 minutes) ended in SIGNOFF FAIL because the wake run at slow gave no figure: the frequency still rose by 1.9% over the last 20 us, so the measurement refused to name a final value. The cause is the v_mid preset, which starts the clock at 1.32 MHz at slow against a lock near 0.84 MHz, and the slow loop. The row is on the pending list with that reason until the preset tracks the lock point across corners.

## S4 run: a dip after chopping starts, from power-up
In the wake_powerup run (supply ramped from zero in 1 us, reset held 200 us, typical, `signoff sim` on the schematic) the clock started at 0.990 MHz at release and reached 1.019 MHz by 50 us after it, then fell to 0.944 MHz about 110 us after release and was still rising (0.965 MHz) when the 330 us run ended, so the wake measurement found no settled value. The runs that start from the operating point with reset asserted show no such dip. The cause is not yet found; only clk was saved in that run.

## Chopping check: the mismatched runs had not settled
With a 1.9 mV threshold shift on the three units of source A (about 3% of its current), the clock before chopping ran 10% low or 4% high, as expected from the 2.4 times gain on source mismatch. Once chopping started it moved back towards the matched run, but 110 us was not enough for the slow loop: over 70 to 110 us the mismatched runs differed from the matched one by −2.25% and +1.80%, and by −0.84% and +0.58% at the end (typical, plain ngspice copies of benches/chop_mismatch.sp with only clk saved). A longer run, or a faster loop, is needed before this can become a row.

## Sources: narrower units gave more current, not less
For the four-unit sources (an even count for the common-centroid array) the first try kept the old unit's length and cut its width to W=3 L=8, expecting three quarters of the old current from each unit. The pair gave 356 nA instead of 300 nA at typical, because the narrow-width effect lowers the threshold of the 3 um device. Units of W=4 L=10.67, four a source, give 304, 296 and 311 nA at typical, slow and fast, the same as the three W=4 L=8 units before (operating points of the source bench copy, plain ngspice).

## Reference: C2 re-centred when C3 shrank
With C3 cut from five to two units of C2 for the v_sc pole, k = 1 + 1/(8 r (r + 1)) rose from 1.006 to 1.021, and with R2's estimated body capacitance added along its string the open-loop detector (sources, R1, R2, C2 and C3 against a forced clock, tt 27 C, plain ngspice) crossed zero at about 1.018 MHz with 32 x 32 um units. C2 and the C3 units went to 32.3 x 32.3 um, which the rref bench puts at 1/((R1 − R2) C2) = 0.9825 MHz, so k brings the lock to about 1.003 MHz.

## OTA: a kit size that fails at ss
An nfet_01v8 of W=0.42 L=20 in the OTA's sink stack stopped the ota bench at the slow corner with a fatal BSIM error ("Pclm not positive"), so no figure came out there. The sinks use W=0.5 L=20, which runs at every corner.

## OTA: the idle wake paths leaked at 70 C
With bias_hi low, the floating threshold bias of the wake paths leaked into the up mirror and put 0.6 nA on the output, which read as −1.8 mV of offset at the fast corner (ota bench). The idle paths are now held off by switches on their bias and mirror gates, and the wake paths' extra current at 30 mV of input is a row of its own (ota_slew_leak).

## OTA: narrow PMOS sources do not scale with width
From vbp, a W=0.7 device gave 56 nA where W=1.4 gave 67 nA, so ratios set by width came out wrong. Every current ratio in the OTA is now a count of identical units.

## Whole-circuit runs: the sequencer's kit cells take most of the time
In a 5 us slice of the clock bench at typical (plain ngspice copies, one run at a time), gc_seq held 2,095 of the 3,232 equations, and its flip-flops forced steps of 1 to 30 ps in bursts of about 2 ns at every ring edge, about half of the 1,650 accepted points per microsecond (about 800 a ring period; 30% of attempted steps were rejected). Between edges the starved ring stages keep the step near 2 ns, so the 20 ns maximum step is never reached. No simulator option that kept clk within 0.01% was faster: trtol=7, chgtol=1e-14 and a looser abstol and vntol broke the divider or counter, and gear or xmu below 0.5 moved clk by 0.05 to 0.25%. With the sequencer's RTL under ngspice's d_cosim (Verilator) and its input pair and hold gates kept as kit cells, the same slice took about a quarter of the CPU time and clk moved by under 0.008% at every corner, but the supply current then lacks the sequencer's 0.3 to 0.65 uA, and the runs would no longer use the synthesised netlist. The project keeps the kit-cell sequencer in every run. The run-time budget is met by run length instead.

## V-to-I: res_xhigh_po hid its drift
The first rework of gc_v2i used res_xhigh_po for its degeneration and preset resistors. In ngspice that resistor stayed at 3.54 MOhm at 0, 27 and 70 C, although its model card gives −2.47e-3/K, so the preset and gain figures of the vco bench at the slow and fast corners were not real. Every resistor of the V-to-I is now res_high_po_0p35, whose drift ngspice applies.

## V-to-I: a degenerated input follows the lock current
With a resistor-degenerated input device, Kv/f = 1/(R·I_lock), and the lock current spans 3.2 times over corner and supply (28.9 nA at slow and 1.62 V to 93 nA at fast and 1.98 V), so Kv/f read 2.4 to 6.2 per volt against the 4 to 5 that the loop's crossover needs (vco bench, all three corners). The V-to-I is now exponential: an lvt follower buffers v_ctrl, a resistor divider of 6/41 drives a weak-inversion device whose d ln I/dV is 1/(A n UT) whatever the lock current, and a cascode from v_mid keeps vdd off its drain. Kv/f is 4.09 to 4.86 per volt over the corners and supplies (vco bench).

## V-to-I: the ceiling device degenerated the exponential device
The current ceiling first sat in the source of the exponential device with W=4 L=4, eight units, and not in its reference. Its drop of tens of millivolts cut the slope by 10 to 20% and put the preset 25 to 55% off. At W=4 L=1, four units, the ceiling lies far above the lock current and drops a few millivolts.

## V-to-I: drain-induced lowering tracked vdd
With the exponential device's drain on vsp, which follows vdd, the preset moved by about 10% over the supply range. An L=8 device and a cascode gated from v_mid hold its drain near the reference's.

## vco bench: the gain read the preset error
The per-supply Kv/f was the slope at v_mid divided by the lock frequency, which for an exponential VCO reads high by the preset error (5.18 in place of about 4.72 at slow and 1.98 V). The bench now takes ln(f+/f−) over ±25 mV around v_mid.

## OTA: the start-up kick starved the input pair
The first cut of the second OTA tied the load-mirror gate to fold_p while hold was asserted, to start the mirror low. That left the + input device with 10 mV across it, cut off, and after release fold_p took 1 to 3 us to come down while the OTA pushed about 64% of its tail into C1. v_ctrl rose 23 to 35 mV and the clock ran 10% fast at release (whole-circuit clock bench at typical, 1.10 MHz against a lock of 1.0024 MHz, and copies of the deck at slow and fast). The kick is gone.

## OTA: the output floated while hold
With the output switch open, the OTA's own output node went to a rail and shared about 8 fF of charge with C1 on release (+5 to 6 mV), and its leakage through the open switch pulled the 10 MOhm v_mid preset by 1 mV at typical and 86 mV at fast. Tying the output node to v_mid instead moved the preset by 11.8 mV, because the OTA's hold current then flowed into v_mid. The output node is now tied to the load-mirror gate while hold, so both halves stay diode-loaded and balanced. v_ctrl then stays within 0.24 mV of its preset for 2 us after release at typical and within 1.3 mV at slow and fast (copies of the whole-circuit deck cut to 4 us).

## Bias: vbp followed the supply at power-up
No current flows in ibias during the supply ramp, so every PMOS gate on vbp rose with vdd, and 100 nA then needed 3 to 4 us to pull it down, over 20 us with the sources' gates on it. gc_bias now has a start-up that pulls vbp down until a 5 nA sense copy conducts, which costs about 4 nA once biased. vbp settles in 1.2 to 1.8 us in the ota bench's power-up copy. The OTA's load-mirror gate still takes 12.6 to 14.8 us (ota_bias_settle, against 5 us), because it starts near 0.1 V and about 0.35 pF of L=20 gates charge from about 8.5 nA a branch.

## OTA: lifting the tail alone trapped the folding nodes
A try that lifted the OTA's tail from vdd while hold, without the folding nodes, put the input pair in triode and left fold_p and fold_n near 1.2 V for over 20 us (ota bench power-up copy at fast), so that kick was not kept.

## V-to-I: the exponential version put a 15 us pole inside the loop
The exponential V-to-I met Kv/f of 4.1 to 4.9 per volt at every corner and supply (vco bench), but in the whole-circuit clock runs the frequency kept moving for 30 us and more after release, against v_ctrl. A step of 10 mV on v_ctrl of the V-to-I alone (gc_bias and gc_v2i, typical, plain ngspice) moved the gate of the exponential device by only half its final step after 10 us and 85% after 20 us, because the 29 MOhm divider of res_high_po carries its own distributed capacitance and the 350 um² gate of the exponential device. A 20 times shorter divider made the base buffer's 1.3 MOhm output part of the ratio and doubled Kv/f, and a capacitor across the upper string left a slow share of about two thirds. The degenerated V-to-I answered the same step within 0.5 us, so it is back in the design, with its Kv/f spread of 2.4 to 6.2 per volt and its preset errors of about 10% at slow and fast left open. An exponential V-to-I needs a divider of a few hundred kOhm with a stiff buffer at each end.

## Chopping check: the mismatched runs wrote no record
In benches/chop_mismatch.sp the records were named `clk_$shift.txt` inside the foreach loop, and ngspice read `$shift.txt` as one variable, so both mismatched runs stopped with "shift.txt: no such variable". The names are now `clk_{$shift}.txt` and `ready_{$shift}.txt`.

## OTA: bias_hi falling pulled vbp down
When bias_hi fell, v_r and v_c rose by 5 to 8 mV together and v_r took several microseconds to come back, which the loop read as a frequency error of about 1% (whole-circuit clock runs at typical and slow with the inner nodes saved). vbp dropped 2 mV at that edge and recovered over more than 3 us. The threshold reference MTREF had its source switched by MUSW, and the falling source pulled vbp down through MTREF's gate. Switching it at the drain reversed the sign of the step. MTREF now runs all the time at half its former current into a diode of half the former width, so the threshold sinks carry the same current, and MTOFF still grounds tbias while bias_hi is low.

## OTA: start-up kicks cannot bring the bias under 5 us
A third round of kicks and self-disabling start-up paths on the load-mirror gate gave bias_settle of 9.5 to 12.4 us at typical, against 12.2 before (ota bench, power-up copy). The limit is the tail node. The input pair's well is tied to the tail, so after the supply ramp the tail sits about 110 mV low with about 1.1 pF on it and only the 34 nA tail current to charge it, a time constant near 2.6 us, and the folding nodes and the mirror cannot settle before it does. Even ideal presets of tail, nbias and mirror while hold gave 2 to 4.8 us, and a preset a few millivolts off its natural value would move v_ctrl at every release. The clock benches start from the operating point with hold asserted, where no bias node moves after release, so this affects only starts straight after power-up.

## Reference: a single-material hold string missed R1 − R2 at slow
While hold is asserted the C2 branch current returns through MHOLD and the hold string, whose ratio to R1 − R2 sets where v_sc starts. With the string in res_high_po 1.41 um alone the effective ratio (a DC operating point of bias, sources, resistors and C2 with hold asserted) was 1.043 at typical, 1.096 at slow and 1.056 at fast, because the ss and ff poly widths move R2 and so R1 − R2 by less than any single material. After release v_sc relaxes to its running value and the OTA integrates the difference, which moved clk by about 2% at slow. Now 70% of the string is res_high_po 0.35 um, whose width moves with the corner poly like R2, and MHOLD is at minimum length, which halves its 2 mV drop: 1.043, 1.077 and 1.075. Every usable kit resistor has a positive temperature coefficient (res_high_po +514 ppm/K, res_generic_po +892, diffusion +1422) while R1 − R2 is flat, so the string stays 1.5% low at 0 C and 2.2% high at 70 C, and no series mix of kit resistors meets ±1% at all corners.

## V-to-I: a fourth round met the gain and missed the current
An exponential V-to-I whose divider is a 2.9 MOhm poly string over two MOS devices at zero drain-source voltage, with both ends driven by flipped voltage followers, met Kv/f of 4.33 to 4.78 per volt at every corner and supply (vco bench) and answered a 10 mV step on v_ctrl within 0.9 us. It drew 510 nA with the ring at typical against 378 nA, and the whole circuit 3.19 uA at fast against the 3 uA limit (clock run, 36 us). Its preset missed by −6.7% at slow and 1.62 V. The followers take most of the current, because they are sized for f_max at slow. The degenerated V-to-I stayed in the design until the OTA's slew paths were removed (below); the fourth round is now typed by scripts/type_v2i.py.

## Loop: more gain made it ring
Halving C1 to one 19 x 19 um MIM roughly doubles the loop gain. In whole-circuit clock runs at typical (36 us, inner nodes saved) the frequency then swung +1.0%, −1.2% and +0.4% about its final value with a period near 35 us, and at slow it overshot by 6%, so neither settled sooner than with C1 at 1.49 pF. A resistor in series with C1 damped it: with 6.7 MOhm and C1 at 0.5 pF, both ideal, typical stayed within 0.03% of its final value from 27 us and fast from 20 us. In res_high_po that resistor would be about 6 mm of 0.35 um strip with about 0.9 pF of body capacitance, which puts a pole on v_ctrl near the crossover and cancels the zero. In one of these runs v_sc followed the frequency about 5 us late, against about 3 us from the charge balance of C2, C3 and R2's body, and the cause was not found. C1 stays at 1.49 pF with no zero for now.

## Measurements: a short record voided the supply current at slow
At slow the clock runs at about 0.85 MHz and chopping starts near 14.7 us, so a 36 us record holds only 8 chopping pairs after the start of the settling check, which needs 11. The measurement treated that as a broken input and exited with an error, and sign-off then dropped every figure of the run, the supply current included. A clean record that ends too soon is now reported as not settled, with no frequency figure, and only a record with no clock pair after the start is an error. The tests that fed a short record to the failure cases had passed only because of that error, so they now start after the record's end.

## OTA bench: a fourth copy made the transient crawl
The bias_hi step was first added to the ota bench as a fourth OTA copy beside the power-up copy. Under the sign-off's start-up file (ngbehavior=hsa) the typical and slow transients then ran for more than 20 minutes, while the same deck ran in 20 s without that file, and in 17 to 19 s with either the power-up copy or the step copy left out. The cause inside ngspice's time-step control was not found. The step has its own short deck, benches/blocks/ota_kick.sp, and the ota bench takes under 4 minutes again.

## Loop: the presets kicked the loop at every release
With the OTA integrating from the moment hold fell, every error in the starting state went straight into C1: v_sc preset 4.3% above its running mean at typical and 7 to 8% at slow and fast (hold string), the sawtooth building up on v_sc, and the make-before-break offset before chopping started. In a loop surrogate (the real bias, sources, resistors, C2, OTA and phase generator with an ideal exponential VCO, plain ngspice, 40 us in 30 s) the hold preset alone moved clk by +3% at typical and +8% at slow before the loop pulled it back. The OTA's output now stays parked on its v_mid preset until ready, so v_sc settles on the running clock first and the loop starts with the true frequency error. The park is the OTA's hold input driven from the inverse of ready (one inverter beside the sequencer), and the sequencer's counts went from 16 and 24 ring cycles to 8 and 12, so the park lasts six clk periods, about two v_sc time constants.

## OTA: the wake slew paths only drew current
With the loop parked until ready, the slew paths that bias_hi enabled never acted on C1: bias_hi falls two clk periods before ready. They drew about 300 nA of the OTA's 408 nA at typical (operating point of gc_bias and gc_ota, inputs balanced), 315 nA at fast, because their tails ran all the time to avoid a kick when bias_hi fell. They are removed, bias_hi is left unconnected in gc_ota, and the ota bench still reads gm, offset and phase margin in both modes, now equal by construction. The planted fault on the threshold reference went with them.

## V-to-I: the fourth round back in
The current freed by the slew paths pays for the exponential V-to-I of the fourth round (entry above): Kv/f 4.21 to 4.78 per volt at every corner and supply, presets −1.4 to +1.8% at typical, +2.3 to +3.0% at fast and −6.7 to +2.3% at slow (vco bench), and the whole circuit draws 2.87 uA at fast (clock bench, 36 us). Its preset at slow and 1.62 V stays open under vco_preset.

## OTA: the preset switches kicked v_mid on release
In the round-four V-to-I, v_mid is also the reference of the followers, so any charge on v_mid moves the ring. When the park ended, the W=2 and W=4 preset switches injected enough charge to pull v_mid down 6 mV for about half a microsecond, and clk fell 2.7% for two periods (whole-circuit probe at typical, inner nodes saved). At minimum width the dip is 1.6 mV and the output switches share less charge with v_ctrl as well. An NMOS-only preset was worse (3.9 mV).

## Loop: the zero
The v_sc pole sits about three clk periods out at every corner (2.3 us at fast, 3 us at typical, 3.5 us at slow: surrogate runs with the VCO held open and a 1% frequency step), because it is the charge balance of C2 against C3, R2's body and the OTA input. A resistor in series with C1 puts the zero on it. In res_xhigh_po its body is small, but ngspice applies none of that model's drift (entry above), so R_z is res_high_po 0.35 um like R1, and R_z C1 then follows the corner as the pole does: 2.55, 3.21 and 3.93 us at fast, typical and slow (ota bench, row ota_zero). The kit model puts its area capacitance, about 60 fF, at each end. A zero well beyond the pole (R_z C1 of 4.6 us) left a slow closed-loop pole near the zero, and clk crept towards its final value for more than 20 us after the first approach.

## Reference: R1's body capacitance was counted twice
The type script loaded every R1 unit with an estimated area and edge capacitance, but the kit's res_high_po model already carries the area term at its ends. R1 now gets the edge term only; R2 (res_generic_po, no capacitance in its model) keeps both. The change moved the locked frequency by +0.3% at typical and +0.6% at fast (whole-circuit clock runs), because it changes how v_r recovers after each chopping edge, which is the lock shift of design review L3.

## Chopping: the make-before-break switches joined v_r and v_c
With the old drain switches, chopping on against chopping off moved the locked frequency by +0.53% at typical with matched sources, and doubling the overlap added +0.35% at typical, +0.33% at slow and +0.28% at fast (loop surrogate). During the 2 to 6 ns overlap the four NMOS switches conduct about 1 mV of branch difference, and their channel charge adds to it: switches eight times weaker still gave +0.29%. The same charge makes the start of chopping a step in the lock point, which the proportional path of the zero turns into a dip of about 1% when the loop starts. benches/blocks/chop.sp now measures both shifts on the front end with an ideal VCO (rows chop_overlap and chop_on_off); with the drain switches it read 0.54% and 0.94% at fast.

## Chopping: steering cascodes instead of drain switches
Each source now steers its current through one of two lvt cascodes (W=1, L=0.5), one to v_r and one to v_c, so no switch ever joins the branches. Taking the cascode gates straight from vbpc made vbpc, which the OTA shares, jump 140 mV at each chop edge and moved f by 0.34%, so gc_isrc takes vbpc through about 460 kOhm and 0.85 pF (0.05% with 0.2 pF). A PMOS pull-down stalled short of vbpc at 1.62 V and 0 C, where vbpc sits near the PMOS threshold, and the mirror's headroom dipped from 0.42 to 0.27 V each period; an NMOS pulls the gates down instead. The chop bench then reads an overlap shift of 0.0004 to 0.0010% and an on-off shift of 0.004 to 0.012% at the three corners, and a 1.9 mV source mismatch moved f by −0.025% with chopping against 7.7% without (loop surrogate at typical). With the OTA's zero the front end at slow still drifted by 0.03 to 0.04% between its two windows at 50 us, so the bench's runs are 70 us. The whole circuit at fast drew 1.808 uA against 1.810 uA over the same window with the old switches.

## Loop: half the C1 rang
With C1 at about 0.5 pF behind 5.5 MOhm (the same zero, twice the gain) the whole circuit rang with a period near 20 us at all three corners (clock runs, 36 us: 0.78 to 0.88 MHz at slow, ±1% at typical, 1.27 to 1.36 MHz at fast), and 0.63 pF behind 4.3 MOhm overshot by 2.2% at slow. C1 stays at about 1.1 pF behind 2.9 MOhm, where typical and fast reached their final values without ringing in the same bench with the drain switches. The ringing was first read as an effect of the steering cascodes, because the smaller C1 had been left in the working copy; it showed with the drain switches as well (the clock bench of an interrupted full sign-off run).

## Phase generator: the gaps followed vdd
The RC threshold inverters at L=1 switched late and slowly, so the p1 fraction moved by 0.99e-3 at typical and 1.65e-3 at slow between 1.8 V and either end of the supply (phase bench). At L=0.5, with the RC resistors from 500 to 560 um to keep the gap near 8 ns, it moves 0.72e-3 at typical, 1.41e-3 at slow and 0.33e-3 at fast for the same current. At r = 2 (−0.42 per unit of p1 fraction, −0.37 measured by doubling the RC) the slow figure is 0.052 to 0.059% of f against a 0.05% share of the supply budget (row p1_supply, pending). Gaps from ring taps are not built.

## Reset: a short reset after power-up starts the clock far from lock
After the supply comes up from 0 V, v_mid and C1, which hangs on it through the OTA's preset switches while park is high, charge slowly. At slow with a 100 ns supply ramp and the 100 nA bias they were at 0.545 V and 0.516 V 50 us after the ramp, against 0.786 V, and came within about 1 mV only about 150 us after it. Released 5 us after the ramp, the first clk edge came 86 us after release, v_sc ran up to the rail meanwhile, and 125 us after release the clock was still 9.5% below its settled frequency, which misses the wake row. At typical a release 8 us after the ramp gave no clk edge for 21 us, and with no reset pulse the clock rose from 0.1 MHz and was still 30% low 40 us after the supply came up. With reset held 200 us after the ramp at slow, as wake_powerup.sp holds it, every node that holds state was within 0.05 mV of the reset operating point at release, and the clock settled within 1% 23.5 us later. These power-up runs were made outside the committed benches and were not rerun for this note. Every committed bench starts from the operating point or holds reset for 200 us, so none showed it, and no document said how long to hold reset. The README and the datasheet now require rst_n low for at least 200 us once vdd is within 1.62 to 1.98 V. The circuit is unchanged.

## Documents: the supply current named no clk load
The output buffer draws C·vdd·f for whatever hangs on clk, but the idd figures (2.08 uA at typical, 2.87 uA at fast, clock bench) were given without the bench's load of one sky130_fd_sc_hd__buf_1 input and 20 fF, and the datasheet opened with "draws under 3 uA". About 0.5 pF more on clk takes typical past 3 uA. At fast, where the untrimmed clock runs near 1.3 MHz, one kit inverter input and 50 fF on clk gave 3.12 uA (a run outside the committed benches, not rerun for this note). The README and the datasheet now name the load beside the figures.

## Documents: model_sigma was listed as not built while the circuit misses it
The pending list gave model_sigma only as not built. The 30 fixed-seed ota samples at typical give σ(Vos) 1.86 mV, and the offset moves f by about 0.7% per mV (V_SC near 0.15 V), so the OTA alone gives about 1.3% against the 1% of the row, before the source pair's residue. The pending row and the README now say so, and the row stays open.
