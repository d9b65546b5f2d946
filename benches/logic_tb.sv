`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD_NS    = 781.25;
  localparam real FULL_SCALE_V = 0.8;
  localparam real PI           = 3.14159265358979;
  localparam int  MAX_REPORTS  = 20;
  localparam int  EDGE_TRIES   = 200;

  // CLOCK AND MODEL
  logic clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  logic       test = 1'b0;
  real        vin = 0.0;
  logic [6:0] q;
  real        x1, x2;

  ricta_model model (.clk(clk), .test(test), .vin(vin), .q(q), .x1(x1), .x2(x2));

  real dc_level = 0.0;                          // share of full scale
  real sine_level = 0.0;                        // peak, share of full scale
  real sine_hz = 2.5e3;

  always @(negedge clk)
    vin = FULL_SCALE_V * (dc_level + sine_level * $sin(2.0 * PI * sine_hz * $realtime * 1e-9));

  // CONTROLLER
  logic rst_n = 1'b0;
  logic cfg_en = 1'b0;
  logic cfg_in = 1'b0;
  logic start = 1'b0;
  logic sum_out, done, pass;

  ricta_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cfg_en(cfg_en), .cfg_in(cfg_in), .start(start), .q(q),
    .sum_out(sum_out), .done(done), .pass(pass)
  );

  // OWN COUNT
  // Every falling edge adds the ones of q to a running total, as the controller captures
  // them. A window's sum is the difference of two readings taken at rising edges, where
  // the total is stable.
  longint ones_total = 0;
  bit     counting_q = 1'b0;
  int     failures = 0;
  int     normal_checks = 0;
  int     test_checks = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORTS) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  always @(negedge clk)
    if (counting_q) begin
      if ($isunknown(q)) fail("q from the model is unknown");
      ones_total += $countones(q);
    end

  // DRIVERS
  // Inputs change at falling edges, half a cycle from the edge that samples them.
  task automatic shift_config(input logic [15:0] window, input logic [19:0] low,
                              input logic [19:0] high);
    logic [55:0] word;
    word = {window, low, high};
    for (int k = 55; k >= 0; k--) begin
      @(negedge clk);
      cfg_en = 1'b1;
      cfg_in = word[k];
    end
    @(negedge clk);
    cfg_en = 1'b0;
    cfg_in = 1'b0;
  endtask

  // Asserts start for one rising edge and returns the running total at that edge.
  task automatic pulse_start(output longint total_at_start);
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    total_at_start = ones_total;
    @(negedge clk);
    start = 1'b0;
  endtask

  // CHECKS
  // Follows a window that started at the edge where total_at_start was taken, from its
  // first falling edge. done must stay low for window cycles and then stay high for the 20
  // bits, which are taken MSB first at falling edges, mid-bit. abort_after > 0 asserts
  // start again after that many bits have been read and stops there.
  task automatic check_window(input int window, input logic [19:0] low, input logic [19:0] high,
                              input longint total_at_start, input int abort_after,
                              output longint sum_expected);
    logic [19:0] sum_read;
    bit          pass_expected;
    bit          mode_test;
    bit          timing_ok;
    bit          pass_ok;
    string       label;

    mode_test = test;
    timing_ok = 1'b1;
    pass_ok = 1'b1;
    if (mode_test) label = $sformatf("window %0d (test mode)", window);
    else           label = $sformatf("window %0d (normal mode)", window);

    // pass is cleared at start
    if (window > 0 && pass !== 1'b0) fail({label, ": pass not cleared at start"});

    // a window of 0 reads out from the first falling edge
    if (window > 0) begin
      if (done !== 1'b0) timing_ok = 1'b0;
      for (int j = 1; j < window; j++) begin
        @(negedge clk);
        if (done !== 1'b0) timing_ok = 1'b0;
      end
      @(posedge clk);
      sum_expected = ones_total - total_at_start;
    end else begin
      sum_expected = 0;
    end
    pass_expected = (sum_expected >= low) && (sum_expected <= high);

    sum_read = '0;
    for (int k = 0; k < 20; k++) begin
      if (k > 0 || window > 0) @(negedge clk);
      if (done !== 1'b1) timing_ok = 1'b0;
      if (pass !== pass_expected) pass_ok = 1'b0;
      sum_read = {sum_read[18:0], sum_out};
      if (abort_after > 0 && k == abort_after - 1) begin
        if (!timing_ok) fail({label, ": done out of step with the window"});
        if (!pass_ok) fail({label, ": pass wrong before the read-out was cut short"});
        return;
      end
    end

    // done falls after the 20th bit, and pass holds
    for (int k = 0; k < 4; k++) begin
      @(negedge clk);
      if (done !== 1'b0) timing_ok = 1'b0;
      if (pass !== pass_expected) pass_ok = 1'b0;
    end

    if (!timing_ok) fail({label, ": done out of step with the window"});
    if (!pass_ok)
      fail($sformatf("%s: pass is not %b for sum %0d in [%0d, %0d]", label, pass_expected,
                     sum_expected, low, high));
    if (sum_read !== sum_expected[19:0])
      fail($sformatf("%s: sum %0d read out, %0d counted", label, sum_read, sum_expected));
    if (mode_test) test_checks++;
    else           normal_checks++;
  endtask

  task automatic run_window(input int window, input logic [19:0] low, input logic [19:0] high,
                            output longint sum_expected);
    longint total_at_start;
    shift_config(16'(window), low, high);
    pulse_start(total_at_start);
    check_window(window, low, high, total_at_start, 0, sum_expected);
  endtask

  // LIMIT EDGES
  // A sum can't be known before its window starts, so each try aims the limits at the
  // last sum and the tries go on until the sum has landed on limit_low, on limit_high,
  // one below and one above. A short window at DC keeps consecutive sums close.
  task automatic limit_edges(input int window);
    longint sum_expected;
    longint last_sum;
    bit [3:0] hit;
    int     aim;
    int     low, high;
    int     tries;
    string  mode_name;

    run_window(window, 20'd0, 20'hFFFFF, last_sum);
    if (test) mode_name = "test";
    else      mode_name = "normal";
    hit = '0;
    tries = 0;
    for (int attempt = 0; attempt < EDGE_TRIES && hit != 4'b1111;
         attempt++) begin
      tries++;
      aim = attempt % 4;
      case (aim)
        0: begin low = last_sum;     high = last_sum + 2; end
        1: begin low = last_sum - 2; high = last_sum;     end
        2: begin low = last_sum + 1; high = last_sum + 3; end
        default: begin low = last_sum - 3; high = last_sum - 1; end
      endcase
      if (low < 0) low = 0;
      if (high < 0) high = 0;
      run_window(window, 20'(low), 20'(high), sum_expected);
      if (sum_expected == low)      hit[0] = 1'b1;
      if (sum_expected == high)     hit[1] = 1'b1;
      if (sum_expected == low - 1)  hit[2] = 1'b1;
      if (sum_expected == high + 1) hit[3] = 1'b1;
      last_sum = sum_expected;
    end
    $display("limit edges in %s mode: %0d windows of %0d cycles, cases met %b",
             mode_name, tries, window, hit, " (above, below, high, low)");
    if (!hit[0]) fail("no sum landed on limit_low");
    if (!hit[1]) fail("no sum landed on limit_high");
    if (!hit[2]) fail("no sum landed one below limit_low");
    if (!hit[3]) fail("no sum landed one above limit_high");
  endtask

  // SEQUENCE
  longint sum_expected;
  longint total_first, total_second;
  string  params_path;

  initial begin
    if (!$value$plusargs("model_params=%s", params_path))
      $fatal(1, "logic_tb: +model_params=PATH is required");

    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    counting_q = 1'b1;
    repeat (4) @(negedge clk);

    // normal mode, DC
    test = 1'b0;
    dc_level = 0.5;
    for (int k = 0; k < 4; k++) run_window(1, 20'd0, 20'd7, sum_expected);
    run_window(2, 20'd0, 20'd14, sum_expected);
    run_window(37, 20'd0, 20'hFFFFF, sum_expected);
    run_window(1000, 20'd0, 20'd1000, sum_expected);
    run_window(1000, 20'd4000, 20'd6000, sum_expected);
    dc_level = -0.5;
    run_window(500, 20'd0, 20'd3500, sum_expected);
    dc_level = 0.25;
    limit_edges(16);

    // normal mode, sine at 0.75 of full scale
    dc_level = 0.0;
    sine_level = 0.75;
    run_window(4096, 20'd14000, 20'd15000, sum_expected);
    run_window(65535, 20'd0, 20'hFFFFF, sum_expected);
    sine_level = 0.0;

    // start again while a window runs: only the second window reads out
    dc_level = 0.5;
    shift_config(16'd300, 20'd0, 20'hFFFFF);
    pulse_start(total_first);
    for (int j = 1; j < 120; j++) begin
      @(negedge clk);
      if (done !== 1'b0) fail("restart: done during the first window");
    end
    pulse_start(total_second);
    check_window(300, 20'd0, 20'hFFFFF, total_second, 0, sum_expected);

    // start again during the read-out
    pulse_start(total_first);
    check_window(300, 20'd0, 20'hFFFFF, total_first, 6, sum_expected);
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    total_second = ones_total;
    @(negedge clk);
    start = 1'b0;
    if (done !== 1'b0) fail("restart during the read-out: done still high");
    check_window(300, 20'd0, 20'hFFFFF, total_second, 0, sum_expected);

    // a configuration shifted in while a window runs applies from the next start
    shift_config(16'd200, 20'd0, 20'd10);
    pulse_start(total_first);
    fork
      check_window(200, 20'd0, 20'd10, total_first, 0, sum_expected);
      begin
        repeat (20) @(negedge clk);
        shift_config(16'd90, 20'd0, 20'hFFFFF);
      end
    join
    pulse_start(total_second);
    check_window(90, 20'd0, 20'hFFFFF, total_second, 0, sum_expected);

    // a window of 0 reads out 0 at once
    run_window(0, 20'd0, 20'd5, sum_expected);
    run_window(0, 20'd1, 20'd5, sum_expected);

    // test mode
    test = 1'b1;
    for (int k = 0; k < 4; k++) run_window(1, 20'd3, 20'd4, sum_expected);
    run_window(100, 20'd300, 20'd400, sum_expected);
    run_window(4096, 20'd14000, 20'd15000, sum_expected);
    limit_edges(16);

    $display("failures = %0d", failures);
    $display("normal_checks = %0d", normal_checks);
    $display("test_checks = %0d", test_checks);
    $finish;
  end

endmodule
