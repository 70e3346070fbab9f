// Core-rail logic of the buffer: the calibration search with its outputs in the polarity the level shifters hold at reset.
`timescale 1ns / 1ps

module cal_logic #(
    parameter int DECIDE_CLOCKS = 32,
    parameter int READY_CLOCKS  = 450
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [6:0] trim_lv,   // bit 6 inverted: a forced shifter gives code 64
    output logic       cal_n,
    output logic       park_n,
    output logic       cmp_ck,
    output logic       done
);

  logic [6:0] trim;
  logic       cal;
  logic       park;

  sar_cal #(
      .DECIDE_CLOCKS(DECIDE_CLOCKS),
      .READY_CLOCKS (READY_CLOCKS)
  ) search (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp   (cmp),
      .trim  (trim),
      .cal   (cal),
      .park  (park),
      .cmp_ck(cmp_ck),
      .done  (done)
  );

  // SHIFTER POLARITY
  // A shifter held by por drives y low and yb high. Signals whose safe value is high leave
  // here inverted and are taken from yb: cal, park and the code's top bit.
  assign trim_lv = {~trim[6], trim[5:0]};
  assign cal_n   = ~cal;
  assign park_n  = ~park;

endmodule
