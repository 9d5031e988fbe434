# groundclock

groundclock is a 1.00 MHz always-on clock for a SKY130 optical-transceiver management chip. It keeps the module's housekeeping running while the link sleeps, and is specified to draw at most 3 uA from 1.62 to 1.98 V over 0 to 70 C.

It is a frequency-locked ring oscillator. Two matched cascoded PMOS sources of 300 nA feed a reference branch (R1) and a switched-capacitor branch (R2 in series with C2, switched at the clock rate, and a holding capacitor C3). An OTA integrates the difference of the two branch voltages onto C1, a V-to-I converter turns that voltage into the starving current of a five-stage ring, and the sequencer divides the ring by two. The loop settles where

    f = k / ((R1 − R2) (C2 + Cp)),   k = 1 + 1/(8 r (r + 1)),   r = C3/C2 = 2

so the source current drops out. The two sources swap branches every clock period (chopping), so their mismatch averages out over each pair of periods. R1 (res_high_po) and R2 (res_generic_po) drift upward at different rates in the kit's models, and their ratio (about 0.58) cancels the first-order drift of the difference.

The design is carried over from a 0.18 um circuit at 0.77 V (Xiao et al., "Design of high precision ring ICO circuit with power supply voltage of 0.77V in 0.18µm CMOS process", Proc. SPIE 12506, section 3). SKY130's 1.8 V thresholds rule out a sub-volt supply at the slow, cold corner, so the supply rises to 1.62 to 1.98 V and the bootstrapped switch becomes a plain transmission gate. The reference's single capacitor branch also becomes R2 plus a switched C2, because both kit poly resistors drift upward and only their difference can be made flat.

## Block diagram

    ibias ─► gc_bias ─┬─► gc_isrc ══ chop ══╦═► v_r ─ R1 ─ vss                   (gc_rref)
                      │                      ╚═► v_c ─ R2 ─ v_sc ─ C3, C2 switched  (gc_rref, gc_c2)
                      │          v_r, v_c ─► gc_ota ─► v_ctrl on C1 ─► gc_v2i ─► gc_ring ─► clk_ring
                      └─► OTA, V-to-I and ring biases            park ▲                     │
    rst_n ─► gc_seq (SystemVerilog, kit cells) ◄──────────────────────────────────────────────┘
             gc_seq ─► clk (divide by two) ─► output buffer ─► pin clk, and gc_phase ─► p1, p1b, p2 ─► gc_c2
             gc_seq ─► chop ─► gc_phase ─► chop, chop_b (make before break) ─► gc_isrc
             gc_seq ─► ready ─► inverter ─► park (OTA output on its preset until ready) ─► gc_ota
             rst_n ─► hold (gates only) ─► gc_c2, gc_ring

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| ibias | input | 100 nA sunk from an external source on vdd into an NMOS diode |
| rst_n | input | active low; presets C1 and v_sc, stops the ring and holds the sequencer in reset. After power-up it must be held low for at least 200 us once vdd is within 1.62 to 1.98 V, so that C1 reaches its v_mid preset. A shorter reset, or none, starts the clock late and far from lock, and fails the wake row at the slow corner |
| clk | output | 1.00 MHz, rail to rail, from a sky130_fd_sc_hd__buf_2 |
| ready | output | high once chopping is enabled |

## Results

Every figure below comes from the schematic (transistor-level leaves, the sequencer as kit cells from its synthesised gate netlist, estimated wire loads), from `signoff sim` runs of this design; nothing is drawn or extracted yet. Corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, passives high) and fast (ff, 1.98 V, 70 C, passives low). Every whole-circuit run in the table starts from the operating point with reset asserted, the state that a long reset reaches, and releases reset at 1 us. Each command below reproduces its rows at the three corners.

