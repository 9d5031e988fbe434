# Corner crossings

The locked corners move process, passives, supply and temperature together (slow is ss with high passives at 1.62 V and 0 C, fast is ff with low passives at 1.98 V and 70 C). In the kit the transistor corner also moves the poly width of both resistors, so ss with low passives and ff with high passives give the widest spread of R1 − R2 and C2, and supply and temperature can pair with either process. We run every block testbench once at four crossings of these, outside CI, and record here what holds and what does not.

## Corners

| Corner | Process | Resistors and capacitors | vdd | Temperature |
|---|---|---|---|---|
| ss_rlow | ss | low | 1.8 V | 27 C |
| ff_rhigh | ff | high | 1.8 V | 27 C |
| ff_hot_low | ff | nominal | 1.62 V | 70 C |
| ss_cold_high | ss | nominal | 1.98 V | 0 C |

- The two passive crossings name only process and passives, so they run at the nominal 1.8 V and 27 C.
- The two supply and temperature crossings name no passives, so they use the kit's nominal resistor and capacitor files. The deck headers were checked for parameters_res_nom and parameters_cap_nom.

## Running them

    make crossings

This runs `signoff sim signoff/crossings.toml ota vco phase seq rref --corner ss_rlow,ff_rhigh,ff_hot_low,ss_cold_high -j 2 --out build/signoff/crossings` and prints every figure and every row's verdict. The table and the values stay in build/signoff/crossings/spec (table.md, values.csv). The run below took 12 minutes on two cores (19:06:53 to 19:18:36 UTC).

- signoff/crossings.toml includes signoff/groundclock.toml and adds only the four corners, so the decks and the rows are the project's own and a changed limit needs no second edit.
- The whole-circuit benches (clock, pvt, wake, chop_mm, recovery, wake_powerup) come in with the include but are not run. The logic benches have no corners and are not run either.
- `--corner` replaces the corners of every row, so rc_freq_typ, which holds at typical only, is printed as missed at each crossing. That verdict does not apply, and the figure is kept as the untrimmed lock frequency of the corner.
- The target returns non-zero whenever a row misses, as `make clock` does.
- phase and seq have no rows. Their figures are set against the block budgets of the architecture (gaps of 5 to 20 ns, 100 nA for gc_phase, 200 nA for gc_seq), which are not rows.

## Netlists of this run

Every figure is from the schematic, on the netlists of the working tree on Fri Dec 25 19:06:53 UTC 2026, when `make crossings` was started (build/netlist, head 9a67292). The target's own `make all` netlisted them, and no schematic or netlist changed until the run had finished. Four blocks had changed since the earlier crossing run:

- gc_v2i is the committed schematic. The uncommitted V-to-I of the earlier crossing run was reverted shortly before this run.
- gc_ota is uncommitted. MTREF is always on at L = 16 um, MTD is one unit and MUSW is removed.
- gc_rref is uncommitted, with a new hold string (two wide 1.41 um units, then three straight 0.35 um units).
- gc_c2 is uncommitted, with the hold switch MHOLD at L = 0.15 um.

The OTA, VCO and hold figures will move if these blocks change before they are committed. Since then the V-to-I has become the exponential one typed by scripts/type_v2i.py, the OTA has lost its slew paths and gained the zero resistor, the hold string and the phase generator's inverters have changed, and none of that has been run at the crossings yet. For reference, the last column of each table is the same benches at the locked corners on a copy of the same netlists (`signoff sim signoff/crossings.toml ota vco phase seq rref --corner typical,slow,fast -j 2`, run straight after).

## OTA (ota bench)

