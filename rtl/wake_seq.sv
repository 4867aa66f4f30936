module wake_seq #(
  parameter int SETTLE_CYCLES = 5
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wake,
  input  logic       range_in,
  input  logic [5:0] trim_in,
  output logic       en,
  output logic       range_out,
  output logic [5:0] trim_out,
  output logic       ready
);

  localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);

  if (SETTLE_CYCLES < 1) begin : check_settle
    $error("SETTLE_CYCLES must be at least 1");
  end

  logic                   clear_n;
  logic                   range_held;
  logic [5:0]             trim_held;
  logic [1:0]             wake_sync;
  logic [COUNT_WIDTH-1:0] count;

  // input latches
  // open while asleep or in reset and closed by the rising wake, so that a
  // change during the synchroniser delay or while awake waits for the
  // next wake
  always_latch begin
    if (!(wake && rst_n)) begin
      range_held = range_in;
      trim_held  = trim_in;
    end
  end

  // a low wake clears the sequencer without a clock, so en and ready
  // drop even when the clock has already stopped
  assign clear_n = rst_n & wake;

  // wake synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      wake_sync <= '0;
    else
      wake_sync <= {wake_sync[0], 1'b1};
  end

  // enable and settle count
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en    <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else if (!en) begin
      en <= wake_sync[1];
    end else if (!ready) begin
      if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1))
        ready <= 1'b1;
      else
        count <= count + 1'b1;
    end
  end

  // applied range and trim
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_out <= 1'b0;
      trim_out  <= '0;
    end else if (wake_sync[1] && !en) begin
      range_out <= range_held;
      trim_out  <= trim_held;
    end
  end

endmodule
