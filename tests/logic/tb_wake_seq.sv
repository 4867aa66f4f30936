`timescale 1ns/1ps

module wake_model #(
  parameter realtime SETTLE_TIME = 3000.0
) (
  input  logic       en,
  input  logic       range_sel,
  input  logic [5:0] trim,
  output logic       settled
);

  // the legs settle SETTLE_TIME after en rises and after any range or trim
  // change while enabled, because the inertial delay restarts on every change
  wire [7:0] state = {en, range_sel, trim};
  wire [7:0] state_late;

  assign #(SETTLE_TIME) state_late = state;
  assign settled = en && (state_late === state);

endmodule

module tb_wake_seq;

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
  wire [DUTS-1:0]      settled;

  int failures = 0;
  int checks   = 0;
  bit reset_done = 1'b0;

  // devices under test
  wake_seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) rtl (
    .clk, .rst_n, .wake, .range_in, .trim_in,
    .en(en[0]), .range_out(range_out[0]), .trim_out(trim_out[0]), .ready(ready[0])
  );

  wake_seq_gates netlist (
    .clk, .rst_n, .wake, .range_in, .trim_in,
    .en(en[1]), .range_out(range_out[1]), .trim_out(trim_out[1]), .ready(ready[1])
  );

  wire [DUTS-1:0][8:0] outputs;

  for (genvar d = 0; d < DUTS; d++) begin : analog
    assign outputs[d] = {en[d], range_out[d], trim_out[d], ready[d]};

    wake_model legs (
      .en(en[d]), .range_sel(range_out[d]), .trim(trim_out[d]), .settled(settled[d])
    );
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
      $display("FAIL %s: %s (at %0.1f us)", dut_name(d), what, $realtime / 1000.0);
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

  // wake rises 0.1 us after a clock edge, so en is due at the third edge
  task automatic wake_up;
    @(posedge clk);
    #(0.1 * PERIOD) wake = 1'b1;
    repeat (2) @(posedge clk);
    #1 check_all("en low before the third clock edge after wake", ~en);
    @(posedge clk);
    #1 check_all("en high at the third clock edge after wake", en);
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

  // wake was low across at most one clock edge, and the whole sequence must
  // still run again, with en at the third edge and ready SETTLE_CYCLES
  // edges later
  task automatic check_rerun(input string what);
    logic [DUTS-1:0] ok = '1;
    for (int edge_count = 1; edge_count <= 3 + SETTLE_CYCLES; edge_count++) begin
      @(posedge clk);
      #1;
      for (int d = 0; d < DUTS; d++)
        if (en[d] !== (edge_count >= 3) || ready[d] !== (edge_count >= 3 + SETTLE_CYCLES))
          ok[d] = 1'b0;
    end
    check_all(what, ok);
  endtask

  // monitors
  bit [DUTS-1:0] unknown_output   = '0;
  bit [DUTS-1:0] ready_unsettled  = '0;
  bit [DUTS-1:0] ready_without_en = '0;
  bit [DUTS-1:0] changed_while_en = '0;
  bit            netlist_differs  = 1'b0;
  logic [DUTS-1:0]      en_before;
  logic [DUTS-1:0]      range_before;
  logic [DUTS-1:0][5:0] trim_before;

  always @(negedge clk) begin
    if (reset_done) begin
      for (int d = 0; d < DUTS; d++) begin
        // $isunknown misreads packed array elements in Icarus 13, so a
        // reduction is used instead
        if ((^outputs[d]) === 1'bx)
          unknown_output[d] = 1'b1;
        if (ready[d] && !settled[d])
          ready_unsettled[d] = 1'b1;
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

    always @(posedge ready[d]) begin
      check(d, "ready exactly SETTLE_CYCLES clocks after en",
            $rtoi(($realtime - en_rise) / PERIOD + 0.5) == SETTLE_CYCLES);
      #1 check(d, "legs settled when ready rises", settled[d]);
    end
  end

  // sequence
  initial begin
    clk_run = 1'b1;

    // reset
    repeat (3) @(posedge clk);
    #(0.1 * PERIOD);
    check_all("reset: en low", ~en);
    check_all("reset: ready low", ~ready);
    check_all("reset: range_out low", ~range_out);
    for (int d = 0; d < DUTS; d++)
      check(d, "reset: trim_out zero", trim_out[d] === 6'd0);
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

    // change between the rising wake and en, clock edges at 1, 2 and 3 us
    // from the edge before wake
    sleep(2);
    range_in = 1'b0;
    trim_in  = 6'd32;
    @(posedge clk);
    #(0.1 * PERIOD) wake = 1'b1;
    #(1.4 * PERIOD);
    check_all("change before en: en still low at 1.5 us", ~en);
    range_in = 1'b1;
    trim_in  = 6'd40;
    repeat (2) @(posedge clk);
    #1 check_applied("change before en: range 0 and code 32 held for this wake", 1'b0, 6'd32);
    settle("change before en");
    sleep(2);
    wake_up();
    check_applied("change before en: range 1 and code 40 at the next wake", 1'b1, 6'd40);
    settle("high-range wake");

    // wake falls and the clock stops together, clock low
    @(posedge clk);
    #(0.7 * PERIOD);
    clk_run = 1'b0;
    wake    = 1'b0;
    #1 check_all("clock stopped low: en and ready fall at once", ~(en | ready));
    #(3 * PERIOD);
    check_all("clock stopped low: en and ready stay low", ~(en | ready));
    clk_run = 1'b1;

    // wake falls and the clock stops together, clock high
    wake_up();
    settle("wake before the clock stops high");
    @(posedge clk);
    #(0.2 * PERIOD);
    clk_run = 1'b0;
    wake    = 1'b0;
    #1 check_all("clock stopped high: en and ready fall at once", ~(en | ready));
    #(3 * PERIOD);
    check_all("clock stopped high: en and ready stay low", ~(en | ready));
    clk_run = 1'b1;

    // wake back after one clock, with ready high
    wake_up();
    settle("wake before a one-clock sleep");
    @(posedge clk);
    #(0.1 * PERIOD) wake = 1'b0;
    #1 check_all("one-clock sleep: en and ready fall", ~(en | ready));
    @(posedge clk);
    #(0.1 * PERIOD) wake = 1'b1;
    #1 check_all("one-clock sleep: no ready on return", ~ready);
    check_rerun("one-clock sleep: full sequence after return");

    // wake back between two clock edges, during the settle count
    sleep(2);
    wake_up();
    repeat (2) @(posedge clk);
    #(0.3 * PERIOD) wake = 1'b0;
    #(0.3 * PERIOD) wake = 1'b1;
    #1 check_all("short sleep during the count: no ready on return", ~ready);
    check_rerun("short sleep during the count: full sequence after return");

    // monitors
    for (int d = 0; d < DUTS; d++) begin
      check(d, "no unknown output after reset", !unknown_output[d]);
      check(d, "ready only while the legs are settled", !ready_unsettled[d]);
      check(d, "ready only while en is high", !ready_without_en[d]);
      check(d, "range and trim steady while en is high", !changed_while_en[d]);
    end
    check(1, "netlist outputs equal RTL outputs at every falling clock edge", !netlist_differs);

    $display("note: %0d checks over RTL and netlist", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(200 * PERIOD);
    $display("error: bench did not finish in %0.0f us", 200 * PERIOD / 1000.0);
    $fatal(1);
  end

endmodule
