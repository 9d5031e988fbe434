# groundclock datasheet

groundclock is a 1.00 MHz always-on clock for SKY130 that draws under 3 uA. A ring oscillator is locked to the time constant of an on-chip resistor difference and a switched capacitor, so its frequency follows R1 − R2 and C2 rather than transistor speed, supply or temperature. The two reference current sources swap branches every clock period, and their mismatch averages out over each pair of periods.

## Operation

The sources (gc_isrc) drive 300 nA each into the reference branch v_r (R1 to ground) and the capacitor branch v_c (R2 into v_sc, with C3 holding v_sc and C2 switched onto it while clk is high and discharged while clk is low). In lock the charge that C2 removes each period balances the source current, which gives

    f = k / ((R1 − R2) (C2 + Cp)),   k = 1 + 1/(8 r (r + 1)),   r = C3/C2 = 5

with Cp the stray capacitance on C2's switched plate. The OTA (gc_ota) integrates v_c − v_r onto C1, gc_v2i converts that voltage into the starving current of a five-stage ring (gc_ring) at twice the clock rate, and the sequencer (gc_seq) divides the ring by two, so clk has 50% duty whatever the ring's own duty. gc_phase derives the non-overlapping switch phases p1 and p2 from clk, and the overlapping chop and chop_b from the sequencer's chop.

At reset (rst_n low) the sequencer holds clk low, C1 is preset to v_mid (a replica of the lock control voltage), v_sc is preset to a tap of R1, and the ring's first node is held low. After release the OTA runs with its slew boost (bias_hi) for N1 = 64 ring cycles, and chopping starts after N2 = 96, when ready rises.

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
| gc_rref | R1: 10 × res_high_po 1.41 × 500 um; R2: 13 × res_generic_po 1 × 1011 um; tap 2 units above vss | R1 1.154 MΩ, R2 0.671 MΩ at typical |
| gc_c2 | C2 one MIM 32 × 32 um, C3 five units, switches, preset switch | C2 2.07 pF at typical |
| gc_ota | folded cascode, lvt input pair 840 um² each, C1 stacked MIM 4.1 pF, slew-boost pairs | |
| gc_v2i | degenerated M6, current clamp, offset current, mirrors, v_mid replica | |
| gc_ring | five starved stages, crowbar-free restorer, start-up hold | |
| gc_phase | RC non-overlap delays, make-before-break chop | |
| gc_seq | divide by two, chop toggle, start-up counter with gated clock | 36 sky130_fd_sc_hd cells |

## Results

At typical (tt, 1.8 V, 27 C) the schematic locks at 1.012 MHz with 49.99% duty and draws 2.08 uA including the 100 nA bias (clock bench, `signoff sim`, averaged from 75 to 100 us after a release at 2 us, current from 80 to 110 us). The lock frequency is 1.10% above 1/((R1 − R2) C2) of the same kit devices, against the 0.4% that k = 1.004 predicts, which leaves about 0.7% for Cp, switch charge and the OTA's offset. At the slow corner it locks at 0.840 MHz, 0.09% below its own RC value, and at the fast corner 4.48% above. The table of every row, with the runs that made each figure, is in the README.

The frequency still drifts by a few tenths of a percent after lock while the OTA's long-channel bias nodes settle, so the spread of chopping-pair frequencies (lock_ripple, 75 to 100 us) is 0.50% at typical, 0.84% at slow and 1.42% at fast against the 0.2% limit. No layout is drawn, so every figure is from the schematic with estimated wire loads, and no plots are included yet.
