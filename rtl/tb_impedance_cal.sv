`timescale 1ns / 1ps

// Calibration against fixed balance codes, then fixed background vote
// patterns, with a second bring-up after RETRAIN_MOVES moves if it is set
module tb_impedance_cal;
  import lane_pkg::*;

  parameter int OFFSET       = 5;
  parameter int BALANCE_UP   = 45;
  parameter int BALANCE_DOWN = 43;
  parameter int ABOVE_UP     = 12;
  parameter int SWITCH_MOVES = 1000;
  parameter int ABOVE_LATER  = 12;
  parameter int WRITE_WORD   = 0;
  parameter int RETRAIN_MOVES      = 0;
  parameter int BALANCE_UP_RETRAIN = 45;
  parameter int WORDS        = 3000;

  logic              clk = 1'b0;
  logic              rst = 1'b1;
  step_t             step = STEP_RESET;
  logic              step_start = 1'b0;
  logic              cal_above = 1'b0;
  logic              write_up = 1'b0;
  logic [15:0]       wdata = '0;
  logic [6:0]        code_up;
  logic [6:0]        code_down;
  logic              cal_branch;
  logic              cal_null;
  logic signed [5:0] cal_trim;
  logic              done;
  logic              fail;
  logic              calibrated;
  logic              frozen;
  logic              stopped;
  int                seen [2] = '{0, 0};
  int                moves = 0;
  int                above_up = ABOVE_UP;
  int                balance_up = BALANCE_UP;
  logic [6:0]        last_up;
  logic [6:0]        last_down;

  impedance_cal dut (
    .clk        (clk),
    .rst        (rst),
    .step       (step),
    .step_start (step_start),
    .background (1'b1),
    .cal_above  (cal_above),
    .write_up   (write_up),
    .write_down (1'b0),
    .write_trim (1'b0),
    .wdata      (wdata),
    .code_up    (code_up),
    .code_down  (code_down),
    .cal_branch (cal_branch),
    .cal_null   (cal_null),
    .cal_trim   (cal_trim),
    .done       (done),
    .fail       (fail),
    .calibrated (calibrated),
    .frozen     (frozen),
    .stopped    (stopped)
  );

  always #4 clk = ~clk;

  // comparator, registered at the word clock on the word that ends there
  always @(posedge clk) begin
    if (cal_null)
      cal_above <= (OFFSET + cal_trim) > 0;
    else if (step != STEP_TRAFFIC)
      cal_above <= cal_branch ? (code_down < BALANCE_DOWN) : (code_up > balance_up);
    else begin
      cal_above <= (seen[cal_branch] % 16) < (cal_branch ? 8 : above_up);
      seen[cal_branch]++;
    end
  end

  task automatic run_step(input step_t next);
    @(negedge clk);
    step       = next;
    step_start = 1'b1;
    @(negedge clk);
    step_start = 1'b0;
    while (!done && !fail) @(negedge clk);
    $display("step %0d %s trim %0d up %0d down %0d", next, fail ? "fail" : "done", cal_trim, code_up, code_down);
  endtask

  task automatic bring_up();
    run_step(STEP_NULL);
    run_step(STEP_PULLUP);
    run_step(STEP_PULLDOWN);
    @(negedge clk);
    step       = STEP_TRAFFIC;
    step_start = 1'b1;
    @(negedge clk);
    step_start = 1'b0;
  endtask

  initial begin
    #10 rst = 1'b0;
    bring_up();
    last_up   = code_up;
    last_down = code_down;
    for (int word = 0; word < WORDS; word++) begin
      @(negedge clk);
      if (code_up != last_up || code_down != last_down) begin
        moves++;
        $display("move %0d up %0d down %0d frozen %0d", word, code_up, code_down, frozen);
        if (moves == SWITCH_MOVES)
          above_up = ABOVE_LATER;
        if (moves == RETRAIN_MOVES) begin
          // background left on through the second bring-up
          balance_up = BALANCE_UP_RETRAIN;
          bring_up();
        end
      end
      last_up   = code_up;
      last_down = code_down;
      if (WRITE_WORD != 0 && word == WRITE_WORD) begin
        wdata    = 16'd40;
        write_up = 1'b1;
        @(negedge clk);
        write_up = 1'b0;
        last_up  = code_up;
        $display("write up %0d", code_up);
      end
    end
    $display("end up %0d down %0d frozen %0d stopped %0d calibrated %0d", code_up, code_down, frozen, stopped, calibrated);
    $finish;
  end

endmodule
