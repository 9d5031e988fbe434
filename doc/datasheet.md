# groundclock datasheet

groundclock is a 1.00 MHz always-on clock for SKY130 that draws under 3 uA. A ring oscillator is locked to the time constant of an on-chip resistor difference and a switched capacitor, so its frequency follows R1 − R2 and C2 rather than transistor speed, supply or temperature. The two reference current sources swap branches every clock period, and their mismatch averages out over each pair of periods.

## Operation

The sources (gc_isrc) drive 300 nA each into the reference branch v_r (R1 to ground) and the capacitor branch v_c (R2 into v_sc, with C3 holding v_sc and C2 switched onto it while clk is high and discharged while clk is low). In lock the charge that C2 removes each period balances the source current, which gives

    f = k / ((R1 − R2) (C2 + Cp)),   k = 1 + 1/(8 r (r + 1)),   r = C3/C2 = 5

with Cp the stray capacitance on C2's switched plate. The OTA (gc_ota) integrates v_c − v_r onto C1, gc_v2i converts that voltage into the starving current of a five-stage ring (gc_ring) at twice the clock rate, and the sequencer (gc_seq) divides the ring by two, so clk has 50% duty whatever the ring's own duty. gc_phase derives the non-overlapping switch phases p1 and p2 from clk, and the overlapping chop and chop_b from the sequencer's chop.

At reset (rst_n low) the sequencer holds clk low, C1 is preset to v_mid (a replica of the lock control voltage), v_sc is preset through a resistor equal to R1 − R2, and the ring's first node is held low. After release the OTA runs with its slew boost (bias_hi) for N1 = 64 ring cycles, and chopping starts after N2 = 96, when ready rises.

## Changes from the 0.18 um design

The design follows the ring ICO of Xiao et al. (Proc. SPIE 12506, section 3) and differs in three ways.

- The supply is 1.62 to 1.98 V instead of 0.77 V. SKY130's 1.8 V devices have thresholds near 0.9 V (PMOS, long channel) at the slow, cold corner, which leaves no room for a sub-volt supply.
- The bootstrapped switch becomes a plain transmission gate. At 1.62 V an NMOS switch passing 0.15 V has more than 1.4 V of gate drive.
- The capacitor branch carries R2 in series with the switched C2, and the frequency is set by R1 − R2. In the kit's models both poly resistors drift upward (res_high_po +514 ppm/K, res_generic_po +892 ppm/K), so no series mix is flat. Their difference is, at R2/R1 near 0.58. The cost is a smaller signal (V_SC = I (R1 − R2), about 0.15 V), so the OTA's offset moves the frequency by about 0.7% per mV.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| ibias | input | 100 nA sunk from vdd into an NMOS diode |
| rst_n | input | active-low reset and preset |
| clk | output | 1.00 MHz, rail to rail |
| ready | output | high once chopping runs |

## Blocks

| Cell | Contents | Main sizes |
|---|---|---|
| gc_bias | 100 nA NMOS diode, PMOS reference, cascode gate voltages | NMOS 2/4, PMOS 4/8 (um) |
| gc_isrc | two sources of three 4/8 pfet units, lvt cascodes, NMOS chopping switches | 96 um² per source |
| gc_rref | R1: 10 × res_high_po 1.41 × 500 um; R2: 13 × res_generic_po 1 × 1011 um; hold resistor 4 × res_high_po 1.41 × 523 um | R1 1.154 MΩ, R2 0.671 MΩ at typical |
| gc_c2 | C2 one MIM 32 × 32 um, C3 five units, switches, preset switch | C2 2.07 pF at typical |
| gc_ota | folded cascode, lvt input pair 840 um² each, C1 stacked MIM 4.1 pF, slew-boost pairs | |
| gc_v2i | degenerated M6, current clamp, offset current, mirrors, v_mid replica | |
| gc_ring | five starved stages, crowbar-free restorer, start-up hold | |
| gc_phase | RC non-overlap delays, make-before-break chop | |
| gc_seq | divide by two, chop toggle, start-up counter with gated clock | 36 sky130_fd_sc_hd cells |

## Results

At typical (tt, 1.8 V, 27 C) the schematic locks at 1.014 MHz with 49.99% duty and draws 2.08 uA including the 100 nA bias (clock bench in a clean-clone run of CI, averaged over 75 to 100 us after a release at 2 us). The lock frequency is 1.29% above 1/((R1 − R2) C2) of the same kit devices (1.001 MHz in the rref bench), against the 0.4% that k predicts, which leaves about 0.9% for Cp, switch charge, the OTA's offset and the drift still left in the window. At the slow corner it runs 4.05% below its own RC value and at the fast corner 3.50% above.

The loop approaches lock slowly. bias_hi carries the frequency 1 to 3% past its final value, and the low-bias loop then returns with a time constant near 20 us, so the spread of chopping-pair frequencies over 75 to 100 us (lock_ripple) is 0.32% at typical, 2.17% at slow and 1.08% at fast against the 0.2% limit. The same drift spoils the supply rows, which miss the 1% limit at every corner, while the temperature rows stay within 0.73%. The frequency settles within 1% in 34.3 us at typical and 70.0 us at fast; at slow the v_mid preset starts the clock 57% fast and it has not settled by the end of the 100 us run. The table of every row is in the README. No layout is drawn, so every figure is from the schematic with estimated wire loads, and no plots are included yet.
