// Clock divider, chopper and start-up sequencer clocked by the ring.
module gc_seq #(
  parameter int N1 = 8,
  parameter int N2 = 12
) (
  input  logic clk_ring,
  input  logic rst_n,
  output logic clk,
  output logic chop,
  output logic bias_hi,
  output logic ready,
  output logic hold,
  output logic hold_b
);

  localparam int Width = $clog2(N2 + 1);

  logic [Width-1:0] count;
  logic             count_enable; // latched while ring_clock is low
  logic             count_clock;
  logic             ring_clock;

  // HOLD
  // hold is a plain gate on rst_n because the ring that clocks this block
  // cannot start while hold keeps C1 preset.
  assign hold   = ~rst_n;
  assign hold_b = ~hold;

  // RING INPUT
  // clk_ring can have slow edges. It drives a single low-power inverter, so
  // that no clock pin behind it sees a slow edge (crowbar current and flop
  // hold failures).
`ifdef SYNTHESIS
  logic ring_b;
  sky130_fd_sc_hd__clkinvlp_2 ring_input  (.A(clk_ring), .Y(ring_b));
  sky130_fd_sc_hd__clkinv_1   ring_driver (.A(ring_b), .Y(ring_clock));
`else
  assign ring_clock = clk_ring;
`endif

  // DIVIDE BY TWO
  always_ff @(posedge ring_clock or negedge rst_n)
    if (!rst_n) clk <= 1'b0;
    else        clk <= ~clk;

  // CHOP
  // Sampling clk here moves chop on the same ring edge as the falling edge of
  // clk, at the start of p2, and keeps the whole block in one clock domain.
  always_ff @(posedge ring_clock or negedge rst_n)
    if (!rst_n)            chop <= 1'b0;
    else if (ready && clk) chop <= ~chop;

  // COUNTER CLOCK GATE
  always_latch
    if (!ring_clock) count_enable = ~ready;

  assign count_clock = ring_clock & count_enable;

  // START-UP COUNTER
  always_ff @(posedge count_clock or negedge rst_n)
    if (!rst_n) begin
      count   <= '0;
      bias_hi <= 1'b1;
      ready   <= 1'b0;
    end else begin
      count <= count + 1'b1;
      if (count == Width'(N1 - 1)) bias_hi <= 1'b0;
      if (count == Width'(N2 - 1)) ready   <= 1'b1;
    end

endmodule