| Row | Limit | ss_rlow | ff_rhigh | ff_hot_low | ss_cold_high | Crossings | typical, slow, fast |
|---|---|---|---|---|---|---|---|
| ota_pm | ≥ 60 deg | 70.8 | 76.5 | 75.1 | 71.7 | met | 74.0, 73.3, 73.5 |
| ota_gm | 0.30 to 0.42 uS | 0.357 | 0.358 | 0.333 | 0.372 | met | 0.358, 0.359, 0.343 |
| ota_gm_hi | 0.30 to 0.42 uS | 0.357 | 0.358 | 0.333 | 0.372 | met | 0.358, 0.359, 0.343 |
| ota_vos | ±0.2 mV | 0.005 | 0.003 | 0.020 | −0.010 | met | 0.004, 0.036, −0.022 |
| ota_vos_hi | ±0.2 mV | 0.004 | 0.002 | −0.007 | −0.011 | met | 0.003, 0.036, −0.027 |
| ota_slew_leak | ≤ 1 % | 0.001 | 0.002 | 0.027 | 0.001 | met | 0.001, 0.001, 0.029 |
| ota_fold | ≥ 0.333 | 0.513 | 0.543 | 0.547 | 0.530 | met | 0.527, 0.531, 0.546 |
| ota_tail_vds | ≥ 0.3 V | 1.07 | 1.24 | 1.18 | 1.16 | met | 1.15, 0.87, 1.47 |
| ota_bias_settle | ≤ 5 us | 8.4 | 13.4 | 17.6 | 12.2 | missed at all four | 12.0, 7.8, 14.4 |

ota_pm is the lower of the two bias modes. The bench picks its v_sc for fc_khz from the supply alone, so at ff_hot_low and ss_cold_high it takes the value of the other process. fc_khz is no row and is left out here.

## VCO (vco bench)

| Row | Limit | ss_rlow | ff_rhigh | ff_hot_low | ss_cold_high | Crossings | typical, slow, fast |
|---|---|---|---|---|---|---|---|
| vco_kv_min | ≥ 4.0 1/V | 3.75 | 3.06 | 2.65 | 4.05 | missed at ss_rlow, ff_rhigh, ff_hot_low | 3.42, 4.04, 2.41 |
| vco_kv_max | ≤ 5.0 1/V | 5.64 | 4.37 | 3.84 | 6.27 | missed at ss_rlow, ss_cold_high | 4.99, 6.21, 3.71 |
| vco_lock | 0.45 to 1.15 V | 0.803 | 0.758 | 0.743 | 0.812 | met | 0.770, 0.690, 0.929 |
| vco_f_min | ≤ 0.70 MHz | 0 | 0 | 0 | 0 | met | 0, 0, 0 |
| vco_f_max | ≥ 1.55 MHz | 3.21 | 2.08 | 2.56 | 2.52 | met | 2.66, 3.65, 1.97 |
| vco_monotonic | 1 | 1 | 1 | 1 | 0 | missed at ss_cold_high | 1, 1, 1 |
| vco_preset | ±2 % | −21.6 | +17.3 | +8.1 | −9.8 | missed at all four | −1.9, +11.6, −10.8 |
| f_lock_mhz (no row) | | 1.456 | 0.761 | 0.951 | 1.054 | | 1.003, 0.842, 1.305 |

An f_min of 0 means that the ring does not start at v_ctrl = 0.45 V, which the row allows. With the committed V-to-I this holds at every corner of both runs, and the lock points lie between 0.69 and 0.93 V.

## R1, R2 and C2 (rref bench)

| Figure | ss_rlow | ff_rhigh | ff_hot_low | ss_cold_high | typical, slow, fast |
|---|---|---|---|---|---|
| freq_rc_mhz (rc_freq_typ, typical only) | 1.427 | 0.745 | 0.932 | 1.033 | 0.982, 0.825, 1.278 |
| r1_ohm | 976.3 k | 1.3245 M | 1.1914 M | 1.1308 M | 1.1544 M, 1.2873 M, 1.0155 M |
| r2_ohm | 600.1 k | 756.5 k | 681.9 k | 671.0 k | 671.1 k, 774.0 k, 595.6 k |
| c2_f | 1.863 p | 2.362 p | 2.106 p | 2.106 p | 2.106 p, 2.362 p, 1.863 p |
| hold_ratio | 1.106 | 1.031 | 1.034 | 1.048 | 1.036, 1.069, 1.069 |

