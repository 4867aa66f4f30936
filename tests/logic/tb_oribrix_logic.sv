`timescale 1ns/1ps

module tb_oribrix_logic;

  localparam int      SETTLE_CYCLES = 5;
  localparam realtime PERIOD        = 1000.0;
  localparam int      DUTS          = 2;

  logic clk      = 1'b0;
  logic clk_run  = 1'b0;
  logic rst_n    = 1'b0;
  logic wake     = 1'b0;
  logic range_in = 1'b0;
  logic [5:0] trim_in = 6'd32;

  wire [DUTS-1:0]      en;
  wire [DUTS-1:0]      range_out;
  wire [DUTS-1:0]      ready;
  wire [DUTS-1:0][5:0] trim_out;

  int failures = 0;
  int checks   = 0;
  bit reset_done = 1'b0;

  // the always-on cells of spice/oribrix.spice around the sequencer, RTL and gate netlist
  oribrix_logic rtl (
    .CLK(clk), .RST_N(rst_n), .WAKE(wake), .RANGE_IN(range_in),
    .TRIM_IN5(trim_in[5]), .TRIM_IN4(trim_in[4]), .TRIM_IN3(trim_in[3]),
    .TRIM_IN2(trim_in[2]), .TRIM_IN1(trim_in[1]), .TRIM_IN0(trim_in[0]),
    .EN(en[0]), .RANGE(range_out[0]), .READY(ready[0]),
    .T5(trim_out[0][5]), .T4(trim_out[0][4]), .T3(trim_out[0][3]),
    .T2(trim_out[0][2]), .T1(trim_out[0][1]), .T0(trim_out[0][0])
  );

  oribrix_logic_gates netlist (
    .CLK(clk), .RST_N(rst_n), .WAKE(wake), .RANGE_IN(range_in),
    .TRIM_IN5(trim_in[5]), .TRIM_IN4(trim_in[4]), .TRIM_IN3(trim_in[3]),
    .TRIM_IN2(trim_in[2]), .TRIM_IN1(trim_in[1]), .TRIM_IN0(trim_in[0]),
    .EN(en[1]), .RANGE(range_out[1]), .READY(ready[1]),
    .T5(trim_out[1][5]), .T4(trim_out[1][4]), .T3(trim_out[1][3]),
    .T2(trim_out[1][2]), .T1(trim_out[1][1]), .T0(trim_out[1][0])
  );

  wire [DUTS-1:0][8:0] outputs;

  for (genvar d = 0; d < DUTS; d++) begin : bundle
    assign outputs[d] = {en[d], range_out[d], trim_out[d], ready[d]};
  end

  // clock, stopped in its present state while clk_run is low
  always begin
    #(PERIOD / 2);
    if (clk_run)
      clk = ~clk;
  end

  function automatic string dut_name(input int d);
    return d == 0 ? "rtl" : "netlist";
  endfunction

  task automatic check(input int d, input string what, input logic ok);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL product %s: %s (at %0.1f us)", dut_name(d), what, $realtime / 1000.0);
    end
  endtask

  task automatic check_all(input string what, input logic [DUTS-1:0] ok);
    for (int d = 0; d < DUTS; d++)
      check(d, what, ok[d]);
  endtask

  task automatic check_applied(input string what, input logic range_expected,
                               input logic [5:0] trim_expected);
    for (int d = 0; d < DUTS; d++)
      check(d, what, en[d] === 1'b1 && range_out[d] === range_expected
                     && trim_out[d] === trim_expected);
  endtask

  // wake rises 0.1 us after a rising clock edge. The wake flip-flops pass it
  // on at the second falling edge (1.4 us later), which also closes the
  // sequencer's own latches, and en follows at the fourth rising edge. A
  // change_at above zero moves range_in and trim_in that many periods after
  // wake.
  task automatic wake_up(input realtime change_at = 0.0, input logic range_new = 1'b0,
                         input logic [5:0] trim_new = 6'd0);
    realtime wake_rise;
    @(posedge clk);
    #(0.1 * PERIOD) wake = 1'b1;
    wake_rise = $realtime;
    if (change_at > 0.0) begin
      #(change_at * PERIOD);
      range_in = range_new;
      trim_in  = trim_new;
    end
    while ($realtime < wake_rise + 2.5 * PERIOD)
      @(posedge clk);
    #1 check_all("en low before the fourth clock edge after wake", ~en);
    @(posedge clk);
    #1 check_all("en high at the fourth clock edge after wake", en);
  endtask

  task automatic settle(input string what);
    repeat (SETTLE_CYCLES - 1) @(posedge clk);
    #1 check_all({what, ": ready low one clock before the count ends"}, ~ready);
    @(posedge clk);
    #1 check_all({what, ": ready high after SETTLE_CYCLES clocks"}, ready);
  endtask

  task automatic sleep(input int clocks);
    @(posedge clk);
    #(0.3 * PERIOD) wake = 1'b0;
    #1 check_all("en and ready low once wake falls", ~(en | ready));
    repeat (clocks) @(posedge clk);
  endtask

  // monitors
  bit [DUTS-1:0] unknown_output   = '0;
  bit [DUTS-1:0] ready_without_en = '0;
  bit [DUTS-1:0] changed_while_en = '0;
  bit            netlist_differs  = 1'b0;
  logic [DUTS-1:0]      en_before;
  logic [DUTS-1:0]      range_before;
  logic [DUTS-1:0][5:0] trim_before;

  always @(negedge clk) begin
    if (reset_done) begin
      for (int d = 0; d < DUTS; d++) begin
        if ((^outputs[d]) === 1'bx)
          unknown_output[d] = 1'b1;
        if (ready[d] && !en[d])
          ready_without_en[d] = 1'b1;
        if (en_before[d] && en[d]
            && (range_out[d] !== range_before[d] || trim_out[d] !== trim_before[d]))
          changed_while_en[d] = 1'b1;
      end
      if (outputs[0] !== outputs[1])
        netlist_differs = 1'b1;
    end
    en_before    = en;
    range_before = range_out;
    trim_before  = trim_out;
  end

  for (genvar d = 0; d < DUTS; d++) begin : timing
    realtime en_rise;

    always @(posedge en[d])
      en_rise = $realtime;

    always @(posedge ready[d])
      check(d, "ready exactly SETTLE_CYCLES clocks after en",
            $rtoi(($realtime - en_rise) / PERIOD + 0.5) == SETTLE_CYCLES);
  end

  // sequence
  initial begin
    clk_run = 1'b1;

    // reset
    repeat (3) @(posedge clk);
    #(0.1 * PERIOD);
    check_all("reset: en low", ~en);
    check_all("reset: ready low", ~ready);
    check_all("reset: range low", ~range_out);
    for (int d = 0; d < DUTS; d++)
      check(d, "reset: trim zero", trim_out[d] === 6'd0);
    rst_n = 1'b1;
    reset_done = 1'b1;
    repeat (3) @(posedge clk);
    #1 check_all("after reset: outputs stay low", ~(en | ready | range_out));

    // low-range wake at code 57
    range_in = 1'b0;
    trim_in  = 6'd57;
    wake_up();
    check_applied("low-range wake: range 0 and code 57 applied", 1'b0, 6'd57);
    settle("low-range wake");

    // range and trim change while awake
    #(0.2 * PERIOD);
    range_in = 1'b1;
    trim_in  = 6'd9;
    repeat (3) @(posedge clk);
    #1 check_applied("change while awake: old range and code held", 1'b0, 6'd57);
    check_all("change while awake: ready stays high", ready);
    sleep(2);
    wake_up();
    check_applied("change while awake: new range and code at the next wake", 1'b1, 6'd9);
    settle("wake after a change while awake");

    // change in the capture window, 0.55 us after wake, before the delayed
    // wake closes the sequencer's own latches
    sleep(2);
    range_in = 1'b0;
    trim_in  = 6'd32;
    wake_up(0.55, 1'b1, 6'd40);
    check_applied("change in the capture window: range 0 and code 32 held for this wake", 1'b0, 6'd32);
    settle("change in the capture window");
    sleep(2);
    wake_up();
    check_applied("change in the capture window: range 1 and code 40 at the next wake", 1'b1, 6'd40);
    settle("wake after a change in the capture window");

    // change after the delayed wake and before en
    sleep(2);
    range_in = 1'b0;
    trim_in  = 6'd5;
    wake_up(2.3, 1'b1, 6'd63);
    check_applied("change before en: range 0 and code 5 held for this wake", 1'b0, 6'd5);
    settle("change before en");
    sleep(2);
    wake_up();
    check_applied("change before en: range 1 and code 63 at the next wake", 1'b1, 6'd63);
    settle("wake after a change before en");

    // wake falls and the clock stops together, clock low
    @(posedge clk);
    #(0.7 * PERIOD);
    clk_run = 1'b0;
    wake    = 1'b0;
    #1 check_all("clock stopped low: en and ready fall at once", ~(en | ready));
    #(3 * PERIOD);
    check_all("clock stopped low: en and ready stay low", ~(en | ready));
    clk_run = 1'b1;
    wake_up();
    check_applied("wake after a stopped clock: range 1 and code 63", 1'b1, 6'd63);
    settle("wake after a stopped clock");

    // monitors
    for (int d = 0; d < DUTS; d++) begin
      check(d, "no unknown output after reset", !unknown_output[d]);
      check(d, "ready only while en is high", !ready_without_en[d]);
      check(d, "range and trim steady while en is high", !changed_while_en[d]);
    end
    check(1, "netlist outputs equal RTL outputs at every falling clock edge", !netlist_differs);

    $display("note: %0d checks over the product's logic, RTL and netlist sequencer", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(200 * PERIOD);
    $display("error: bench did not finish in %0.0f us", 200 * PERIOD / 1000.0);
    $fatal(1);
  end

endmodule
