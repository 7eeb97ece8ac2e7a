`timescale 1ns / 1ps

// PRBS7 and PRBS31 checker on the decimated scan stream, which keeps the
// sequence's recurrence, so the register loads from received bits and locks
// after LOCK_COUNT right predictions in a row. Locked, it runs on its own
// predictions and counts each error once, and LOSS_ERRORS errors in a window
// drop the lock, set the sticky lost bit and leave it counting as it searches.
// While live is low the lock, search and count hold and the reference keeps
// stepping, and while run is low the checker starts over.
module prbs_checker
  import lane_pkg::*;
#(
  parameter int LOCK_COUNT  = 64,
  parameter int LOSS_WINDOW = 64,
  parameter int LOSS_ERRORS = 16
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        run,
  input  logic        live,
  input  logic        received,
  input  source_t     source,
  input  logic        clear,
  output logic        locked,
  output logic        lost,
  output logic [15:0] errors
);

  // history bit 0 is the newest
  logic [30:0] history;
  logic [5:0]  filled;
  logic [6:0]  good;
  logic [6:0]  window;
  logic [4:0]  window_errors;
  logic        armed;
  logic        predicted;
  logic        wrong;
  logic        empty;
  logic [5:0]  order;

  assign order     = (source == SOURCE_PRBS31) ? 6'd31 : 6'd7;
  assign predicted = (source == SOURCE_PRBS31) ? history[27] ^ history[30] : history[5] ^ history[6];
  assign wrong     = predicted ^ received;

  // A register of zeros predicts zeros for ever, so a stuck-low input
  // would lock. No PRBS holds that many zeros in a row, so we count it as
  // a wrong prediction.
  assign empty = (source == SOURCE_PRBS31) ? (history == '0) : (history[6:0] == '0);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      history       <= '0;
      filled        <= '0;
      good          <= '0;
      window        <= '0;
      window_errors <= '0;
      armed         <= 1'b0;
      locked        <= 1'b0;
      lost          <= 1'b0;
      errors        <= '0;
    end else begin
      if (!run || source == SOURCE_FIXED) begin
        filled <= '0;
        good   <= '0;
        armed  <= 1'b0;
        locked <= 1'b0;

      end else if (!live) begin
        // sampler held elsewhere: keep the reference in step
        history <= {history[29:0], predicted};

      end else if (!locked) begin
        // Load, then count right predictions. After a loss every wrong
        // prediction counts, so one bad bit can count up to three times.
        history <= {history[29:0], received};
        if (armed && (wrong || empty) && errors != 16'hffff)
          errors <= errors + 16'd1;
        if (filled != order)
          filled <= filled + 6'd1;
        else if (wrong || empty)
          good <= '0;
        else if (good == 7'(LOCK_COUNT - 1)) begin
          locked        <= 1'b1;
          armed         <= 1'b1;
          window        <= '0;
          window_errors <= '0;
        end else
          good <= good + 7'd1;

      end else begin
        // locked: predict, count
        history <= {history[29:0], predicted};
        if (wrong && errors != 16'hffff)
          errors <= errors + 16'd1;
        if (window == 7'(LOSS_WINDOW - 1)) begin
          window        <= '0;
          window_errors <= '0;
          if ({1'b0, window_errors} + 6'(wrong) >= 6'(LOSS_ERRORS)) begin
            locked <= 1'b0;
            lost   <= 1'b1;
            filled <= '0;
            good   <= '0;
          end
        end else begin
          window <= window + 7'd1;
          if (wrong && window_errors != 5'h1f)
            window_errors <= window_errors + 5'd1;
        end
      end

      if (clear) begin
        errors <= '0;
        lost   <= 1'b0;
      end
    end
  end

endmodule
