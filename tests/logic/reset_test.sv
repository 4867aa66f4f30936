`timescale 1ns/1ps

module reset_test;

  localparam realtime PERIOD = 1000.0;
  localparam int      DUTS   = 10;
  localparam int      SEED   = 7;

  logic clk = 1'b0;
  logic clk_late = 1'b0;
  logic clk_started = 1'b0;
  logic rst_n;
  logic range_in;
  logic [5:0] trim_in;
  logic [DUTS-1:0] wake;

  wire [DUTS-1:0]      en;
  wire [DUTS-1:0]      range_out;
  wire [DUTS-1:0]      ready;
  wire [DUTS-1:0][5:0] trim_out;
  wire [9*DUTS-1:0] outputs;

  logic [9*DUTS-1:0] unknown = '0;
  int unknown_outputs = 0;
  int seed = SEED;

  // devices under test, every register starting at x
  wake_seq rtl_asleep (
    .clk, .rst_n, .wake(wake[0]), .range_in, .trim_in,
    .en(en[0]), .range_out(range_out[0]), .trim_out(trim_out[0]), .ready(ready[0])
  );

  wake_seq_gates netlist_asleep (
    .clk, .rst_n, .wake(wake[1]), .range_in, .trim_in,
    .en(en[1]), .range_out(range_out[1]), .trim_out(trim_out[1]), .ready(ready[1])
  );

  wake_seq rtl_awake (
    .clk, .rst_n, .wake(wake[2]), .range_in, .trim_in,
    .en(en[2]), .range_out(range_out[2]), .trim_out(trim_out[2]), .ready(ready[2])
  );

  wake_seq_gates netlist_awake (
    .clk, .rst_n, .wake(wake[3]), .range_in, .trim_in,
    .en(en[3]), .range_out(range_out[3]), .trim_out(trim_out[3]), .ready(ready[3])
  );

  // the product's logic, the always-on cells around the sequencer, with wake
  // low, with wake high through the supply ramp and reset, and with wake high
  // and a clock that starts only after reset
  localparam int PRODUCTS = 6;
  wire [PRODUCTS-1:0] product_clk = {{2{clk_late}}, {4{clk}}};

  for (genvar p = 0; p < PRODUCTS; p++) begin : product
    localparam int D = 4 + p;

    if (p % 2 == 0) begin : rtl
      oribrix_logic dut (
        .CLK(product_clk[p]), .RST_N(rst_n), .WAKE(wake[D]), .RANGE_IN(range_in),
        .TRIM_IN5(trim_in[5]), .TRIM_IN4(trim_in[4]), .TRIM_IN3(trim_in[3]),
        .TRIM_IN2(trim_in[2]), .TRIM_IN1(trim_in[1]), .TRIM_IN0(trim_in[0]),
        .EN(en[D]), .RANGE(range_out[D]), .READY(ready[D]),
        .T5(trim_out[D][5]), .T4(trim_out[D][4]), .T3(trim_out[D][3]),
        .T2(trim_out[D][2]), .T1(trim_out[D][1]), .T0(trim_out[D][0])
      );
    end else begin : netlist
      oribrix_logic_gates dut (
        .CLK(product_clk[p]), .RST_N(rst_n), .WAKE(wake[D]), .RANGE_IN(range_in),
        .TRIM_IN5(trim_in[5]), .TRIM_IN4(trim_in[4]), .TRIM_IN3(trim_in[3]),
        .TRIM_IN2(trim_in[2]), .TRIM_IN1(trim_in[1]), .TRIM_IN0(trim_in[0]),
        .EN(en[D]), .RANGE(range_out[D]), .READY(ready[D]),
        .T5(trim_out[D][5]), .T4(trim_out[D][4]), .T3(trim_out[D][3]),
        .T2(trim_out[D][2]), .T1(trim_out[D][1]), .T0(trim_out[D][0])
      );
    end
  end

  for (genvar d = 0; d < DUTS; d++) begin : bundle
    assign outputs[9*d +: 9] = {en[d], range_out[d], trim_out[d], ready[d]};
  end

  always #(PERIOD / 2) clk = ~clk;
  always @(clk)
    if (clk_started)
      clk_late = clk;

  function automatic string dut_name(input int d);
    case (d)
      0: return "rtl, wake low";
      1: return "netlist, wake low";
      2: return "rtl, wake high";
      3: return "netlist, wake high";
      4: return "product rtl, wake low";
      5: return "product netlist, wake low";
      6: return "product rtl, wake high";
      7: return "product netlist, wake high";
      8: return "product rtl, wake high, clock after reset";
      default: return "product netlist, wake high, clock after reset";
    endcase
  endfunction

  // each output bit counts once, however many samples find it unknown
  task automatic sample;
    for (int d = 0; d < DUTS; d++)
      for (int b = 0; b < 9; b++)
        if (outputs[9*d + b] !== 1'b0 && outputs[9*d + b] !== 1'b1)
          unknown[9*d + b] = 1'b1;
  endtask

  initial begin
    range_in = $random(seed);
    trim_in  = $random(seed);

    // reset and wake start unknown as at power-up, which gives the RTL's
    // asynchronous clears an edge
    #(0.01 * PERIOD);
    rst_n = 1'b0;

    // designs 2, 3 and 6 to 9 see wake high through reset and wake as soon as it ends
    wake = 10'b11_1100_1100;

    // before any clock edge, then in reset
    #(0.2 * PERIOD) sample();
    #(2.0 * PERIOD) sample();

    // release, then once the awake designs have run their sequence; the late
    // clock starts low, two periods after release
    @(negedge clk);
    rst_n = 1'b1;
    #1 sample();
    repeat (2) @(negedge clk);
    clk_started = 1'b1;
    #1 sample();
    repeat (3) @(posedge clk);
    #1 sample();
    repeat (10) @(posedge clk);
    #1 sample();
    repeat (10) @(posedge clk);
    #1 sample();

    for (int d = 0; d < DUTS; d++)
      for (int b = 0; b < 9; b++)
        if (unknown[9*d + b]) begin
          unknown_outputs++;
          $display("UNKNOWN %s: output bit %0d of {en, range_out, trim_out[5:0], ready}",
                   dut_name(d), 8 - b);
        end
    for (int d = 0; d < DUTS; d++)
      if (wake[d] && !ready[d])
        $display("note: %s did not reach ready", dut_name(d));

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(100 * PERIOD);
    $display("error: reset test did not finish");
    $fatal(1);
  end

endmodule