The untrimmed lock frequency spans 0.745 to 1.427 MHz over the crossings, against 0.825 to 1.278 MHz over the locked corners. Both ends lie inside the VCO range measured at the same corner.

## Phases (phase bench)

| Figure | Budget | ss_rlow | ff_rhigh | ff_hot_low | ss_cold_high | Crossings | typical, slow, fast |
|---|---|---|---|---|---|---|---|
| least gap | 5 to 20 ns | 6.9 | 10.4 | 8.8 | 8.2 | inside | 8.5, 12.5, 6.3 |
| largest gap | 5 to 20 ns | 7.1 | 10.5 | 9.0 | 8.4 | inside | 8.7, 12.9, 6.4 |
| chop_overlap_ns | a few ns | 2.02 | 2.92 | 2.63 | 2.34 | | 2.48, 3.10, 2.03 |
| p1_fraction | | 0.4931 | 0.4896 | 0.4911 | 0.4918 | | 0.4915, 0.4873, 0.4938 |
| idd_na | 100 nA | 154 | 207 | 176 | 190 | over at all four | 174, 155, 258 |

Every edge fell inside its window, so the bench passed its own check at all four.

## Sequencer (seq bench)

| Figure | Budget | ss_rlow | ff_rhigh | ff_hot_low | ss_cold_high | Crossings | typical, slow, fast |
|---|---|---|---|---|---|---|---|
| clk_mhz at a 2 MHz ring | 1.00 MHz | 1.0000 | 1.0000 | 1.0000 | 1.0000 | inside | 1.0000, 1.0000, 1.0000 |
| ready_us | | 13.55 | 13.55 | 13.55 | 13.55 | | 13.55, 13.55, 13.55 |
| idd_na | 200 nA | 229 | 421 | 324 | 299 | over at all four | 288, 172, 1159 |

bias_hi was low and ready high at the end of every run.

## Failures

No bench failed to run and no ngspice run reported an error. The ring oscillates at every crossing, the lock point lies inside the OTA's output range, the phases keep their order and the sequencer divides and sequences. `make crossings` returned non-zero because of these misses:

- vco_preset misses at every crossing, by −21.6 % (ss_rlow), +17.3 % (ff_rhigh), +8.1 % (ff_hot_low) and −9.8 % (ss_cold_high). It also misses at slow (+11.6 %) and fast (−10.8 %), and meets only at typical (−1.9 %). The preset v_mid is a replica of the transistors and cannot see the passive corner, while the lock frequency moves with R1 − R2 and C2, so the passive crossings start the loop furthest from lock.
- vco_kv_min misses at ss_rlow (3.75 per volt), ff_rhigh (3.06) and ff_hot_low (2.65), and vco_kv_max at ss_rlow (5.64) and ss_cold_high (6.27). With the committed V-to-I, Kv/f falls as the supply rises at every corner, by 1.4 to 1.55 times from 1.62 to 1.98 V, so ss_rlow misses both rows. Over the crossings Kv/f spans 2.65 to 6.27 per volt (2.4 times), about as wide as at the locked corners (2.41 to 6.21), where kv_min also misses at typical and fast and kv_max at slow. Most of the spread comes from the supply dependence of the V-to-I, not from the crossings.
- vco_monotonic misses at ss_cold_high. The ring runs at 3.06954 MHz with v_ctrl 0.2 V below the supply and at 3.06948 MHz with v_ctrl at the supply, so the frequency is flat to 20 ppm at the top and the bench's strict check fails. The flat part lies three times above the lock frequency (1.054 MHz), so it gives no false lock point, but the row misses as written.
- ota_bias_settle misses at all four (8.4 to 17.6 us against 5 us), as at the locked corners (7.8 to 14.4 us, already pending).
- gc_phase draws 154 to 207 nA and gc_seq 229 to 421 nA, over their 100 nA and 200 nA budgets at every crossing. Both are over budget at the locked corners too, gc_seq most at fast (1159 nA), so these are not crossing effects.

Not run here: the clock bench at the two passive crossings, which the design review asks for (S1), and rc_error and temp_dev at them. A whole-circuit run at four corners would take hours.
