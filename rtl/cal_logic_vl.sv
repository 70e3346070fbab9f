// Core-rail logic as a Verilator image for d_cosim, counting the clock edges it takes and the outputs that did not reach the circuit.
`timescale 1ns / 1ps

module cal_logic_vl #(
    parameter int DECIDE_CLOCKS = 32,
    parameter int READY_CLOCKS  = 450
) (
    input  logic [13:0] in,    // clk, rst_n, cmp, then the eleven outputs read back from their event nodes
    output logic [26:0] out    // trim_lv[6:0], cal_n, park_n, cmp_ck, done, edges[11:0], missed[3:0]
);

  // vlnggen orders a module's ports by its own rules, and its shim shifts an int, so both sides
  // see one vector each, under 32 bits, element 0 being its top bit.
  logic        clk, rst_n, cmp;
  logic [10:0] readback;
  logic [6:0]  trim_lv;
  logic        cal_n, park_n, cmp_ck, done;

  assign {clk, rst_n, cmp, readback} = in;

  cal_logic #(
      .DECIDE_CLOCKS(DECIDE_CLOCKS),
      .READY_CLOCKS (READY_CLOCKS)
  ) logic_core (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
      .trim_lv(trim_lv),
      .cal_n  (cal_n),
      .park_n (park_n),
      .cmp_ck (cmp_ck),
      .done   (done)
  );

  // FIRST EDGE
  // Under Verilator every register starts at zero and no edge is seen on a reset low from time 0,
  // so the search takes its reset at the first clock edge. Until then the outputs hold zero, the
  // reset state (and d_cosim's initial value), so that the first evaluation sends nothing.
  logic        started;
  logic [10:0] sent;

  assign sent = started ? {trim_lv, cal_n, park_n, cmp_ck, done} : 11'd0;

  // EDGE AND READ-BACK COUNTS
  // Neither is reset, so a reset between two edges cannot hide one. Both saturate, so an overflow
  // reads as a mismatch, never as a small count. The read-back compares what was sent before the edge.
  logic [11:0] edges;
  logic [3:0]  missed;

  initial begin
    started = 1'b0;
    edges   = 12'd0;
    missed  = 4'd0;
  end

  always_ff @(posedge clk) begin
    started <= 1'b1;
    if (edges != '1) edges <= edges + 1'b1;
    if (readback != sent && missed != '1) missed <= missed + 1'b1;
  end

  // The counts leave with DONE, so that they add no output event, and no time point, before it.
  assign out = {sent, sent[0] ? edges : 12'd0, sent[0] ? missed : 4'd0};

endmodule
