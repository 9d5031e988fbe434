// Self-checking testbench of gc_seq against a counting reference model.
`timescale 1ns / 1ps

module tb_gc_seq;

  localparam int N1 = 8;
  localparam int N2 = 12;

  logic clk_ring;
  logic rst_n;
  logic clk, chop, bias_hi, ready, hold, hold_b;

  // The gate netlist is synthesised with the default N1 and N2.
`ifdef GATES
  gc_seq dut (
`else
  gc_seq #(.N1(N1), .N2(N2)) dut (
`endif
    .clk_ring(clk_ring), .rst_n(rst_n), .clk(clk), .chop(chop),
    .bias_hi(bias_hi), .ready(ready), .hold(hold), .hold_b(hold_b)
  );

  int failures      = 0;
  int case_failures = 0;
  int seed          = 7411;

  // REFERENCE MODEL
  // Everything follows from the number of ring rising edges since release.
  int edges = 0;

  function automatic int chop_toggles(int count);
    // chop toggles on each falling edge of clk (even edges) after ready
    return count > N2 ? count / 2 - N2 / 2 : 0;
  endfunction

  function automatic logic [5:0] expected();
    logic [5:0] value;
    value[5] = edges[0];                       // clk
    value[4] = chop_toggles(edges) % 2;        // chop
    value[3] = edges < N1;                     // bias_hi
    value[2] = edges >= N2;                    // ready
    value[1] = !rst_n;                         // hold
    value[0] = rst_n;                          // hold_b
    return value;
  endfunction

  // CHECKS
  task automatic fail(string message);
    failures++;
    case_failures++;
    if (failures <= 20) $display("FAIL at %0t ns, edge %0d: %s", $time, edges, message);
  endtask

  task automatic check(string where);
    logic [5:0] actual;
    logic [5:0] wanted;
    actual = {clk, chop, bias_hi, ready, hold, hold_b};
    wanted = expected();
    if (actual !== wanted)
      fail($sformatf("%s: clk chop bias_hi ready hold hold_b = %b, model %b", where, actual, wanted));
  endtask

  // Edges of the gated counter clock must stop once ready is set.
  int count_clock_edges = 0;
  always @(posedge dut.count_clock) if (rst_n === 1'b1) count_clock_edges++;

  // chop may only move on a falling edge of clk, and only once ready is set.
  realtime last_clk_rise = -1.0;
  realtime clk_period    = 0.0;
  realtime last_clk_fall = -1.0;
  realtime clk_high_time = 0.0;

  always @(posedge clk) begin
    if (last_clk_rise >= 0.0) clk_period = $realtime - last_clk_rise;
    last_clk_rise = $realtime;
  end

  always @(negedge clk) begin
    last_clk_fall = $realtime;
    clk_high_time = $realtime - last_clk_rise;
  end

  always @(chop) begin
    realtime changed;
    changed = $realtime;
    #0.01;
    if (rst_n === 1'b1 && $realtime > 0.02) begin
      if (changed != last_clk_fall) fail("chop changed away from a falling edge of clk");
      if (!ready) fail("chop changed before ready");
    end
  end

  // STIMULUS
  task automatic ring_cycle(int high_ns, int low_ns);
    clk_ring = 1'b1;
    if (rst_n) edges++;
    #(high_ns);
    check("ring high");
    clk_ring = 1'b0;
    #(low_ns);
    check("ring low");
  endtask

  task automatic run_cycles(int cycles, int high_ns = 250, int low_ns = 250);
    repeat (cycles) ring_cycle(high_ns, low_ns);
  endtask

  task automatic reset_and_release(int hold_ns = 100);
    rst_n = 1'b0;
    #5;
    edges = 0;
    count_clock_edges = 0;
    check("reset asserted");
    #(hold_ns);
    rst_n = 1'b1;
    #5;
    check("reset released");
  endtask

  task automatic start_case();
    case_failures = 0;
  endtask

  task automatic end_case(string name);
    $display("case %s: %0d failures", name, case_failures);
  endtask

  // CASES
  int stop_edge_list[6] = '{1, 2, N1 - 1, N1, N2 - 1, N2 + 3};

  initial begin
    int high_ns, low_ns, cycles, bias_edge, ready_edge;

    clk_ring = 1'b0;
    rst_n = 1'b0;
    #50;

    // division, 50% duty of clk at a 30% ring duty
    start_case();
    reset_and_release();
    run_cycles(21, 150, 350);
    if (clk_period != 1000.0) fail($sformatf("clk period %0.1f ns, ring period 500 ns", clk_period));
    if (clk_high_time != 500.0) fail($sformatf("clk high for %0.1f ns of 1000 ns", clk_high_time));
    end_case("division");

    // bias_hi falls at N1, ready rises at N2, chop starts after ready
    start_case();
    reset_and_release();
    bias_edge = -1;
    ready_edge = -1;
    for (int k = 1; k <= N2 + 40; k++) begin
      ring_cycle(250, 250);
      if (bias_edge < 0 && !bias_hi) bias_edge = edges;
      if (ready_edge < 0 && ready) ready_edge = edges;
    end
    if (bias_edge != N1) fail($sformatf("bias_hi fell at edge %0d, expected %0d", bias_edge, N1));
    if (ready_edge != N2) fail($sformatf("ready rose at edge %0d, expected %0d", ready_edge, N2));
    end_case("bias_and_ready");

    // counter clock stopped after the count
    start_case();
    run_cycles(300);
    if (count_clock_edges != N2)
      fail($sformatf("counter clock rose %0d times, expected %0d", count_clock_edges, N2));
    end_case("counter_clock_stopped");

    // reset in the middle of the count, with the ring high and with it low
    start_case();
    foreach (stop_edge_list[i]) begin
      reset_and_release();
      run_cycles(stop_edge_list[i]);
      clk_ring = 1'b1;
      edges++;
      #100;
      check("before mid reset, ring high");
      reset_and_release(50);
      #50;
      clk_ring = 1'b0;
      #100;
      check("after mid reset, ring low");
      run_cycles(N2 + 20);
      reset_and_release();
      run_cycles(stop_edge_list[i]);
      #100;
      reset_and_release(50);
      run_cycles(N2 + 20);
      if (count_clock_edges != N2)
        fail($sformatf("counter clock rose %0d times after mid reset", count_clock_edges));
    end
    end_case("reset_mid_count");

    // no ring edge after release: hold must still fall (gc_seq has no other clock)
    start_case();
    clk_ring = 1'b0;
    reset_and_release(1000);
    #10000;
    check("no ring edge, ring low");
    if (hold !== 1'b0 || hold_b !== 1'b1) fail("hold not released without a ring edge");
    clk_ring = 1'b1;
    rst_n = 1'b0;
    #5;
    edges = 0;
    check("reset with ring high");
    #1000;
    rst_n = 1'b1;
    #10000;
    check("no ring edge, ring high");
    if (hold !== 1'b0 || hold_b !== 1'b1) fail("hold not released with the ring stopped high");
    clk_ring = 1'b0;
    #500;
    end_case("m4_no_ring");

    // random ring duty, jitter and reset pulses
    start_case();
    for (int run = 0; run < 40; run++) begin
      reset_and_release(20 + $unsigned($random(seed)) % 400);
      cycles = $unsigned($random(seed)) % 220;
      for (int k = 0; k < cycles; k++) begin
        high_ns = 50 + $unsigned($random(seed)) % 450;
        low_ns = 50 + $unsigned($random(seed)) % 450;
        ring_cycle(high_ns, low_ns);
      end
      if (edges >= N2 + 2 && count_clock_edges != N2)
        fail($sformatf("counter clock rose %0d times in random run %0d", count_clock_edges, run));
    end
    end_case("random");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
