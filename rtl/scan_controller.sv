`timescale 1ns / 1ps

// Eye monitor control: the sampler trim at bring-up and the margin scan in
// traffic. The trim puts the sense mux on the ladder middle and steps each
// sampler's tap in half steps until its decisions flip. The scan steps the
// phase one code at a time through SCAN_WINDOW, finds at each code the bit
// of the word history that the decisions match at threshold zero, and then
// walks the threshold up and down from zero in the middle of the longest run
// of codes that keep one bit. Decisions taken on pad_n are inverted on entry.
// The walk is serpentine: up the column to its upper edge, then back down
// through zero to the lower edge. The ladder tap never jumps. It walks one
// code a word toward the point's tap, and no decision counts until it has
// arrived and settled, for the short wait of SCAN_SETTLE after a move of one
// code or less and the long one after any larger move (trim start, sampler
// change, scan start and stop, and the turn of the walk). A scan that ends
// on another centre pulses recentred, since the kept bit may have moved.
module scan_controller
  import lane_pkg::*;
#(
  parameter int HISTORY_WORDS   = 8,
  parameter int DISCARD_WORDS   = 8,   // two after a restart, six of decision pipeline
  parameter int TRIM_DECISIONS  = 8,
  parameter int LATENCY_MINIMUM = 32
) (
  input  logic               clk,
  input  logic               rst,
  input  logic               active,
  input  logic               trim_start,
  input  logic               scan_start,
  input  logic               scan_pad,
  input  logic               scan_bit,
  input  logic [15:0]        word_sent,
  input  logic [15:0]        window,
  input  logic [15:0]        dwell,
  input  logic [15:0]        settle,
  input  logic               write_trim,
  input  logic [15:0]        wdata,
  output logic [1:0]         sense_sel,
  output logic [7:0]         tap_index,
  output logic               sampler_lower,
  output logic [3:0]         phase_sel,
  output logic               phase_gate,
  output logic               decim_restart,
  output logic signed [5:0]  trim_upper,
  output logic signed [5:0]  trim_lower,
  output logic               trim_done,
  output logic               trim_fail,
  output logic               busy,
  output logic               scan_done,
  output logic               scan_empty,
  output logic [15:0]        result,
  output logic [15:0]        centre,
  output logic               centred,
  output logic               recentred,
  output logic               at_centre,
  output logic               decision
);

  localparam int CANDIDATES = 16 * HISTORY_WORDS;
  localparam int INDEX_BITS = $clog2(CANDIDATES);

  typedef enum logic [3:0] {
    IDLE,
    TRIM_POINT,
    STEP_CLOSE,
    STEP_MOVE,
    STEP_OPEN,
    STEP_RESTART,
    STEP_DONE,
    LATENCY,
    WIDTH,
    LEVEL,
    FINISH
  } state_t;

  state_t state;
  state_t resume;

  // bits sent, bit 0 of the newest word at index 0
  logic [CANDIDATES-1:0] history;
  logic [CANDIDATES-1:0] mismatch;
  logic [CANDIDATES-1:0] mismatch_next;
  logic                  found;
  logic [INDEX_BITS-1:0] found_index;

  logic [10:0]       discard;
  logic [10:0]       wait_step;
  logic [10:0]       wait_jump;
  logic              valid;
  logic [15:0]       count;
  logic [15:0]       tally;
  logic [15:0]       point_decisions;
  logic [15:0]       latency_decisions;
  logic              last_decision;
  logic [15:0]       tally_next;

  // trim
  logic              sampler;
  logic signed [6:0] trial;
  logic              first_point;
  logic              reference;
  logic              majority;

  // phase scan
  logic [3:0]        target;
  logic [3:0]        window_first;
  logic [4:0]        window_length;
  logic              window_full;
  logic [6:0]        limit;
  logic [4:0]        phase_index;
  logic [15:0]       open;
  logic              centring;
  logic [4:0]        eval_index;
  logic [4:0]        eval_position;
  logic [3:0]        eval_slot;
  logic              eval_open;
  logic [4:0]        run;
  logic [4:0]        best_length;
  logic [3:0]        best_end;
  logic [4:0]        run_next;
  logic [4:0]        best_length_next;
  logic [3:0]        best_end_next;
  logic [15:0][3:0]  kept_bit;
  logic [3:0]        last_kept;
  logic [3:0]        eval_phase;
  logic [3:0]        expected_kept;
  logic              joined;
  logic [3:0]        centre_phase;
  logic [INDEX_BITS-1:0] latency;

  // voltage scan
  logic signed [6:0] code;
  logic signed [6:0] upper;
  logic signed [6:0] lower;
  logic              going_up;
  logic              clipped;
  logic              centre_found;
  logic              point_open;

  logic signed [7:0] code_wide;
  logic signed [7:0] limit_wide;
  logic              trimming;
  logic signed [9:0] offset;
  logic signed [9:0] tap_raw;
  logic [7:0]        tap_target;
  logic              tap_arrived;
  logic [3:0]        step_next;
  logic [3:0]        difference;
  logic [1:0]        pad_sense;
  logic signed [7:0] sum_levels;
  logic signed [7:0] centre_offset;
  logic [7:0]        height;

  // words before decisions count: pipeline, then the ladder in units of 4 words
  assign wait_step = 11'(DISCARD_WORDS + 1) + {1'b0, settle[7:0], 2'b00};
  assign wait_jump = 11'(DISCARD_WORDS + 1) + {1'b0, settle[15:8], 2'b00};

  // decisions
  assign pad_sense = scan_pad ? SENSE_PAD_N : SENSE_PAD_P;
  assign decision  = scan_bit ^ (sense_sel == SENSE_PAD_N);
  assign valid     = (discard == 0);
  assign at_centre = (state == IDLE) && centre_found && valid;
  assign centred   = centre_found;

  assign code_wide  = 8'(code);
  assign limit_wide = $signed({1'b0, limit});

  // ladder tap of the present point, before saturation
  always_comb begin
    if (trimming)
      offset = 10'(trial);
    else if (code < 0)
      offset = 10'(code) * 10'sd2 + 10'(trim_lower);
    else
      offset = 10'(code) * 10'sd2 + 10'(trim_upper);
    tap_raw = $signed({2'b00, LADDER_MIDDLE}) + offset;
    if (tap_raw < 0)
      tap_target = 8'd0;
    else if (tap_raw > $signed({2'b00, LADDER_TOP}))
      tap_target = LADDER_TOP;
    else
      tap_target = tap_raw[7:0];
  end
  assign tap_arrived = (tap_index == tap_target);

  // candidate latencies
  assign mismatch_next = mismatch | ({CANDIDATES{decision}} ^ history);

  // The lowest matching candidate is taken by a tree of pairs, seven levels
  // from scan_bit, since a priority chain over 128 candidates misses the
  // word clock at the slow corner.
  for (genvar level = 0; level <= INDEX_BITS; level++) begin : search
    localparam int NODES = CANDIDATES >> level;
    logic [NODES-1:0]                 hit;
    logic [NODES-1:0][INDEX_BITS-1:0] lowest;
    if (level == 0) begin : leaves
      assign hit = ~mismatch_next;
      for (genvar leaf = 0; leaf < NODES; leaf++) begin : leaf_index
        assign lowest[leaf] = INDEX_BITS'(leaf);
      end
    end else begin : pairs
      for (genvar node = 0; node < NODES; node++) begin : pair
        assign hit[node]    = search[level-1].hit[2*node] || search[level-1].hit[2*node+1];
        assign lowest[node] = search[level-1].hit[2*node] ? search[level-1].lowest[2*node] :
                                                            search[level-1].lowest[2*node+1];
      end
    end
  end
  assign found       = search[INDEX_BITS].hit[0];
  assign found_index = search[INDEX_BITS].lowest[0];

  // point bookkeeping
  assign point_decisions   = (dwell == 16'd0) ? 16'd1 : dwell;
  assign latency_decisions = (point_decisions < 16'(LATENCY_MINIMUM)) ? 16'(LATENCY_MINIMUM) : point_decisions;
  assign tally_next        = tally + {15'd0, trimming ? decision : decision ^ history[latency]};
  assign majority          = (tally_next > 16'(TRIM_DECISIONS / 2));
  assign point_open        = (tally_next == 16'd0);
  assign last_decision     = valid &&
                             ((state == TRIM_POINT && count == 16'(TRIM_DECISIONS - 1)) ||
                              (state == LATENCY && count == latency_decisions - 16'd1) ||
                              (state == LEVEL && count == point_decisions - 16'd1));

  // shorter way round to the target phase
  assign difference = target - phase_sel;
  assign step_next  = (difference < 4'd8) ? phase_sel + 4'd1 : phase_sel - 4'd1;

  // width of the open run
  assign eval_position = (eval_index >= window_length) ? eval_index - window_length : eval_index;
  assign eval_slot     = eval_position[3:0];
  assign eval_open     = open[eval_slot];

  // One eye keeps the same bit of the word from phase to phase. Stepping
  // from code 15 to code 0 goes back 2 UI, so the kept bit is 2 earlier.
  assign eval_phase    = window_first + eval_slot;
  assign expected_kept = (eval_phase == 4'd0) ? last_kept - 4'd2 : last_kept;
  assign joined        = (run != 0) && (kept_bit[eval_slot] == expected_kept);

  always_comb begin
    run_next         = '0;
    best_length_next = best_length;
    best_end_next    = best_end;
    if (eval_open) begin
      if (!joined)
        run_next = 5'd1;
      else
        run_next = (run == window_length) ? run : run + 5'd1;
      if (run_next > best_length) begin
        best_length_next = run_next;
        best_end_next    = eval_slot;
      end
    end
  end
  assign centre_phase = window_first + (best_end_next - 4'((best_length_next - 5'd1) >> 1));

  // result fields
  assign height        = 8'(upper) - 8'(lower) + 8'd1;
  assign sum_levels    = 8'(upper) + 8'(lower);
  assign centre_offset = sum_levels >>> 1;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state         <= IDLE;
      resume        <= IDLE;
      history       <= '0;
      mismatch      <= '0;
      discard       <= '0;
      count         <= '0;
      tally         <= '0;
      sampler       <= 1'b0;
      trimming      <= 1'b0;
      trial         <= '0;
      first_point   <= 1'b1;
      reference     <= 1'b0;
      target        <= '0;
      window_first  <= '0;
      window_length <= 5'd16;
      window_full   <= 1'b1;
      limit         <= '0;
      phase_index   <= '0;
      open          <= '0;
      centring      <= 1'b0;
      eval_index    <= '0;
      run           <= '0;
      best_length   <= '0;
      best_end      <= '0;
      kept_bit      <= '0;
      last_kept     <= '0;
      latency       <= '0;
      code          <= '0;
      upper         <= '0;
      lower         <= '0;
      going_up      <= 1'b1;
      clipped       <= 1'b0;
      centre_found  <= 1'b0;
      sense_sel     <= SENSE_PAD_P;
      tap_index     <= LADDER_MIDDLE;
      sampler_lower <= 1'b0;
      phase_sel     <= '0;
      phase_gate    <= 1'b0;
      decim_restart <= 1'b0;
      trim_upper    <= '0;
      trim_lower    <= '0;
      trim_done     <= 1'b0;
      trim_fail     <= 1'b0;
      busy          <= 1'b0;
      scan_done     <= 1'b0;
      scan_empty    <= 1'b0;
      result        <= '0;
      centre        <= '0;
      recentred     <= 1'b0;
    end else begin
      history   <= {history[CANDIDATES-17:0], word_sent};
      trim_done <= 1'b0;
      trim_fail <= 1'b0;
      recentred <= 1'b0;

      // A tap that jumps across the ladder keeps moving for microseconds
      // after the hold has settled, likely from the mux's deselected inner
      // nodes, so the tap walks one code a word. The wait only runs once it
      // has arrived.
      if (discard != 0 && tap_arrived)
        discard <= discard - 11'd1;
      if ({1'b0, tap_index} + 9'd2 < {1'b0, tap_target})
        tap_index <= tap_index + 8'd2;
      else if ({1'b0, tap_index} > {1'b0, tap_target} + 9'd2)
        tap_index <= tap_index - 8'd2;
      else
        tap_index <= tap_target;
      sampler_lower <= trimming ? sampler : (code < 0);

      // decision count of the present point
      if (valid && (state == TRIM_POINT || state == LATENCY || state == LEVEL)) begin
        count    <= last_decision ? 16'd0 : count + 16'd1;
        tally    <= last_decision ? 16'd0 : tally_next;
        mismatch <= last_decision ? '0 : mismatch_next;
      end

      if (!active && state != IDLE) begin
        // bring-up left the trim or traffic: stop where we are
        state         <= IDLE;
        busy          <= 1'b0;
        trimming      <= 1'b0;
        code          <= '0;
        sense_sel     <= pad_sense;
        decim_restart <= 1'b0;
        discard       <= wait_jump;

      end else case (state)

        IDLE: begin
          if (trim_start) begin
            sense_sel    <= SENSE_MIDDLE;
            trimming     <= 1'b1;
            sampler      <= 1'b0;
            trial        <= '0;
            first_point  <= 1'b1;
            centre_found <= 1'b0;
            target       <= phase_sel;
            resume       <= TRIM_POINT;
            discard      <= wait_jump;
            state        <= STEP_CLOSE;
          end else if (scan_start) begin
            window_first  <= window[3:0];
            window_length <= 5'(window[7:4] - window[3:0]) + 5'd1;
            window_full   <= (window[7:4] + 4'd1 == window[3:0]);
            limit         <= window[14:8];
            phase_index   <= '0;
            open          <= '0;
            centring      <= 1'b0;
            clipped       <= 1'b0;
            upper         <= '0;
            lower         <= '0;
            code          <= '0;
            busy          <= 1'b1;
            scan_done     <= 1'b0;
            scan_empty    <= 1'b0;
            sense_sel     <= pad_sense;
            count         <= '0;
            tally         <= '0;
            mismatch      <= '0;
            target        <= window[3:0];
            resume        <= LATENCY;
            discard       <= wait_jump;
            state         <= STEP_CLOSE;
          end else if (sense_sel != pad_sense) begin
            sense_sel <= pad_sense;
            discard   <= 11'(DISCARD_WORDS + 1);
          end
        end

        // sampler trim, one sampler after the other
        TRIM_POINT:
          if (last_decision) begin
            discard <= wait_step;
            if (first_point) begin
              first_point <= 1'b0;
              reference   <= majority;
              trial       <= majority ? trial + 7'sd1 : trial - 7'sd1;
            end else if (majority != reference) begin
              // keep the lowest tap at which the middle reads 0
              if (sampler == 1'b0)
                trim_upper <= reference ? trial[5:0] : 6'(trial + 7'sd1);
              else
                trim_lower <= reference ? trial[5:0] : 6'(trial + 7'sd1);
              discard <= wait_jump;
              if (sampler == 1'b0) begin
                sampler     <= 1'b1;
                trial       <= '0;
                first_point <= 1'b1;
              end else begin
                trim_done <= 1'b1;
                trimming  <= 1'b0;
                sense_sel <= pad_sense;
                state     <= IDLE;
              end
            end else if (trial == 7'sd31 || trial == -7'sd32) begin
              trim_fail <= 1'b1;
              trimming  <= 1'b0;
              sense_sel <= pad_sense;
              discard   <= wait_jump;
              state     <= IDLE;
            end else
              trial <= reference ? trial + 7'sd1 : trial - 7'sd1;
          end

        // one phase code at a time, gated low, then the decimator restarts
        STEP_CLOSE: begin
          phase_gate <= 1'b0;
          if (phase_sel != target)
            state <= STEP_MOVE;
          else
            state <= STEP_OPEN;
        end
        STEP_MOVE: begin
          phase_sel <= step_next;
          state     <= STEP_OPEN;
        end
        STEP_OPEN: begin
          phase_gate <= 1'b1;
          state      <= STEP_RESTART;
        end
        STEP_RESTART: begin
          decim_restart <= 1'b1;
          state         <= STEP_DONE;
        end
        // a ladder wait still running is kept
        STEP_DONE: begin
          decim_restart <= 1'b0;
          if (discard <= 11'(DISCARD_WORDS))
            discard <= 11'(DISCARD_WORDS);
          count         <= '0;
          tally         <= '0;
          mismatch      <= '0;
          if (phase_sel != target)
            state <= STEP_CLOSE;
          else
            state <= resume;
        end

        // latency at threshold zero; no candidate left means a closed phase
        LATENCY:
          if (last_decision) begin
            if (centring) begin
              if (found && limit != 0) begin
                latency  <= found_index;
                code     <= 7'sd1;
                going_up <= 1'b1;
                discard  <= wait_step;
                state    <= LEVEL;
              end else begin
                latency <= found_index;
                state   <= FINISH;
              end
            end else begin
              open[phase_index[3:0]]     <= found;
              kept_bit[phase_index[3:0]] <= found_index[3:0];
              if (phase_index + 5'd1 == window_length) begin
                eval_index  <= '0;
                run         <= '0;
                best_length <= '0;
                best_end    <= '0;
                state       <= WIDTH;
              end else begin
                phase_index <= phase_index + 5'd1;
                target      <= phase_sel + 4'd1;
                state       <= STEP_CLOSE;
              end
            end
          end

        // longest run of open codes, round the circle when the window is whole
        WIDTH: begin
          run         <= run_next;
          last_kept   <= kept_bit[eval_slot];
          best_length <= best_length_next;
          best_end    <= best_end_next;
          eval_index  <= eval_index + 5'd1;
          if (eval_index + 5'd1 == (window_full ? 5'd31 : window_length)) begin
            if (best_length_next == 0) begin
              scan_empty <= 1'b1;
              state      <= FINISH;
            end else begin
              target   <= centre_phase;
              centring <= 1'b1;
              resume   <= LATENCY;
              state    <= STEP_CLOSE;
            end
          end
        end

        // threshold walk from zero, up the column and back down
        LEVEL:
          if (last_decision) begin
            discard <= wait_step;
            if (going_up) begin
              if (point_open) begin
                upper <= code;
                if (tap_raw >= $signed({2'b00, LADDER_TOP})) begin
                  clipped  <= 1'b1;
                  going_up <= 1'b0;
                  code     <= -7'sd1;
                  discard  <= wait_jump;
                end else if (code_wide >= limit_wide || code == 7'sd63) begin
                  going_up <= 1'b0;
                  code     <= -7'sd1;
                  discard  <= wait_jump;
                end else
                  code <= code + 7'sd1;
              end else begin
                going_up <= 1'b0;
                code     <= -7'sd1;
                discard  <= wait_jump;
              end
            end else begin
              if (point_open) begin
                lower <= code;
                if (tap_raw <= 0) begin
                  clipped <= 1'b1;
                  state   <= FINISH;
                end else if (-code_wide >= limit_wide || code == -7'sd64)
                  state <= FINISH;
                else
                  code <= code - 7'sd1;
              end else
                state <= FINISH;
            end
          end

        FINISH: begin
          if (scan_empty)
            result <= '0;
          else begin
            result[6:0]   <= height[6:0];
            result[10:7]  <= (best_length > 5'd15) ? 4'd15 : best_length[3:0];
            result[14:11] <= (centre_offset > 8'sd7) ? 4'd7 :
                             (centre_offset < -8'sd8) ? 4'b1000 : centre_offset[3:0];
            result[15]    <= clipped;
          end
          centre       <= {5'd0, 7'(latency), phase_sel};
          recentred    <= centre_found && (centre != {5'd0, 7'(latency), phase_sel});
          centre_found <= !scan_empty;
          code         <= '0;
          discard      <= wait_jump;
          busy         <= 1'b0;
          scan_done    <= 1'b1;
          state        <= IDLE;
        end

        default: state <= IDLE;
      endcase

      // a written trim moves the tap
      if (write_trim) begin
        trim_upper <= wdata[5:0];
        trim_lower <= wdata[13:8];
        discard    <= wait_jump;
      end
    end
  end

endmodule
