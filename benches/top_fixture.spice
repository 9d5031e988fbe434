* groundclock on its bench: supply, bias source, reset and clk load
.include ../spice/gc_core.spice
.include ../spice/groundclock.spice

* KLU runs the whole circuit about a fifth faster than the default solver.
.options klu

* SUPPLY AND BIAS
* Runs start from the operating point with reset asserted, as after a long reset,
* unless start_level = 0 ramps the supply up from zero in 1 us.
.param start_level=1
vsup vsup 0 pwl(0 {vdd*start_level} 1u {vdd})
rsup vsup vdd 5
cdec vdd 0 100p
ibias vdd ibias 100n
rbias vdd ibias 1g

* RESET
vrst rst_in 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd})
rrst rst_in rst_n 1k

* DEVICE UNDER TEST
xdut vdd 0 ibias rst_n clk ready groundclock

* CLK LOAD
xload clk 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_1
cload clk 0 20f
cload_out load_out 0 5f
