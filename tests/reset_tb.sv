// Reset test of the core-rail logic: reset asserted with unknown inputs, then released with the clock
// running and with it stopped. Counts output bits that are X or Z after reset; any one fails.
`timescale 1ns / 1ps

module reset_tb;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [6:0] trim_lv;
  logic       cal_n, park_n, cmp_ck, done;
  logic       running = 1'b0;   // the 1 MHz clock runs while set
  int         unknowns = 0;
  int         checks = 0;

  cal_logic dut (.*);

  always #500 if (running) clk = ~clk;

  // Every output bit that is X or Z counts once at each check.
  task automatic check(input string when);
    logic [10:0] outs;
    int n;
    outs = {trim_lv, cal_n, park_n, cmp_ck, done};
    n = 0;
    foreach (outs[i]) if ($isunknown(outs[i])) n++;
    checks++;
    unknowns += n;
    if (n != 0)
      $display("UNKNOWN %0d at %0.1f us, %s: trim_lv %b cal_n %b park_n %b cmp_ck %b done %b",
               n, $realtime / 1000.0, when, trim_lv, cal_n, park_n, cmp_ck, done);
  endtask

  // Reset state as the level shifters take it: code 64 (bit 6 inverted), calibrate, parked, not done.
  task automatic check_safe(input string when);
    check(when);
    if (!(trim_lv === 7'd0 && cal_n === 1'b0 && park_n === 1'b0 && cmp_ck === 1'b0 && done === 1'b0))
      $display("NOTE at %0.1f us, %s: not the reset state (trim_lv %b cal_n %b park_n %b cmp_ck %b done %b)",
               $realtime / 1000.0, when, trim_lv, cal_n, park_n, cmp_ck, done);
  endtask

  initial begin
    // 1. POWER-UP: every input unknown, the clock not yet running, then reset asserted
    clk = 1'bx; rst_n = 1'bx; cmp = 1'bx;
    #1000 rst_n = 1'b0;
    #1000 check_safe("reset asserted, clock and comparator unknown");
    clk = 1'b0;
    #1000 check_safe("reset asserted, clock stopped low, comparator unknown");

    // 2. RELEASED WITH THE CLOCK STOPPED: nothing may move, nothing may become unknown
    rst_n = 1'b1;
    #5000 check_safe("released, clock stopped");

    // then the clock starts; the comparator is not read before the first decision
    running = 1'b1;
    repeat (20) begin
      @(negedge clk);
      check("released, clock started after release, comparator unknown");
    end

    // 3. ASSERTED WITH THE CLOCK RUNNING, in the middle of the search, inputs unknown
    cmp = 1'b1;
    wait (dut.search.state == dut.search.DECIDE && dut.search.bit_index == 3'd4);
    @(posedge clk) #100 begin rst_n = 1'b0; cmp = 1'bx; end
    #300 check_safe("asserted in the search, clock running");
    repeat (3) @(negedge clk);
    check_safe("reset held, clock running");

    // 4. RELEASED WITH THE CLOCK RUNNING
    @(posedge clk) #250 rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk);
      check("released, clock running, comparator unknown");
    end

    // 5. AFTER DONE, CLOCK STOPPED: asserted and released with no edge at all
    cmp = 1'b0;
    wait (done === 1'b1);
    @(negedge clk) running = 1'b0;
    clk = 1'b0;
    #1000 begin rst_n = 1'b0; cmp = 1'bx; end
    #1000 check_safe("asserted after done, clock stopped");
    rst_n = 1'b1;
    #5000 check_safe("released after done, clock stopped");
    clk = 1'bx;
    #1000 check_safe("released, clock line unknown and stopped");

    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // A hung test is a failed test
  initial begin
    #5ms $display("reset test: timed out");
    $fatal(1);
  end

endmodule
