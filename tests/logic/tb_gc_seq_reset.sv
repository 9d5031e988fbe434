// Reset testbench of gc_seq that counts outputs left unknown after reset.
`timescale 1ns / 1ps

module tb_gc_seq_reset;

  logic clk_ring;
  logic rst_n;
  logic clk, chop, bias_hi, ready, hold, hold_b;

  gc_seq dut (
    .clk_ring(clk_ring), .rst_n(rst_n), .clk(clk), .chop(chop),
    .bias_hi(bias_hi), .ready(ready), .hold(hold), .hold_b(hold_b)
  );

  int unknown = 0;
  int samples = 0;

  task automatic sample(string where);
    logic [5:0] outputs;
    outputs = {clk, chop, bias_hi, ready, hold, hold_b};
    samples++;
    for (int i = 0; i < 6; i++)
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("UNKNOWN at %0t ns (%s): clk chop bias_hi ready hold hold_b = %b", $time, where, outputs);
      end
  endtask

  task automatic ring_edges(int count);
    repeat (count) begin
      #200 clk_ring = 1'b1;
      #200 sample("ring high");
      #50 clk_ring = 1'b0;
      #200 sample("ring low");
    end
  endtask

  // Inputs start unknown, as at power-up, and every sample is taken once
  // reset has been asserted.
  initial begin
    clk_ring = 1'bx;
    rst_n = 1'bx;
    #100 rst_n = 1'b0;
    #100 clk_ring = 1'b0;
    #100 sample("reset, ring low");
    ring_edges(3);
    rst_n = 1'b1;
    #100 sample("released");
    ring_edges(6);

    // again with the ring high at reset and at release
    #100 clk_ring = 1'b1;
    #100 rst_n = 1'b0;
    #100 sample("reset, ring high");
    #100 rst_n = 1'b1;
    #100 sample("released, ring high");
    #100 clk_ring = 1'b0;
    ring_edges(4);

    if (samples == 0) $fatal(1, "no sample taken");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
