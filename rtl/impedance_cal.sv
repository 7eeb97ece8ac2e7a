`timescale 1ns / 1ps

// Impedance calibration against the replica, in the DDR ZQ manner. At
// bring-up the comparator is nulled with both inputs on VDD/2, then the
// pull-up code is searched against the precision resistor and the pull-down
// code against a pull-up replica at the found code, one unit a decision. In
// traffic the two branches alternate every word and a code moves one unit
// when 12 of 16 decisions of its branch agree; the loop freezes when a code
// reaches 16 units from its bring-up value, 0 or 64, or 16 moves one way.
// Every bring-up restarts the loop's window, run and votes on its own codes.
module impedance_cal
  import lane_pkg::*;
#(
  parameter int SETTLE         = 4,   // words from a change to a decision that sees it
  parameter int LATENCY        = 2,   // words from a branch driven to the edge taking its decision
  parameter int NULL_DECISIONS = 8,
  parameter int REVERSALS      = 4,
  parameter int VOTE           = 16,
  parameter int AGREE          = 12,
  parameter int WINDOW         = 16,
  parameter int RUN            = 16
) (
  input  logic              clk,
  input  logic              rst,
  input  step_t             step,
  input  logic              step_start,
  input  logic              background,
  input  logic              cal_above,
  input  logic              write_up,
  input  logic              write_down,
  input  logic              write_trim,
  input  logic [15:0]       wdata,
  output logic [6:0]        code_up,
  output logic [6:0]        code_down,
  output logic              cal_branch,
  output logic              cal_null,
  output logic signed [5:0] cal_trim,
  output logic              done,
  output logic              fail,
  output logic              calibrated,
  output logic              frozen,
  output logic              stopped
);

  localparam int VOTE_BITS = $clog2(VOTE + 1);

  // bring-up
  logic [3:0]           settle;
  logic [3:0]           decisions;
  logic [3:0]           ones;
  logic                 first_point;
  logic                 first_decision;
  logic                 reference;
  logic                 last_move_down;
  logic [2:0]           reversals;

  // background
  logic [6:0]           base_up;
  logic [6:0]           base_down;
  logic [1:0][VOTE_BITS-1:0] vote_count;
  logic [1:0][VOTE_BITS-1:0] vote_above;
  logic [1:0]                run_down;
  logic [1:0][4:0]           run_length;
  logic                 background_last;

  // The comparator latches its decision at the end of the word and we take
  // it at the next edge, so a decision belongs to the branch of two words back.
  logic [LATENCY-1:0] branch_trail;
  logic               branch;

  assign branch = (LATENCY > 1) ? branch_trail[(LATENCY > 1) ? LATENCY - 2 : 0] : cal_branch;

  logic       majority;
  logic       searching;
  logic       looping;
  logic       vote_full;
  logic       move;
  logic       move_above;
  logic [6:0] moved_code;
  logic [6:0] moved_base;
  logic       moved_down;
  logic [4:0] moved_run;
  logic       at_guard;

  assign majority  = (ones + {3'b0, cal_above}) > 4'(NULL_DECISIONS / 2);
  assign searching = (step == STEP_PULLUP) || (step == STEP_PULLDOWN);
  assign looping   = (step == STEP_TRAFFIC) && background && calibrated && !frozen && !stopped;

  // background vote of the branch that this decision belongs to
  assign vote_full  = (vote_count[branch] == VOTE_BITS'(VOTE - 1));
  assign move_above = ((vote_above[branch] + VOTE_BITS'(cal_above)) >= VOTE_BITS'(AGREE));
  assign move       = looping && (settle == 0) && vote_full &&
                      (move_above ||
                       (vote_above[branch] + VOTE_BITS'(cal_above)) <= VOTE_BITS'(VOTE - AGREE));

  // Above means the pull-up is too strong or the pull-down too weak.
  assign moved_down = (branch == 1'b0) ? move_above : !move_above;
  assign moved_code = (branch == 1'b0) ?
                      (moved_down ? code_up - 7'd1 : code_up + 7'd1) :
                      (moved_down ? code_down - 7'd1 : code_down + 7'd1);
  assign moved_base = (branch == 1'b0) ? base_up : base_down;
  assign moved_run  = (moved_down == run_down[branch]) ? run_length[branch] + 5'd1 : 5'd1;
  assign at_guard   = (moved_code == 7'd0) || (moved_code >= 7'(LEGS)) ||
                      (moved_code >= moved_base + 7'(WINDOW)) ||
                      (moved_code + 7'(WINDOW) <= moved_base) ||
                      (moved_run >= 5'(RUN));

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code_up         <= '0;
      code_down       <= '0;
      cal_branch      <= 1'b0;
      cal_null        <= 1'b0;
      cal_trim        <= '0;
      done            <= 1'b0;
      fail            <= 1'b0;
      calibrated      <= 1'b0;
      frozen          <= 1'b0;
      stopped         <= 1'b0;
      settle          <= '0;
      decisions       <= '0;
      ones            <= '0;
      first_point     <= 1'b1;
      first_decision  <= 1'b1;
      reference       <= 1'b0;
      last_move_down  <= 1'b0;
      reversals       <= '0;
      base_up         <= '0;
      base_down       <= '0;
      vote_count      <= '0;
      vote_above      <= '0;
      run_down        <= '0;
      run_length      <= '0;
      background_last <= 1'b0;
      branch_trail    <= '0;
    end else begin
      done            <= 1'b0;
      fail            <= 1'b0;
      background_last <= background;
      branch_trail    <= LATENCY'({branch_trail, cal_branch});
      if (settle != 0)
        settle <= settle - 4'd1;

      if (step_start) begin
        // new step
        settle         <= 4'(SETTLE);
        decisions      <= '0;
        ones           <= '0;
        first_point    <= 1'b1;
        first_decision <= 1'b1;
        reversals      <= '0;
        cal_null       <= (step == STEP_NULL);
        case (step)
          STEP_NULL: begin
            cal_trim   <= '0;
            calibrated <= 1'b0;
            frozen     <= 1'b0;
            stopped    <= 1'b0;
          end
          STEP_PULLUP: begin
            cal_branch <= 1'b0;
            code_up    <= CODE_START;
          end
          STEP_PULLDOWN: begin
            cal_branch <= 1'b1;
            code_down  <= CODE_START;
          end
          default:
            cal_branch <= 1'b0;
        endcase

      end else if (step == STEP_NULL && settle == 0) begin
        // comparator null: step the trim until the majority flips
        ones      <= ones + {3'b0, cal_above};
        decisions <= decisions + 4'd1;
        if (decisions == 4'(NULL_DECISIONS - 1)) begin
          decisions <= '0;
          ones      <= '0;
          settle    <= 4'(SETTLE);
          if (first_point) begin
            first_point <= 1'b0;
            reference   <= majority;
            cal_trim    <= majority ? cal_trim - 6'sd1 : cal_trim + 6'sd1;
          end else if (majority != reference) begin
            cal_null <= 1'b0;
            done     <= 1'b1;
          end else if (cal_trim == -6'sd32 || cal_trim == 6'sd31) begin
            fail <= 1'b1;
          end else begin
            cal_trim <= reference ? cal_trim - 6'sd1 : cal_trim + 6'sd1;
          end
        end

      end else if (searching && settle == 0) begin
        // bring-up search, one unit a decision
        settle         <= 4'(SETTLE);
        first_decision <= 1'b0;
        last_move_down <= (step == STEP_PULLUP) ? cal_above : !cal_above;
        if (!first_decision && (last_move_down != ((step == STEP_PULLUP) ? cal_above : !cal_above)))
          reversals <= reversals + 3'd1;

        if (!first_decision && reversals == 3'(REVERSALS - 1) &&
            (last_move_down != ((step == STEP_PULLUP) ? cal_above : !cal_above))) begin
          // converged: keep the code of this decision
          done <= 1'b1;
          if (step == STEP_PULLDOWN) begin
            calibrated <= 1'b1;
            base_up    <= code_up;
            base_down  <= code_down;

            // A retrain with the background bit left on would otherwise
            // carry the old run and votes onto the new codes.
            run_down   <= '0;
            run_length <= '0;
            vote_count <= '0;
            vote_above <= '0;
          end
        end else if (step == STEP_PULLUP) begin
          code_up <= cal_above ? code_up - 7'd1 : code_up + 7'd1;
          if ((cal_above && code_up == 7'd1) || (!cal_above && code_up == 7'(LEGS - 1)))
            fail <= 1'b1;
        end else begin
          code_down <= cal_above ? code_down + 7'd1 : code_down - 7'd1;
          if ((!cal_above && code_down == 7'd1) || (cal_above && code_down == 7'(LEGS - 1)))
            fail <= 1'b1;
        end

      end else if (step == STEP_TRAFFIC) begin
        // background loop: branches alternate every word
        if (background && !background_last) begin
          // loop switched on again: restart from the present codes
          frozen     <= 1'b0;
          stopped    <= 1'b0;
          base_up    <= code_up;
          base_down  <= code_down;
          run_length <= '0;
          vote_count <= '0;
          vote_above <= '0;
        end else if (looping) begin
          cal_branch <= !cal_branch;
          if (settle == 0) begin
            vote_count[branch] <= vote_full ? '0 : vote_count[branch] + VOTE_BITS'(1);
            vote_above[branch] <= vote_full ? '0 : vote_above[branch] + VOTE_BITS'(cal_above);
          end
          if (move) begin
            if (branch == 1'b0)
              code_up <= moved_code;
            else
              code_down <= moved_code;
            run_down[branch]   <= moved_down;
            run_length[branch] <= moved_run;
            frozen             <= at_guard;
            settle             <= 4'(SETTLE);
            vote_count         <= '0;
            vote_above         <= '0;
          end
        end
      end

      // register writes
      if (write_up) begin
        code_up <= (wdata[6:0] > 7'(LEGS)) ? 7'(LEGS) : wdata[6:0];
        stopped <= 1'b1;
      end
      if (write_down) begin
        code_down <= (wdata[6:0] > 7'(LEGS)) ? 7'(LEGS) : wdata[6:0];
        stopped   <= 1'b1;
      end
      if (write_trim)
        cal_trim <= wdata[5:0];
    end
  end

endmodule
