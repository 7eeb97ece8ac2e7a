`timescale 1ns / 1ps

// Model on its own: fixed codes, a repeated pattern or PRBS31, settings from plusargs
module model_check;

  logic        clk250 = 1'b0;
  logic        clk_word = 1'b0;
  logic [7:0]  main = '0;
  logic [7:0]  post = '0;
  logic [63:0] up = '0;
  logic [63:0] down = '0;
  logic [63:0] tap = '0;
  logic        cal_branch = 1'b0;
  logic        cal_null = 1'b0;
  logic [5:0]  cal_trim = '0;
  logic        cal_above;
  logic [1:0]  sense_sel = 2'd0;
  logic [7:0]  tap_index = 8'd78;
  logic        sampler_lower = 1'b0;
  logic [3:0]  phase_sel = '0;
  logic        phase_gate = 1'b1;
  logic        decim_restart = 1'b0;
  logic        scan_bit;
  real         temperature = 25.0;
  real         supply = 1.8;
  logic        rzq_open = 1'b0;
  logic        measure = 1'b0;

  int          violations;
  longint      far_bits;
  longint      far_errors;
  logic        far_locked;
  longint      words;
  real         zout_lowest;
  real         zout_highest;
  real         eye_height;
  real         eye_width;

  corsift_model model (.*);

  // clk_word rises with every other rising edge of clk250
  always #2 clk250 = ~clk250;
  initial begin
    #2;
    forever #4 clk_word = ~clk_word;
  end

  int          code_up = 48;
  int          code_down = 48;
  int          post_legs = 0;
  int          word_count = 64;
  int          settle_words = 8;
  int          trim = 0;
  int          phase = 0;
  int          threshold_tap = 78;
  int          sense = 0;
  int          prbs = 0;
  longint      pattern = 64'h0000_0000_0000_0100;
  logic [30:0] prbs_state = '1;
  logic        last_bit = 1'b0;
  longint      position = 0;

  function automatic logic next_bit();
    logic value;
    if (prbs != 0) begin
      value = prbs_state[27] ^ prbs_state[30];
      prbs_state = {prbs_state[29:0], value};
    end else
      value = pattern[position % 64];
    position++;
    return value;
  endfunction

  // Bytes change on the falling edge of clk_word and of the clk250 cycle
  // between, half a cycle from the rising edges where the model takes them.
  // A byte made while clk_word is low is taken at a word clock edge, so it
  // is the first byte of a word.
  logic [15:0] sent_words [4096];
  int          word_index = -1;

  always @(negedge clk250) begin
    logic [7:0] next_main;
    for (int k = 0; k < 8; k++)
      next_main[k] = next_bit();
    post <= {next_main[6:0], last_bit};
    main <= next_main;
    last_bit = next_main[7];
    if (!clk_word) begin
      word_index++;
      sent_words[word_index % 4096][7:0] = next_main;
    end else if (word_index >= 0)
      sent_words[word_index % 4096][15:8] = next_main;
  end

  // scan decisions against bit 0 (phases 0 to 7) or bit 1 of the word sent
  // three words before the one starting at this edge
  int scan_checked = 0;
  int scan_matched = 0;

  always @(posedge clk_word)
    if (measure && word_index >= 3) begin
      scan_checked++;
      scan_matched += int'(scan_bit == sent_words[(word_index - 3) % 4096][phase_sel >= 4'd8]);
    end

  initial begin
    void'($value$plusargs("code_up=%d", code_up));
    void'($value$plusargs("code_down=%d", code_down));
    void'($value$plusargs("post_legs=%d", post_legs));
    void'($value$plusargs("words=%d", word_count));
    void'($value$plusargs("settle=%d", settle_words));
    void'($value$plusargs("prbs=%d", prbs));
    void'($value$plusargs("pattern=%h", pattern));
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("supply=%f", supply));
    void'($value$plusargs("cal_trim=%d", trim));
    void'($value$plusargs("phase=%d", phase));
    void'($value$plusargs("tap_index=%d", threshold_tap));
    void'($value$plusargs("sense=%d", sense));
    if ($test$plusargs("cal_branch"))
      cal_branch = 1'b1;
    if ($test$plusargs("cal_null"))
      cal_null = 1'b1;
    if ($test$plusargs("rzq_open"))
      rzq_open = 1'b1;
    cal_trim = 6'(trim);
    phase_sel = 4'(phase);
    tap_index = 8'(threshold_tap);
    sense_sel = 2'(sense);
    sampler_lower = (threshold_tap < 78);

    for (int leg = 0; leg < 64; leg++) begin
      up[leg]   = (leg < code_up);
      down[leg] = (leg < code_down);
      tap[leg]  = (leg < post_legs);
    end

    // the line starts from rest, so the first words stay out of the figures
    repeat (settle_words) @(posedge clk_word);
    measure = 1'b1;
    repeat (word_count) @(posedge clk_word);
    #1;
    $display("far_bits = %0d", far_bits);
    $display("far_errors = %0d", far_errors);
    $display("eye_height_v = %.6f", eye_height);
    $display("eye_width_ui = %.4f", eye_width);
    $display("zout_lowest_ohm = %.4f", zout_lowest);
    $display("zout_highest_ohm = %.4f", zout_highest);
    $display("cal_above = %0d", cal_above);
    $display("scan_checked = %0d", scan_checked);
    $display("scan_matched = %0d", scan_matched);
    $display("violations = %0d", violations);
    $finish;
  end

endmodule
