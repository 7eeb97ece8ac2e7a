`timescale 1ns / 1ps

// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 16 bits a word.
// Bit 0 of the word is the earliest bit of the sequence, so it goes out first.
// Seeds must be nonzero because an all-zero register never leaves zero.
module prbs_gen
  import lane_pkg::*;
#(
  parameter logic [6:0]  SEED7  = 7'h7f,
  parameter logic [30:0] SEED31 = 31'h7fffffff
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        advance,
  input  source_t     source,
  input  logic [15:0] fixed_word,
  output logic [15:0] word
);

  // history bit 0 is the oldest
  logic [6:0]  history7;
  logic [30:0] history31;
  logic [22:0] run7;
  logic [46:0] run31;

  // sixteen steps of each recurrence
  always_comb begin
    run7 = {16'b0, history7};
    for (int k = 7; k < 23; k++)
      run7[k] = run7[k-6] ^ run7[k-7];

    run31 = {16'b0, history31};
    for (int k = 31; k < 47; k++)
      run31[k] = run31[k-28] ^ run31[k-31];
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      history7  <= SEED7;
      history31 <= SEED31;
      word      <= '0;
    end else if (advance) begin
      history7  <= run7[22:16];
      history31 <= run31[46:16];
      case (source)
        SOURCE_PRBS7:  word <= run7[22:7];
        SOURCE_PRBS31: word <= run31[46:31];
        default:       word <= fixed_word;
      endcase
    end
  end

endmodule
