# groundclock datasheet

groundclock is a 1.00 MHz always-on clock for SKY130 that draws 2.08 uA at typical (tt, 1.8 V, 27 C) with the clk load given under Results. A ring oscillator is locked to the time constant of an on-chip resistor difference and a switched capacitor, so its frequency follows R1 − R2 and C2 rather than transistor speed, supply or temperature. The two reference current sources swap branches every clock period, and their mismatch averages out over each pair of periods.

## Operation

The sources (gc_isrc) drive 300 nA each into the reference branch v_r (R1 to ground) and the capacitor branch v_c (R2 into v_sc, with C3 holding v_sc and C2 switched onto it while clk is high and discharged while clk is low). In lock the charge that C2 removes each period balances the source current, which gives

    f = k / ((R1 − R2) (C2 + Cp)),   k = 1 + 1/(8 r (r + 1)),   r = C3/C2 = 2

with Cp the stray capacitance on C2's switched plate. The OTA (gc_ota) integrates v_c − v_r onto C1, gc_v2i converts that voltage into the starving current of a five-stage ring (gc_ring) at twice the clock rate, and the sequencer (gc_seq) divides the ring by two, so clk has 50% duty whatever the ring's own duty. gc_phase derives the non-overlapping switch phases p1 and p2 from clk, and the overlapping chop and chop_b from the sequencer's chop.

At reset (rst_n low) the sequencer holds clk low, C1 is preset to v_mid (the V-to-I's estimate of the lock control voltage), v_sc is preset through a hold resistor near R1 − R2, and the ring's first node is held low. After power-up, rst_n must be held low for at least 200 us once vdd is within 1.62 to 1.98 V, so that C1 reaches its v_mid preset. A shorter reset, or none, starts the clock late and far from lock, and misses the wake row (within 1% in 100 us) at the slow corner. After release the ring and C2 run at once, but the OTA's output stays parked on the v_mid preset until ready rises N2 = 12 ring cycles (six clk periods) later, so that v_sc settles on the running clock before the loop acts. Chopping starts at the same edge. C1 sits behind a resistor R_z whose zero cancels the v_sc pole of about three clk periods. bias_hi still falls after N1 = 8 ring cycles but no longer drives any circuit, since the OTA's slew paths were removed.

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
| rst_n | input | active-low reset and preset, held low for at least 200 us once vdd is within 1.62 to 1.98 V |
| clk | output | 1.00 MHz, rail to rail |
| ready | output | high once chopping runs |

## Blocks

| Cell | Contents | Main sizes |
|---|---|---|
| gc_bias | 100 nA NMOS diode, PMOS reference, cascode gate voltages | NMOS 2/4, PMOS 4/8 (um) |
| gc_isrc | two sources of four 4/10.67 pfet units, each steered to v_r or v_c by one of two lvt cascodes (W=1, L=0.5) whose gates swing between vdd and a filtered vbpc | 171 um² per source |
| gc_rref | R1: 10 × res_high_po 1.41 um units of 5 × 98.34 um; R2: 13 × res_generic_po 1 um units of 10 × 99.64 um, with their estimated body capacitance; hold resistor of 2 × res_high_po 1.41 um units of 3 × 102.95 um and 3 × res_high_po 0.35 um units of 113.5 um | R1 1.154 MΩ, R2 0.671 MΩ at typical |
| gc_c2 | C2 one MIM 32.3 × 32.3 um, C3 two units, switches, preset switch | C2 2.11 pF at typical |
| gc_ota | folded cascode, lvt input pair 150 um² a side, C1 stacked MIM behind the zero resistor R_z (res_high_po 0.35 um), output park and preset switches | gm 0.36 uS, C1 1.1 pF, R_z 2.9 MΩ at typical |
| gc_v2i | exponential: flipped followers drive a 2.9 MΩ divider whose tap sets a weak-inversion device, ring-current estimate and v_mid preset, ceiling, offset current, mirrors | Kv/f 4.2 to 4.8 per volt |
| gc_ring | five starved stages, crowbar-free restorer, start-up hold | |
| gc_phase | RC non-overlap delays (L = 0.5 threshold inverters), make-before-break chop | gaps near 8 ns at typical |
| gc_seq | divide by two, chop toggle, start-up counter with gated clock (N1 = 8, N2 = 12 ring cycles) | sky130_fd_sc_hd cells |

## Results

The table of every row, with the command that reproduces it, is in the README; all figures are from the schematic with estimated wire loads, from the sign-off run of this design (`signoff run signoff/groundclock.toml`, 36 us whole-circuit runs), and nothing is drawn or extracted yet. At typical the clock starts at 1.0006 MHz, falls to 0.989 MHz when the loop starts after its park and is at 0.9956 MHz when the run ends at 36 us, against 0.9825 MHz for 1/((R1 − R2) C2) of the same kit devices (rref bench). The loop has not settled to the 0.02% that the measurements require by the end of any run, so no row of the clock, supply, temperature and wake benches has a figure yet. The supply current, including the 100 nA bias, is 2.08 uA at typical and 2.87 uA at fast with clk loaded by one sky130_fd_sc_hd__buf_1 input and 20 fF (clock bench). The fast figure is taken with the untrimmed clock near 1.3 MHz, and a heavier clk load adds its C·vdd·f. The OTA meets its own rows at every corner except the 5 us start-up of its bias, the V-to-I meets its gain rows at every corner and misses its preset by 6.7% at slow and 1.62 V, and the chopping edges move the lock by 0.012% or less (chop bench). The block benches at the four corner crossings in doc/crossings.md ran on the previous design. No plots are included yet.
