`timescale 1ns / 1ps

// PRBS checker fed from a file of "run live clear bit" lines, one a word,
// or with +flip_every=N from its own PRBS7 with every Nth bit inverted
module tb_prbs_checker;
  import lane_pkg::*;

  parameter int SOURCE = 0;

  logic        clk      = 1'b0;
  logic        rst      = 1'b1;
  logic        run      = 1'b0;
  logic        live     = 1'b0;
  logic        received = 1'b0;
  logic        clear    = 1'b0;
  logic        locked;
  logic        lost;
  logic [15:0] errors;
  string       path;
  int          file;
  int          fields;
  int          run_value;
  int          live_value;
  int          clear_value;
  int          bit_value;
  int          index = 0;
  int          flip_every = 0;
  int          words = 0;
  logic [6:0]  generator = 7'h7f;

  prbs_checker dut (
    .clk      (clk),
    .rst      (rst),
    .run      (run),
    .live     (live),
    .received (received),
    .source   (source_t'(SOURCE)),
    .clear    (clear),
    .locked   (locked),
    .lost     (lost),
    .errors   (errors)
  );

  always #4 clk = ~clk;

  initial begin
    if ($value$plusargs("flip_every=%d", flip_every)) begin
      if (!$value$plusargs("words=%d", words))
        $fatal(1, "no +words= count");
      #10 rst = 1'b0;
      for (index = 0; index < words; index++) begin
        @(negedge clk);
        generator = {generator[5:0], generator[6] ^ generator[5]};
        run       = 1'b1;
        live      = 1'b1;
        received  = generator[0] ^ (index > 200 && index % flip_every == 0);
      end
      @(posedge clk);
      #1 $display("word %0d %0d %0d %0d", index, locked, lost, errors);
      $finish;
    end
    if (!$value$plusargs("stream=%s", path))
      $fatal(1, "no +stream= file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    #10 rst = 1'b0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d\n", run_value, live_value, clear_value, bit_value);
      if (fields != 4)
        $fatal(1, "bad line %0d in %s", index, path);
      @(negedge clk);
      run      = 1'(run_value);
      live     = 1'(live_value);
      clear    = 1'(clear_value);
      received = 1'(bit_value);
      @(posedge clk);
      #1 $display("word %0d %0d %0d %0d", index, locked, lost, errors);
      index++;
    end
    $finish;
  end

endmodule
