// Counts the ones of the modulator output over a programmed window and shifts the sum out.
module ricta_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cfg_en,
  input  logic       cfg_in,
  input  logic       start,
  input  logic [6:0] q,
  output logic       sum_out,
  output logic       done,
  output logic       pass
);

  localparam int SUM_BITS = 20;

  // RESET SYNCHRONISER
  // rst_n clears every register at once, and its release reaches the logic two rising
  // edges later, so no register leaves reset on an edge of its own.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CONFIGURATION
  // The shift register is a shadow: a run copies it at start, so a word shifted in while
  // a window runs takes effect at the next start.
  logic [55:0] config_word;                     // window, limit_low, limit_high, MSB first

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)    config_word <= '0;
    else if (cfg_en) config_word <= {config_word[54:0], cfg_in};

  wire [15:0]         config_window = config_word[55:40];
  wire [SUM_BITS-1:0] config_low    = config_word[39:20];
  wire [SUM_BITS-1:0] config_high   = config_word[19:0];

  // Q CAPTURE
  // q changes just after clk rises, so it is sampled at the falling edge, mid-cycle.
  logic [6:0] q_sample;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) q_sample <= '0;
    else          q_sample <= q;

  logic [2:0] ones;

  always_comb begin
    ones = '0;
    for (int k = 0; k < 7; k++) ones = ones + 3'(q_sample[k]);
  end

  // WINDOW AND READ-OUT
  logic                counting;
  logic                reading;
  logic [15:0]         remaining;               // cycles left to count, then bits left to read
  logic [SUM_BITS-1:0] sum;
  logic [SUM_BITS-1:0] limit_low;
  logic [SUM_BITS-1:0] limit_high;

  wire [SUM_BITS-1:0] sum_next = sum + SUM_BITS'(ones);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      counting   <= 1'b0;
      reading    <= 1'b0;
      remaining  <= '0;
      sum        <= '0;
      limit_low  <= '0;
      limit_high <= '0;
      pass       <= 1'b0;
    end else if (start) begin
      // A start in any state begins a new window with the shadow configuration. A window
      // of 0 counts nothing and reads out a sum of 0 at once.
      sum        <= '0;
      limit_low  <= config_low;
      limit_high <= config_high;
      counting   <= config_window != 16'd0;
      reading    <= config_window == 16'd0;
      remaining  <= (config_window != 16'd0) ? config_window : 16'(SUM_BITS);
      pass       <= (config_window == 16'd0) && (config_low == '0);
    end else if (counting) begin
      sum       <= sum_next;
      remaining <= remaining - 16'd1;
      if (remaining == 16'd1) begin
        counting  <= 1'b0;
        reading   <= 1'b1;
        remaining <= 16'(SUM_BITS);
        pass      <= (sum_next >= limit_low) && (sum_next <= limit_high);
      end
    end else if (reading) begin
      sum       <= sum << 1;
      remaining <= remaining - 16'd1;
      if (remaining == 16'd1) reading <= 1'b0;
    end

  // OUTPUTS
  // A full window adds at most 7 x 65535 < 2^19, so the MSB of sum is only ever set by
  // the read-out shift and sum_out needs no gate.
  assign sum_out = sum[SUM_BITS-1];
  assign done    = reading;

endmodule
