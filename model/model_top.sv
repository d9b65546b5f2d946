// Stimulus and record for one run of the loop model.
`timescale 1ns / 1ps

module model_top;

  localparam real PERIOD_NS = 781.25;        // 1.28 MHz
  localparam real FS_HZ = 1.28e6;
  localparam real PI = 3.14159265358979323846;

  logic clk = 0;
  logic test = 0;
  real vin = 0.0;
  logic [6:0] q;
  real x1, x2;

  ricta_model dut (.clk, .test, .vin, .q, .x1, .x2);

  // RUN SETTINGS
  real level_v, amplitude_v, frequency_hz;
  int cycles, test_pin, file;
  string path;

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_top: no +out=PATH");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "model_top: no +cycles=N");
    if (!$value$plusargs("level_v=%f", level_v)) level_v = 0.0;
    if (!$value$plusargs("amplitude_v=%f", amplitude_v)) amplitude_v = 0.0;
    if (!$value$plusargs("frequency_hz=%f", frequency_hz)) frequency_hz = 0.0;
    if (!$value$plusargs("test=%d", test_pin)) test_pin = 0;
    test = test_pin != 0;

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_top: cannot write %s", path);

    // One line a cycle, read in the middle of P1: m, then x1 and x2 as the last P2 left them.
    for (int n = 0; n < cycles; n++) begin
      vin = level_v + amplitude_v * $sin(2.0 * PI * frequency_hz * n / FS_HZ);
      #(PERIOD_NS / 2) clk = 1;
      #(PERIOD_NS / 4) $fwrite(file, "%0d %.15e %.15e\n", $countones(q), x1, x2);
      #(PERIOD_NS / 4) clk = 0;
    end

    $fclose(file);
    $finish;
  end

endmodule