| Row | Limit | Typical | Slow | Fast | Command |
|---|---|---|---|---|---|
| rc_freq_typ (project row) | 0.97 to 1.03 MHz | 0.9825 MHz | | | `signoff sim signoff/groundclock.toml rref --corner typical` |
| idd (clk loaded by one sky130_fd_sc_hd__buf_1 input and 20 fF) | 3.0 uA | 2.08 uA | (1.71 uA) | (2.87 uA, untrimmed clock near 1.3 MHz) | `signoff sim signoff/groundclock.toml clock --corner typical,slow,fast -j 3` |
| freq_typ, rc_error, duty, lock_ripple | | no figure | no figure | no figure | the same: the loop does not settle inside the 36 us run |
| supply_dev, temp_dev, wake, loop_settle, mismatch rows | | no figure in CI: the loop does not settle inside the run | | | `signoff sim ... pvt`, `wake`, `chop_mm` |
| ota_pm (min of both modes) | 60 deg | 113.4 | 114.7 | 107.2 | `signoff sim signoff/groundclock.toml ota --corner typical,slow,fast --samples 0 -j 3` |
| ota_gm, ota_gm_hi | 0.30 to 0.42 uS | 0.358, 0.358 | 0.359, 0.359 | 0.343, 0.343 | the same |
| ota_vos, ota_vos_hi | ±0.2 mV | 0.00, 0.00 | +0.04, +0.04 | −0.02, −0.02 | the same |
| ota_zero (R_z C1) | 1.5 to 5 us | 3.21 us | 3.93 us | 2.55 us | the same |
| ota_fold, ota_tail_vds | 0.333, 0.3 V | 0.527, 1.15 V | 0.531, 0.87 V | 0.546, 1.47 V | the same |
| ota_vbp_kick | 0.5 mV | under 0.001 mV | under 0.001 mV | under 0.001 mV | `signoff sim signoff/groundclock.toml ota_kick --corner typical,slow,fast -j 3` |
| ota_bias_settle | 5 us | 12.8 to 15.2 us over the corners (unmet) | | | the same as ota_pm |
| vco_kv_min, vco_kv_max | 4 to 5 per volt | 4.53 to 4.78 | 4.33 to 4.56 | 4.21 to 4.61 | `signoff sim signoff/groundclock.toml vco --corner typical,slow,fast -j 3` |
| vco_preset | ±2% | −1.4 to +1.8% | −6.7 to +2.3% (unmet) | +2.3 to +3.0% (unmet) | the same |
| vco_lock, vco_f_min, vco_f_max, vco_monotonic | | met | met | met | the same |
| chop_overlap, chop_on_off | ±0.05%, ±0.1% | 0.0007%, 0.007% | 0.0010%, 0.012% | 0.0004%, 0.004% | `signoff sim signoff/groundclock.toml chop --corner typical,slow,fast -j 3` |
| phase_gap, p1_supply | 5 to 20 ns, 1.2e-3 | 7.9 ns, 0.72e-3 | 11.9 ns, 1.41e-3 (unmet) | 5.7 ns, 0.33e-3 | `signoff sim signoff/groundclock.toml phase --corner typical,slow,fast -j 3` |
| logic_bench, logic_reset | 0 | 0, 0 | | | `make logic-test` (Icarus, RTL and gate netlist) |
| model_error | ±0.5% | not built | | | |
| model_sigma | 1% | missed by the circuit: the OTA's offset alone gives about 1.3% (σ(Vos) 1.86 mV from 30 fixed-seed ota samples at typical, at about 0.7% per mV). The model is not built | | | |
| flow rows | | not built | | | |

In the 36 us runs the clock at typical starts at 1.0006 MHz, falls to 0.989 MHz when the loop starts at the end of its park, and rises to 0.9965 MHz at 25 us before easing to 0.9956 MHz, which is short of the settling check. At slow the loop starts 7% low, because the V-to-I's preset misses there, and overshoots by about 2%; at fast it approaches from 1.29 MHz and is flat at 1.2953 MHz only over the last 3 us. A heavier clk load than the clock bench's adds its C·vdd·f to idd, so about 0.5 pF more on clk takes the typical figure past 3 uA. What is unmet or not built is in `signoff/pending`, with the reason for each row.

## Using it

Two commands set up a fresh machine and run the work. The first simulates the whole clock at typical (tt, 1.8 V, 27 C) and prints its frequency, duty cycle and supply current, which takes several minutes on one core. The second runs every test and the sign-off.

    make clock
    make test

Both first install the Python packages they use (`python3 -m pip install numpy pytest`) and check that `PDK_ROOT` points at the folder that holds sky130A. `make clock` prints a line when it starts, and a row the design misses is printed as missed, with a last message that tells a missed row from a failed run. A run whose loop has not settled gives no frequency figure and says so. `make test` builds the netlists from the xschem schematics and the sequencer from its RTL, runs the pytest tests and the logic benches, runs `signoff run signoff/groundclock.toml` and prints the open items in `signoff/pending`. CI (`.ci/run`) installs what it uses, calls `make test` and prints its own time at the end. Every transistor-level run uses the sequencer's synthesised gate netlist (build/netlist/gc_seq.spice, from Yosys and scripts/gates_to_spice.py); the logic benches run the RTL and that netlist.

CI's whole-circuit runs are 36 us each, 33 runs and 1,188 simulated microseconds in all, to keep CI inside its run-time budget. A whole-circuit run costs about 20 CPU-seconds per simulated microsecond, about half of it in the sequencer's kit flip-flops (doc/failures.md). Other targets run single benches outside CI: `make chop-mismatch`, `make wake-powerup` and `make recovery`, and `make crossings` runs every block bench at four crossings of process with passives, supply and temperature (doc/crossings.md, about 15 minutes on two cores).

The project needs these tools on the machine: ngspice, xschem, Yosys, Icarus Verilog, GNU make, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool. `signoff` runs the benches at the three corners and holds each figure to the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, and the design is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics (gc_rref.sch and gc_v2i.sch are typed out by scripts/type_rref.py and scripts/type_v2i.py) |
| spice/ | gc_core and groundclock, the levels above the leaves |
| rtl/ | gc_seq in SystemVerilog |
| scripts/ | synthesis, the gate-netlist-to-SPICE converter, the resistor-array and V-to-I typists, the logic bench runner |
| benches/ | top-level benches (clock, pvt, wake, ota), the R1, R2 and C2 bench (rref) and block benches |
| groundclock/ | Python measurements of clock records |
| tests/ | pytest tests, Icarus benches, test inputs and planted faults |
| signoff/ | the sign-off configuration, the specification's locked limits and the pending list |
| doc/ | datasheet, design review table, design failures |
