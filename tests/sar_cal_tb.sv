// Self-check of the calibration search against a comparator that knows the right code.
`timescale 1ns / 1ps

module sar_cal_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [6:0] trim;
  logic       cal, park, cmp_ck, done;
  int         target;
  int         passed = 0;
  int         failed = 0;

  sar_cal #(.READY_CLOCKS(20)) dut (.*);

  always #500 clk = ~clk;

  // The code is too low while it is at or below the target.
  always_comb cmp = (int'(trim) <= target);

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL target %0d: %s (trim %0d cal %b park %b done %b)", target, what, trim, cal, park, done);
    end
  endtask

  initial begin
    for (target = 0; target < 128; target++) begin
      rst_n = 1'b0;
      #2000;

      // SAFE STATE IN RESET
      check(trim === 7'd64 && cal === 1'b1 && park === 1'b1 && done === 1'b0 && cmp_ck === 1'b0,
            "reset state");
      @(negedge clk) rst_n = 1'b1;

      wait (done === 1'b1);
      check(trim === 7'(target), "final code");
      check(cal === 1'b0 && park === 1'b0, "loop closed");

      // QUIET AFTER DONE
      repeat (100) begin
        @(posedge clk);
        if (cmp_ck !== 1'b0) begin
          check(1'b0, "comparator clocked after done");
          break;
        end
      end

      // DONE CLEARS WITHOUT A CLOCK
      force clk = 1'b0;
      #10 rst_n = 1'b0;
      #10 check(done === 1'b0 && park === 1'b1 && cal === 1'b1, "asynchronous reset");
      release clk;
    end
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
