`timescale 1ns / 1ps

// Bring-up sequence of the slice: reset, comparator null, pull-up and
// pull-down calibration, sampler trim, then traffic. Each step other than
// traffic must report done within TIMEOUT words; a time-out or a step's own
// failure stops the sequence in the failed state, which keeps the step that
// failed and the reason until enable is cleared.
module bringup_sequencer
  import lane_pkg::*;
#(
  parameter int RESET_WORDS = 16
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        enable,
  input  logic [15:0] timeout,
  input  logic        step_done,
  input  logic        step_fail,
  output step_t       step,
  output logic        step_start,
  output step_t       failed_step,
  output logic        failed_timeout
);

  logic [15:0] words;
  step_t       next_step;
  logic        expired;

  assign expired = (words >= timeout);

  always_comb begin
    next_step = step;
    if (!enable)
      next_step = STEP_RESET;
    else
      case (step)
        STEP_RESET:
          if (words >= 16'(RESET_WORDS))
            next_step = STEP_NULL;
        STEP_NULL, STEP_PULLUP, STEP_PULLDOWN, STEP_TRIM:
          if (step_fail || (expired && !step_done))
            next_step = STEP_FAILED;
          else if (step_done)
            next_step = step_t'(step + 3'd1);
        default: ;
      endcase
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      step           <= STEP_RESET;
      step_start     <= 1'b0;
      words          <= '0;
      failed_step    <= STEP_RESET;
      failed_timeout <= 1'b0;
    end else begin
      step       <= next_step;
      step_start <= (next_step != step);

      if (next_step != step)
        words <= '0;
      else if (words != 16'hffff)
        words <= words + 16'd1;

      // failure record
      if (!enable) begin
        failed_step    <= STEP_RESET;
        failed_timeout <= 1'b0;
      end else if (next_step == STEP_FAILED && step != STEP_FAILED) begin
        failed_step    <= step;
        failed_timeout <= !step_fail;
      end
    end
  end

endmodule
