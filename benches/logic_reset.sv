`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD_NS = 781.25;

  logic clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  logic       rst_n = 1'bx;
  logic       cfg_en = 1'bx;
  logic       cfg_in = 1'bx;
  logic       start = 1'bx;
  logic [6:0] q = 'x;
  logic       sum_out, done, pass;

  ricta_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cfg_en(cfg_en), .cfg_in(cfg_in), .start(start), .q(q),
    .sum_out(sum_out), .done(done), .pass(pass)
  );

  // OUTPUT WATCH
  // Outputs are sampled at every falling edge from the moment reset is asserted.
  int unsigned seed = 32'd7919;
  bit          watching = 1'b0;
  int          samples = 0;
  int          unknown_outputs = 0;

  always @(negedge clk)
    if (watching) begin
      samples++;
      if ($isunknown(sum_out) || $isunknown(done) || $isunknown(pass)) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output at %0.1f ns: sum_out %b done %b pass %b", $realtime,
                   sum_out, done, pass);
      end
    end

  // STIMULUS
  task automatic undriven_inputs(input int cycles);
    for (int k = 0; k < cycles; k++) begin
      @(negedge clk);
      if (k % 2 == 0) {cfg_en, cfg_in, start, q} = 'x;
      else            {cfg_en, cfg_in, start, q} = $urandom(seed);
    end
  endtask

  // Random traffic with start rare enough for windows to finish and read out.
  task automatic random_inputs(input int cycles);
    for (int k = 0; k < cycles; k++) begin
      @(negedge clk);
      cfg_en = ($urandom(seed) % 4) != 0;
      cfg_in = $urandom(seed);
      start  = ($urandom(seed) % 97) == 0;
      q      = $urandom(seed);
    end
  endtask

  task automatic drive_config(input logic [55:0] word);
    for (int k = 55; k >= 0; k--) begin
      @(negedge clk);
      cfg_en = 1'b1;
      cfg_in = word[k];
      start  = 1'b0;
      q      = $urandom(seed);
    end
    @(negedge clk);
    cfg_en = 1'b0;
  endtask

  initial begin
    // every input unknown or random, reset too
    undriven_inputs(6);

    // reset asserted with the inputs still undriven
    @(negedge clk);
    rst_n = 1'b0;
    #1 watching = 1'b1;
    undriven_inputs(4);

    // released with the inputs driven, then a short window and random traffic
    @(negedge clk);
    {cfg_en, cfg_in, start} = '0;
    q = $urandom(seed);
    rst_n = 1'b1;
    drive_config({16'd5, 20'd0, 20'd35});
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    random_inputs(2000);

    // reset again in the middle of traffic, inputs undriven meanwhile
    @(negedge clk);
    rst_n = 1'b0;
    undriven_inputs(4);
    @(negedge clk);
    {cfg_en, cfg_in, start} = '0;
    rst_n = 1'b1;
    random_inputs(2000);

    if (samples == 0) $fatal(1, "logic_reset: no output was sampled");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
