# groundclock

groundclock is a 1.00 MHz always-on clock for a SKY130 optical-transceiver management chip. It keeps the module's housekeeping running while the link sleeps, and is specified to draw at most 3 uA from 1.62 to 1.98 V over 0 to 70 C.

It is a frequency-locked ring oscillator. Two matched cascoded PMOS sources of 300 nA feed a reference branch (R1) and a switched-capacitor branch (R2 in series with C2, switched at the clock rate, and a holding capacitor C3). An OTA integrates the difference of the two branch voltages onto C1, a V-to-I converter turns that voltage into the starving current of a five-stage ring, and the sequencer divides the ring by two. The loop settles where

    f = k / ((R1 − R2) (C2 + Cp)),   k = 1 + 1/(8 r (r + 1)),   r = C3/C2 = 5

so the source current drops out. The two sources swap branches every clock period (chopping), so their mismatch averages out over each pair of periods. R1 (res_high_po) and R2 (res_generic_po) drift upward at different rates in the kit's models, and their ratio (about 0.58) cancels the first-order drift of the difference.

The design is carried over from a 0.18 um circuit at 0.77 V (Xiao et al., "Design of high precision ring ICO circuit with power supply voltage of 0.77V in 0.18µm CMOS process", Proc. SPIE 12506, section 3). SKY130's 1.8 V thresholds rule out a sub-volt supply at the slow, cold corner, so the supply rises to 1.62 to 1.98 V and the bootstrapped switch becomes a plain transmission gate. The reference's single capacitor branch also becomes R2 plus a switched C2, because both kit poly resistors drift upward and only their difference can be made flat.

## Block diagram

    ibias ─► gc_bias ─┬─► gc_isrc ══ chop ══╦═► v_r ─ R1 ─ vss                   (gc_rref)
                      │                      ╚═► v_c ─ R2 ─ v_sc ─ C3, C2 switched  (gc_rref, gc_c2)
                      │          v_r, v_c ─► gc_ota ─► v_ctrl on C1 ─► gc_v2i ─► gc_ring ─► clk_ring
                      └─► OTA, V-to-I and ring biases         bias_hi ▲                     │
    rst_n ─► gc_seq (SystemVerilog, kit cells) ◄──────────────────────────────────────────────┘
             gc_seq ─► clk (divide by two) ─► output buffer ─► pin clk, and gc_phase ─► p1, p1b, p2 ─► gc_c2
             gc_seq ─► chop ─► gc_phase ─► chop, chop_b (make before break) ─► gc_isrc
             gc_seq ─► bias_hi, ready;  rst_n ─► hold (gates only) ─► gc_ota, gc_c2, gc_ring

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| ibias | input | 100 nA sunk from an external source on vdd into an NMOS diode |
| rst_n | input | active low; presets C1 and v_sc, stops the ring and holds the sequencer in reset |
| clk | output | 1.00 MHz, rail to rail, from a sky130_fd_sc_hd__buf_2 |
| ready | output | high once chopping is enabled |

## Results

Every figure below comes from one clean-clone run of `.ci/run` in this session, on the schematic (transistor-level leaves, the sequencer as kit cells, estimated wire loads); nothing is drawn or extracted yet. Corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, passives high), fast (ff, 1.98 V, 70 C, passives low). Reset is released at 2 us. The clock bench averages chopping pairs over 75 to 100 us, the pvt bench over 50 to 65 us of the row's run and of its own 27 C, 1.8 V run, and the wake bench runs 100 us.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| freq_typ | 0.97 to 1.03 MHz | 1.014 MHz | | | clock |
| rc_freq_typ (project row) | 0.97 to 1.03 MHz | 1.001 MHz | | | rref |
| rc_error | ±5% | +1.29% | −4.05% | +3.50% | clock |
| duty | 45 to 55% | 49.99% | 50.01% | 49.99% | clock |
| idd | 3.0 uA | 2.08 uA | (1.68 uA) | (2.86 uA) | clock, 75 to 100 us |
| lock_ripple | 0.2% | 0.32% (unmet) | 2.17% (unmet) | 1.08% (unmet) | clock |
| supply_dev, 1.62 V / 1.98 V | ±1% | −0.36% / +1.10% (unmet) | −4.16% / +1.29% (unmet) | −1.80% / +1.10% (unmet) | pvt |
| temp_dev, 0 C / 70 C | ±2% | +0.00% / −0.46% | −0.13% / +0.73% | −0.62% / −0.29% | pvt |
| ota_pm, normal / wake bias | 60 deg | 68.6 / 79.8 | 62.4 / 80.7 | 69.3 / 78.9 | ota |
| wake | 100 us | 34.3 us | no value (unmet) | 70.0 us | wake |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus, RTL and gate netlist |
| model rows, flow rows | | not built | | | |

At slow the v_mid preset starts the clock at 1.32 MHz against a lock near 0.84 MHz, and the frequency is still rising when the wake run ends, so the wake measurement finds no settled value there. The tail device of the OTA keeps 0.81 V at the slow corner (ota bench, tail_vds_v). The VCO reaches clk 2.94 MHz at typical and 4.62 MHz at ss with low passives at v_ctrl = vdd (vco block bench, plain ngspice, an earlier session). The non-overlap gaps are 9.5 to 9.7 ns at 1.62 V and 8.1 to 8.2 ns at 1.98 V (phase block bench, plain ngspice, typical process, an earlier session). What is unmet or not built is in `signoff/pending`.

## Using it

Two commands set up a fresh machine and run the work. The first simulates the whole clock at typical (tt, 1.8 V, 27 C) and prints its frequency, duty cycle and supply current; the second runs every test and the sign-off.

    make clock
    make test

`make test` builds the netlists from the xschem schematics and the sequencer from its RTL, runs the pytest tests and the logic benches, runs `signoff run signoff/groundclock.toml` and prints the open items in `signoff/pending`. CI (`.ci/run`) installs the Python packages and calls `make test`. The sign-off step of a clean-clone run took 4887 s (81 minutes) on eight cores, and the whole of `.ci/run` about 85 minutes, far above the 30 minutes aimed at. Every whole-circuit run needs reltol=1e-4, trtol=1 and chgtol=1e-15 to keep the kit flip-flops from changing state inside long time steps (doc/failures.md), and in our timings eight such runs together went only about 3.4 times as fast as one alone. That run ended in SIGNOFF FAIL only because the wake row at slow, which gives no value, was not yet on the pending list; it is listed now.

The Python packages come from PyPI (`python3 -m pip install numpy pytest`, which `.ci/run` does). The project needs these tools on the machine: ngspice, xschem, Yosys, Icarus Verilog, GNU make, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool. `signoff` runs the benches at the three corners and holds each figure to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, and the design is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics (gc_rref.sch is typed out by scripts/type_rref.py) |
| spice/ | gc_core and groundclock, the levels above the leaves |
| rtl/ | gc_seq in SystemVerilog |
| scripts/ | synthesis, the gate-netlist-to-SPICE converter, the resistor-array typist, the logic bench runner |
| benches/ | top-level benches (clock, pvt, wake, ota), the R1, R2 and C2 bench (rref) and block benches |
| groundclock/ | Python measurements of clock records |
| tests/ | pytest tests, Icarus benches, test inputs and planted faults |
| signoff/ | the sign-off configuration, the specification's locked limits and the pending list |
| doc/ | datasheet, design review table, design failures |
