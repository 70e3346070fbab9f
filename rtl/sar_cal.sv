// Power-up offset search of the buffer: seven SAR decisions on the comparator, then the loop closes and DONE rises.
`timescale 1ns / 1ps

module sar_cal #(
    parameter int SETTLE_CLOCKS = 32,   // parked OTA settles before the first decision
    parameter int DECIDE_CLOCKS = 32,   // per bit: n1 leaves a rail on gm1 times the residual
    parameter int READY_CLOCKS  = 450   // 1.5 x the slow corner's charge-and-settle of 10 nF
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,             // high: n2 below vref_cal, the code is still too low
    output logic [6:0] trim,
    output logic       cal,
    output logic       park,
    output logic       cmp_ck,
    output logic       done
);

  // RESET SYNCHRONISER
  // Asserted at once, released on the second clock edge, so DONE clears without a clock.
  logic [1:0] rst_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign reset_n = rst_sync[1];

  // SEQUENCE
  typedef enum logic [2:0] {
    SETTLE,
    DECIDE,
    UNCAL,
    UNPARK,
    READY,
    IDLE
  } state_t;

  state_t     state;
  logic [8:0] count;
  logic [2:0] bit_index;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= SETTLE;
      count     <= '0;
      bit_index <= 3'd6;
      trim      <= 7'b1000000;
      cal       <= 1'b1;
      park      <= 1'b1;
      cmp_ck    <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (count == SETTLE_CLOCKS - 1) begin
            count <= '0;
            state <= DECIDE;
          end else begin
            count <= count + 1'b1;
          end
        end

        // The comparator is clocked in the last cycle of the wait and read as its clock falls:
        // its SR latch holds the result through the fall.
        DECIDE: begin
          cmp_ck <= (count == DECIDE_CLOCKS - 2);
          if (count == DECIDE_CLOCKS - 1) begin
            count <= '0;
            if (!cmp) trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= UNCAL;
            end else begin
              trim[bit_index - 1'b1] <= 1'b1;
              bit_index              <= bit_index - 1'b1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        // Input first, output one clock later, so the follower never closes on a parked stage.
        UNCAL: begin
          cal   <= 1'b0;
          state <= UNPARK;
        end

        UNPARK: begin
          park  <= 1'b0;
          state <= READY;
        end

        READY: begin
          if (count == READY_CLOCKS - 1) begin
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
